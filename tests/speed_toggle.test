# ---------------------------------------------------------------------------
# speed_toggle.test  tests of the speed toggle recovery measurement
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts speed_toggle.tcl]

# Rows at one rate, right at every level, from conversion offset on
proc steady {count rate {cm 5.0} {offset 0}} {
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set level [speed_toggle::level [expr {$k + $offset}]]
        set ideal [speed_toggle::ideal_code $level]
        lappend rows [dict create code $ideal valid 1 error 0 cm $cm rate $rate level $level ideal $ideal]
    }
    return $rows
}

proc change {rows index key value} {
    set row [lindex $rows $index]
    dict set row $key $value
    lset rows $index $row
    return $rows
}

# One conversions row as ngspice's wrdata writes it
proc row_text {index code valid cm rate {level ""}} {
    if {$level eq ""} {
        set level [speed_toggle::level $index]
    }
    format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e" \
        $index $code $index $valid $index 0.0 $index $cm $index $rate $index $level
}

proc write_file {text {name conversions.txt}} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
test level-1 {the eight levels and their ideal codes} -body {
    lmap k {0 1 2 3 4 5 6 7 8} {speed_toggle::ideal_code [speed_toggle::level $k]}
} -result {0 157 93 255 98 162 0 255 0}

test level-2 {a code 1 LSB off is right, 2 LSB off is wrong} -body {
    set row [lindex [steady 2 10.0] 1]
    list [speed_toggle::right [dict replace $row code 158]] [speed_toggle::right [dict replace $row code 156]] \
        [speed_toggle::right [dict replace $row code 159]] [speed_toggle::right [dict replace $row code 155]]
} -result {1 1 0 0}

test level-3 {a right code read while valid was low is wrong} -body {
    speed_toggle::right [dict replace [lindex [steady 1 10.0] 0] valid 0]
} -result 0

# ---------------------------------------------------------------------------
# Conversions file
# ---------------------------------------------------------------------------
test read-1 {rows are read with code, common mode, rate and ideal code} -body {
    set path [write_file "[row_text 0 0 1 4.25 10]\n[row_text 1 157 1 -3.5 1]\n"]
    set rows [speed_toggle::read_conversions $path]
    list [llength $rows] [dict get [lindex $rows 0] code] [dict get [lindex $rows 1] cm] \
        [dict get [lindex $rows 1] rate] [dict get [lindex $rows 1] level] [dict get [lindex $rows 1] ideal]
} -result {2 0 -3.5 1.0 29.5 157}

