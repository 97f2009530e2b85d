# ---------------------------------------------------------------------------
# bench.tcl  environment and ngspice runs of command benches
# ---------------------------------------------------------------------------

namespace eval bench {
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The run's header, netlist, folder and supply from signoff's environment,
# as a dict. The folder gets the one-thread ngspice set-up.
proc bench::environment {} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($key)] || $env($key) eq ""} {
            fail "$key is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not a number: $env(SIGNOFF_VDD)"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa"
        close $handle
    }
    return [dict create \
        header  [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] \
        folder  $folder \
        vdd     $env(SIGNOFF_VDD)]
}

# Writes DECK.sp in the folder, runs it in batch mode there with standard
# error apart, and returns what it printed.
proc bench::ngspice {folder deck text} {
    set path [file join $folder $deck.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set log [file join $folder $deck.log]
    if {[catch {exec sh -c "cd \"$folder\" && ngspice -b \"$path\" > \"$log\" 2> \"$log.err\""} message]} {
        fail "ngspice failed on $deck.sp: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    return $output
}
