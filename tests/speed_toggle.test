# ---------------------------------------------------------------------------
# speed_toggle.test  tests of the speed toggle recovery measurement
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts speed_toggle.tcl]

set levels {32 224 104 152}

# Rows at one rate whose codes and common mode follow the four levels
proc steady {count rate {cm 5.0} {offset 0}} {
    global levels
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [dict create code [lindex $levels [expr {($k + $offset) % 4}]] error 0 cm $cm rate $rate]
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
proc row_text {index code valid cm rate} {
    format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e" \
        $index $code $index $valid $index 0.0 $index $cm $index $rate
}

proc write_file {text} {
    set path [makeFile {} conversions.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Conversions file
# ---------------------------------------------------------------------------
test read-1 {rows are read with code, common mode and rate} -body {
    set path [write_file "[row_text 0 32 1 4.25 10]\n[row_text 1 224 1 -3.5 1]\n"]
    set rows [speed_toggle::read_conversions $path]
    list [llength $rows] [dict get [lindex $rows 0] code] [dict get [lindex $rows 1] cm] [dict get [lindex $rows 1] rate]
} -result {2 32 -3.5 1.0}

test read-2 {a missing file fails} -body {
    speed_toggle::read_conversions [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no conversions file*}

test read-3 {a row with a field missing fails} -body {
    speed_toggle::read_conversions [write_file " 0 32 0 1 0 0 0 4.2 0\n"]
} -returnCodes error -match glob -result {*has 9 fields, not 10*}

test read-4 {a field that is no number fails} -body {
    speed_toggle::read_conversions [write_file "[string map {4.25000000e+00 nan(x)} [row_text 0 32 1 4.25 10]]\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-5 {a code read while valid was low fails} -body {
    speed_toggle::read_conversions [write_file "[row_text 0 32 0 4.25 10]\n"]
} -returnCodes error -match glob -result {*valid was low*}

test read-6 {a code between two codes fails} -body {
    speed_toggle::read_conversions [write_file "[row_text 0 32.5 1 4.25 10]\n"]
} -returnCodes error -match glob -result {*not a whole code*}

test read-7 {an empty file fails} -body {
    speed_toggle::read_conversions [write_file ""]
} -returnCodes error -match glob -result {*holds no conversions*}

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
# Recovery
# ---------------------------------------------------------------------------
test recovery-1 {settled from the first conversion} -body {
    speed_toggle::recovery [steady 16 1.0] 0 15
} -result 1

test recovery-2 {a wrong code at the third conversion} -body {
    set rows [change [steady 16 1.0] 2 code 33]
    speed_toggle::recovery $rows 0 15
} -result 4

test recovery-3 {the count starts at the first conversion of the segment} -body {
    set rows [change [steady 24 1.0] 10 code 100]
    speed_toggle::recovery $rows 8 23
} -result 4

test recovery-4 {common mode 3 mV off is not recovered} -body {
    set rows [change [steady 16 1.0] 4 cm 8.0]
    speed_toggle::recovery $rows 0 15
} -result 6

test recovery-5 {common mode 1.5 mV off is recovered} -body {
    set rows [change [steady 16 1.0] 4 cm 3.5]
    speed_toggle::recovery $rows 0 15
} -result 1

test recovery-6 {a late common-mode miss after an early code miss} -body {
    set rows [change [change [steady 16 1.0] 1 code 31] 5 cm 1.0]
    speed_toggle::recovery $rows 0 15
} -result 7

test recovery-7 {a late code miss after an early common-mode miss} -body {
    set rows [change [change [steady 16 1.0] 1 cm 1.0] 5 code 31]
    speed_toggle::recovery $rows 0 15
} -result 7

test recovery-8 {settled values are taken per level} -body {
    set rows [steady 16 1.0 5.0 2]
    set rows [change $rows 13 cm 9.0]
    set rows [change $rows 9 cm 9.0]
    set rows [change $rows 5 cm 9.0]
    set rows [change $rows 1 cm 9.0]
    speed_toggle::recovery $rows 0 15
} -result 1

test recovery-9 {a segment whose last two cycles differ shows no settled state} -body {
    set rows [change [steady 16 1.0] 9 code 40]
    speed_toggle::recovery $rows 0 15
} -result -1

test recovery-10 {a segment shorter than two cycles fails} -body {
    speed_toggle::recovery [steady 16 1.0] 0 6
} -returnCodes error -match glob -result {*shorter than two cycles*}

test recovery-11 {codes only: a common-mode miss is not counted} -body {
    set rows [change [change [steady 16 1.0] 1 code 31] 5 cm 1.0]
    list [speed_toggle::recovery $rows 0 15 1] [speed_toggle::recovery $rows 0 15]
} -result {3 7}

test recovery-12 {codes only: a late code miss still counts} -body {
    set rows [change [change [steady 16 1.0] 1 cm 1.0] 5 code 31]
    speed_toggle::recovery $rows 0 15 1
} -result 7

test recovery-13 {codes only: last cycles whose common mode differs are settled} -body {
    set rows [change [steady 16 1.0] 9 cm 12.0]
    list [speed_toggle::recovery $rows 0 15 1] [speed_toggle::recovery $rows 0 15]
} -result {1 -1}

test recovery-14 {codes only: last cycles whose codes differ show no settled state} -body {
    set rows [change [steady 16 1.0] 9 code 40]
    speed_toggle::recovery $rows 0 15 1
} -result -1

cleanupTests