test read-2 {a missing file fails} -body {
    speed_toggle::read_conversions [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no conversions file*}

test read-3 {a row with a field missing fails} -body {
    speed_toggle::read_conversions [write_file " 0 0 0 1 0 0 0 4.2 0 10 0\n"]
} -returnCodes error -match glob -result {*has 11 fields, not 12*}

test read-4 {a field that is no number fails} -body {
    speed_toggle::read_conversions [write_file "[string map {4.25000000e+00 nan(x)} [row_text 0 0 1 4.25 10]]\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-5 {a code read while valid was low is kept as a wrong code} -body {
    set row [lindex [speed_toggle::read_conversions [write_file "[row_text 0 0 0 4.25 10]\n"]] 0]
    list [dict get $row valid] [speed_toggle::right $row]
} -result {0 0}

test read-6 {a code between two codes fails} -body {
    speed_toggle::read_conversions [write_file "[row_text 0 0.5 1 4.25 10]\n"]
} -returnCodes error -match glob -result {*not a whole code*}

test read-7 {an empty file fails} -body {
    speed_toggle::read_conversions [write_file ""]
} -returnCodes error -match glob -result {*holds no conversions*}

test read-8 {a level out of the order of the list fails} -body {
    speed_toggle::read_conversions [write_file "[row_text 0 0 1 4.25 10]\n[row_text 1 93 1 4.25 10 -34.5]\n"]
} -returnCodes error -match glob -result {*row 2 was converted at -34.5* not at 29.5 *}

test read-9 {a rate of zero fails} -body {
    speed_toggle::read_conversions [write_file "[row_text 0 0 1 4.25 0]\n"]
} -returnCodes error -match glob -result {*no conversion rate*}

# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------
# With a latency of 5, the last four conversions before a change are mixed.
test segments-1 {fast, slow and fast again} -body {
    speed_toggle::segments [concat [steady 8 10.0] [steady 8 1.0] [steady 8 10.0]]
} -result {{0 3 10.0} {8 11 1.0} {16 23 10.0}}

test segments-2 {the last segment keeps its last conversion} -body {
    speed_toggle::segments [concat [steady 12 1.0] [steady 9 10.0]]
} -result {{0 7 1.0} {12 20 10.0}}

# ---------------------------------------------------------------------------
# Code recovery
# ---------------------------------------------------------------------------
test code-1 {right from the first conversion} -body {
    speed_toggle::code_recovery [steady 24 1.0] 0 23
} -result 1

test code-2 {a wrong code at the third conversion} -body {
    speed_toggle::code_recovery [change [steady 24 1.0] 2 code 40] 0 23
} -result 4

test code-3 {the count starts at the first conversion of the segment} -body {
    speed_toggle::code_recovery [change [steady 32 1.0] 10 code 100] 8 31
} -result 4

test code-4 {a code 1 LSB off is not counted} -body {
    speed_toggle::code_recovery [change [steady 24 1.0] 5 code 161] 0 23
} -result 1

test code-5 {a low valid is counted} -body {
    speed_toggle::code_recovery [change [steady 24 1.0] 6 valid 0] 0 23
} -result 8

test code-6 {the latest of two wrong codes counts, in either order} -body {
    set early [change [change [steady 24 1.0] 1 code 20] 9 code 250]
    set late [change [change [steady 24 1.0] 1 code 250] 9 code 20]
    list [speed_toggle::code_recovery $early 0 23] [speed_toggle::code_recovery $late 0 23]
} -result {11 11}

test code-7 {a common-mode miss is not counted} -body {
    speed_toggle::code_recovery [change [steady 24 1.0] 7 cm 40.0] 0 23
} -result 1

test code-8 {a segment that ends on a wrong code fails} -body {
    speed_toggle::code_recovery [change [steady 24 1.0] 23 code 0] 0 23
} -returnCodes error -match glob -result {*last code is wrong*}

test code-9 {a segment with no pure conversion fails} -body {
    speed_toggle::code_recovery [steady 8 1.0] 4 3
} -returnCodes error -match glob -result {*holds no pure conversion*}

# ---------------------------------------------------------------------------
# Codes and common mode
# ---------------------------------------------------------------------------
test recovery-1 {settled from the first conversion} -body {
    speed_toggle::recovery [steady 24 1.0] 0 23
} -result 1

test recovery-2 {a wrong code at the third conversion} -body {
    speed_toggle::recovery [change [steady 24 1.0] 2 code 40] 0 23
} -result 4

test recovery-3 {common mode 3 mV off is not recovered} -body {
    speed_toggle::recovery [change [steady 24 1.0] 4 cm 8.0] 0 23
} -result 6

test recovery-4 {common mode 1.5 mV off is recovered} -body {
    speed_toggle::recovery [change [steady 24 1.0] 4 cm 3.5] 0 23
} -result 1

test recovery-5 {a late common-mode miss after an early code miss} -body {
    set rows [change [change [steady 24 1.0] 1 code 31] 5 cm 1.0]
    speed_toggle::recovery $rows 0 23
} -result 7

test recovery-6 {a late code miss after an early common-mode miss} -body {
    set rows [change [change [steady 24 1.0] 1 cm 1.0] 5 code 31]
    speed_toggle::recovery $rows 0 23
} -result 7

test recovery-7 {settled common modes are taken level by level} -body {
    set rows [steady 24 1.0 5.0 3]
    foreach k {2 10 18} {
        set rows [change $rows $k cm 9.0]
    }
    speed_toggle::recovery $rows 0 23
} -result 1

test recovery-8 {last two cycles whose common mode differs show no settled state} -body {
    speed_toggle::recovery [change [steady 24 1.0] 12 cm 12.0] 0 23
} -result -1

test recovery-9 {a wrong code in the last cycle shows no settled state} -body {
    speed_toggle::recovery [change [steady 24 1.0] 20 code 200] 0 23
} -result -1

test recovery-10 {a segment shorter than two cycles fails} -body {
    speed_toggle::recovery [steady 24 1.0] 0 14
} -returnCodes error -match glob -result {*shorter than two cycles*}

# ---------------------------------------------------------------------------
# Mixed conversions and return to 10 MS/s
# ---------------------------------------------------------------------------
test mixed-1 {wrong codes between two segments are counted} -body {
    set rows [change [change [change [steady 24 1.0] 9 code 30] 11 valid 0] 12 code 60]
    list [speed_toggle::mixed_wrong $rows 8 12] [speed_toggle::mixed_wrong $rows 8 9]
} -result {2 0}

test return-1 {equal codes before and after} -body {
    speed_toggle::return_diff [steady 48 10.0] 15 47
} -result 0

test return-2 {the larger difference is taken, in either order} -body {
    set up [change [change [steady 48 10.0] 10 code 96] 41 code 159]
    set down [change [change [steady 48 10.0] 10 code 95] 41 code 160]
    list [speed_toggle::return_diff $up 15 47] [speed_toggle::return_diff $down 15 47]
} -result {3 3}

test cm-1 {a steady common mode has no spread and no peak} -body {
    list [speed_toggle::cm_spread [steady 24 1.0] 0 23] [speed_toggle::cm_peak [steady 24 1.0] 0 23]
} -result {0.0 0.0}

test cm-2 {the larger spread is taken, in either order} -body {
    set up [change [change [steady 24 1.0] 9 cm 8.0] 20 cm 1.0]
    set down [change [change [steady 24 1.0] 9 cm 1.0] 20 cm 8.0]
    list [speed_toggle::cm_spread $up 0 23] [speed_toggle::cm_spread $down 0 23]
} -result {4.0 4.0}

test cm-3 {the peak is taken against the same level, in either order} -body {
    set first [change [change [steady 24 1.0] 0 cm -300.0] 3 cm 40.0]
    set later [change [change [steady 24 1.0] 0 cm 40.0] 3 cm -300.0]
    set shifted [change [steady 24 1.0] 17 cm 25.0]
    list [speed_toggle::cm_peak $first 0 23] [speed_toggle::cm_peak $later 0 23] \
        [speed_toggle::cm_peak $shifted 0 23]
} -result {305.0 305.0 20.0}

test cm-4 {a segment shorter than two cycles has no spread} -body {
    speed_toggle::cm_spread [steady 24 1.0] 0 12
} -returnCodes error -match glob -result {*shorter than two cycles*}

# ---------------------------------------------------------------------------
# Run folders and record
# ---------------------------------------------------------------------------
# A run folder as scripts/run_bench.sh and signoff leave it
proc run_folder {name corner status post} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file mkdir [file join $folder sim spec speed_toggle $corner]
    foreach {file text} [list command.txt "signoff sim runs/lumpa_runs.toml speed_toggle --corner $corner --out $folder/sim" \
                             date.txt "2026-01-01 00:00 UTC" commit.txt "3b72764 Checkpoint" changes.txt "" \
                             cpu.txt "1800.0 60.0" status.txt $status sim.log "speed_toggle $corner: done"] {
        set handle [open [file join $folder $file] w]
        puts $handle $text
        close $handle
    }
    if {$post ne ""} {
        set handle [open [file join $folder sim spec speed_toggle $corner post.log] w]
        puts $handle $post
        close $handle
    }
    return $folder
}

test run-1 {figures, notes, rows and CPU minutes are read} -body {
    set info [speed_toggle::run_info [run_folder tt tt 1 [join {
        "toggle_row 0 10 -127.5 0 0 1 0 55.00 pure"
        "toggle_row 1 10 29.5 157 160 0 0 55.00 pure"
        "code_recovery_1msps_conversions = 3"
        "recovery_1msps_conversions: the 1 MS/s segment from conversion 32 shows no settled state by conversion 51"
    } \n]]]
    list [dict get $info corner] [dict get $info minutes] [llength [dict get $info rows]] \
        [speed_toggle::figure $info code_recovery_1msps_conversions] \
        [speed_toggle::figure $info recovery_1msps_conversions] [dict get $info notes]
} -result {tt 31.00 2 3 {not measured} {{the 1 MS/s segment from conversion 32 shows no settled state by conversion 51}}}

test run-2 {a folder without its command fails} -body {
    set folder [run_folder bare tt 0 ""]
    file delete [file join $folder command.txt]
    speed_toggle::run_info $folder
} -returnCodes error -match glob -result {*holds no run command*}

test record-1 {a timed-out run and a run without status are recorded as failures} -body {
    set done [speed_toggle::run_info [run_folder tt tt 0 "toggle_row 0 10 -127.5 0 0 1 0 55.00 pure\ncode_recovery_1msps_conversions = 2"]]
    set slow [speed_toggle::run_info [run_folder ss ss_cold 1 ""]]
    set handle [open [file join [dict get $slow folder] sim.log] w]
    puts $handle "speed_toggle ss_cold: time-out after 120 minutes"
    close $handle
    set slow [speed_toggle::run_info [dict get $slow folder]]
    set open [speed_toggle::run_info [run_folder ff ff_hot "" ""]]
    set text [speed_toggle::record [list $done $slow $open]]
    list [regexp {\| Code recovery after the change to 1 MS/s \| 2 \| not measured \| not measured \| conversions \|} $text] \
        [regexp {At ss_cold the run gave no conversions: speed_toggle ss_cold: time-out after 120 minutes\.} $text] \
        [regexp {At ff_hot the run ended with exit status none: no exit status, so the run did not end\.} $text] \
        [regexp {The run at ff_hot left no conversions\.} $text]
} -result {1 1 1 1}

test record-3 {common-mode figures come from the rows of a run} -body {
    set lines {}
    set index 0
    foreach row [concat [steady 32 10.0] [steady 24 1.0 5.0 32] [steady 32 10.0 5.0 56]] {
        set cm [expr {$index == 32 ? -300.0 : ($index == 87 ? 9.0 : 5.0)}]
        lappend lines [format "toggle_row %d %g %g %d %d 1 0 %.2f pure" $index [dict get $row rate] \
            [dict get $row level] [dict get $row ideal] [dict get $row code] $cm]
        incr index
    }
    set info [speed_toggle::run_info [run_folder tt tt 0 [join $lines \n]]]
    set figures [speed_toggle::cm_figures $info]
    lmap name {cm_peak_1msps_mv cm_spread_1msps_mv cm_peak_10msps_mv cm_spread_10msps_mv} {dict get $figures $name}
} -result {305.00 0.00 4.00 4.00}

test record-4 {a failed post is named without the quoted row header} -body {
    set folder [run_folder tt tt 1 ""]
    set handle [open [file join $folder sim.log] w]
    puts $handle "speed_toggle tt: the post of bench speed_toggle exited with 1: toggle_row conversion rate_msps; see build/tt/post.log"
    close $handle
    speed_toggle::failure [speed_toggle::run_info $folder]
} -result {the post of bench speed_toggle exited with 1 (see build/tt/post.log)}

test record-2 {the level table holds the eight levels} -body {
    set text [speed_toggle::record [list [speed_toggle::run_info [run_folder tt tt 0 ""]]]]
    regexp -all {\| \d \| -?\d+\.5 \| \d+ \|} $text
} -result 8

cleanupTests
