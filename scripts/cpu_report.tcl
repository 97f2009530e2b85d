# ---------------------------------------------------------------------------
# cpu_report.tcl  CPU minutes of each bench from ngspice samples
# ---------------------------------------------------------------------------

namespace eval cpu {}

# The samples file starts with the clock ticks a second, then holds lines of
# pid, ticks and run folder. A run folder lies under .../spec/BENCH/RUN, and
# each pid counts with its largest sample. Returns a dict of bench to
# CPU minutes, and fails on an unreadable line or a folder outside spec/.
proc cpu::minutes {text} {
    set lines [split [string trim $text] "\n"]
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $first] != 2 || [lindex $first 0] ne "ticks_per_second"
        || ![string is integer -strict [lindex $first 1]] || [lindex $first 1] <= 0} {
        error "no clock rate on the first line"
    }
    set rate [lindex $first 1]
    set largest [dict create]
    set bench_of [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\d+) (\d+) (\S+)$} $line - pid ticks folder]} {
            error "unreadable sample: $line"
        }
        if {![regexp {/spec/([^/]+)/[^/]+} $folder - bench]} {
            error "run folder outside spec/: $folder"
        }
        if {![dict exists $largest $pid] || $ticks > [dict get $largest $pid]} {
            dict set largest $pid $ticks
        }
        dict set bench_of $pid $bench
    }
    set minutes [dict create]
    dict for {pid ticks} $largest {
        dict incr minutes_ticks [dict get $bench_of $pid] $ticks
    }
    if {![info exists minutes_ticks]} {
        error "no ngspice run was sampled"
    }
    dict for {bench ticks} $minutes_ticks {
        dict set minutes $bench [expr {$ticks / double($rate) / 60.0}]
    }
    return $minutes
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_report.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh cpu_report.tcl SAMPLES"
        exit 2
    }
    set handle [open [lindex $argv 0] r]
    set text [read $handle]
    close $handle
    if {[catch {cpu::minutes $text} minutes]} {
        puts stderr "cpu_report: $minutes"
        exit 1
    }
    set total 0.0
    puts "CPU minutes of each bench, ngspice only, sampled every 2 s:"
    foreach bench [lsort [dict keys $minutes]] {
        set value [dict get $minutes $bench]
        set total [expr {$total + $value}]
        puts [format "  %-20s %7.1f" $bench $value]
    }
    puts [format "  %-20s %7.1f" total $total]
}
