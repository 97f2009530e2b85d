# ---------------------------------------------------------------------------
# staircase.test  tests of the staircase measurement
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts staircase.tcl]
set cases [file join $here cases]

# One codes row as ngspice's wrdata writes it
proc row {index code {valid 1}} {
    format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e" $index $code $index $valid $index 0.0
}

proc codes_text {codes {valid 1}} {
    set lines {}
    set index 0
    foreach code $codes {
        lappend lines [row [expr {$index * 1e-11}] $code $valid]
        incr index
    }
    return [join $lines \n]\n
}

proc ideal_codes {} {
    set codes {}
    for {set k 0} {$k < 64} {incr k} {
        lappend codes [staircase::ideal_code $k]
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
test levels-1 {levels span both end codes and every flash outcome} -body {
    list [staircase::level_lsb 0] [staircase::level_lsb 1] [staircase::level_lsb 3] \
        [staircase::level_lsb 63] [staircase::ideal_code 0] [staircase::ideal_code 63]
} -result {-127.5 -122.5 -112.5 127.5 0 255}

test levels-2 {ideal codes hold all four values of the last two bits} -body {
    set seen {}
    foreach code [ideal_codes] {
        dict incr seen [expr {$code % 4}]
    }
    lsort [dict keys $seen]
} -result {0 1 2 3}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
test fit-1 {slope and offset of an exact line} -body {
    lassign [staircase::fit {0 1 2 3} {1 3 5 7}] slope offset
    format "%.9f %.9f" $slope $offset
} -result {2.000000000 1.000000000}

test fit-2 {a falling line keeps its sign} -body {
    lassign [staircase::fit {0 1 2 3} {7 5 3 1}] slope offset
    format "%.9f %.9f" $slope $offset
} -result {-2.000000000 7.000000000}

test fit-3 {ideal staircase has no error} -body {
    format "%.9f" [staircase::error_lsb [staircase::levels] [ideal_codes]]
} -result {0.000000000}

# The residuals 1 -2 1 are orthogonal to a constant and to x, so the fit
# leaves them whole on a line of slope 1.
test fit-4 {known error, worst below the line} -body {
    format "%.9f" [staircase::error_lsb {-1 0 1} {0 -2 2}]
} -result {2.000000000}

test fit-5 {known error, worst above the line} -body {
    format "%.9f" [staircase::error_lsb {-1 0 1} {-2 2 0}]
} -result {2.000000000}

# The residuals 0.5 0.5 -2.5 1.5 are orthogonal to a constant and to x, so
# the fit removes the line 3x + 7 exactly and leaves them. Divided by the
# slope of 3, the worst is 2.5 / 3 LSB of input.
test fit-6 {unequal errors, largest late} -body {
    set xs {-3 -1 1 3}
    set ys {}
    foreach x $xs residual {0.5 0.5 -2.5 1.5} {
        lappend ys [expr {3 * $x + 7 + $residual}]
    }
    format "%.9f" [staircase::error_lsb $xs $ys]
} -result {0.833333333}

test fit-7 {unequal errors, largest early} -body {
    set xs {-3 -1 1 3}
    set ys {}
    foreach x $xs residual {1.5 -2.5 0.5 0.5} {
        lappend ys [expr {3 * $x + 7 + $residual}]
    }
    format "%.9f" [staircase::error_lsb $xs $ys]
} -result {0.833333333}

# A code 1 off the line is 0.8 LSB of input at a gain of 1.25 and 1.25 LSB
# at a gain of 0.8.
proc gained_codes {gain} {
    set xs {-3 -1 1 3}
    set ys {}
    foreach x $xs residual {0.5 -1 0.5 0} {
        lappend ys [expr {$gain * $x + 128 + $residual}]
    }
    return [list $xs $ys]
}

test fit-10 {gain above 1 shrinks the error in input LSB} -body {
    lassign [gained_codes 1.25] xs ys
    format "%.9f" [staircase::error_lsb $xs $ys]
} -result {0.800000000}

test fit-11 {gain below 1 grows the error in input LSB} -body {
    lassign [gained_codes 0.8] xs ys
    format "%.9f" [staircase::error_lsb $xs $ys]
} -result {1.250000000}

test fit-12 {a falling staircase is measured by the size of its slope} -body {
    lassign [gained_codes -1.25] xs ys
    format "%.9f" [staircase::error_lsb $xs $ys]
} -result {0.800000000}

test fit-13 {codes that ignore the levels cannot be measured} -body {
    staircase::error_lsb {-1 0 1} {1 -2 1}
} -returnCodes error -match glob -result {*do not follow the levels*}

test fit-8 {one stuck code in the staircase} -body {
    set codes [lreplace [ideal_codes] 20 20 [expr {[staircase::ideal_code 20] + 3}]]
    set error [staircase::error_lsb [staircase::levels] $codes]
    expr {$error > 2.8 && $error < 3.0}
} -result 1

test fit-9 {constant levels cannot be fitted} -body {
    staircase::fit {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*no line can be fitted}

# ---------------------------------------------------------------------------
# Codes file
# ---------------------------------------------------------------------------
test read-1 {whole file reads back} -setup {
    set path [makeFile [codes_text [ideal_codes]] codes_ideal.txt]
} -body {
    expr {[staircase::read_codes $path] eq [ideal_codes]}
} -cleanup {
    removeFile codes_ideal.txt
} -result 1

test read-2 {missing file} -body {
    staircase::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {staircase: no codes file *}

test read-3 {garbled number} -body {
    staircase::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*row 2 holds '5.0000O000e+00', not a number}

test read-4 {row cut short} -body {
    staircase::read_codes [file join $cases codes_short_row.txt]
} -returnCodes error -match glob -result {*row 2 has 5 fields, not 6}

test read-5 {empty file} -body {
    staircase::read_codes [file join $cases codes_empty.txt]
} -returnCodes error -match glob -result {*holds 0 codes, not 64}

test read-6 {one level missing} -setup {
    set path [makeFile [codes_text [lrange [ideal_codes] 1 end]] codes_63.txt]
} -body {
    staircase::read_codes $path
} -cleanup {
    removeFile codes_63.txt
} -returnCodes error -match glob -result {*holds 63 codes, not 64}

test read-7 {code between two codes} -setup {
    set path [makeFile [codes_text [lreplace [ideal_codes] 5 5 12.5]] codes_half.txt]
} -body {
    staircase::read_codes $path
} -cleanup {
    removeFile codes_half.txt
} -returnCodes error -match glob -result {*row 6 holds code 1.25*e+01, not a whole code*}

test read-8 {read while valid was low} -setup {
    set path [makeFile [codes_text [ideal_codes] 0] codes_invalid.txt]
} -body {
    staircase::read_codes $path
} -cleanup {
    removeFile codes_invalid.txt
} -returnCodes error -match glob -result {*row 1 was read while valid was low}

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------
# warm-up rows of {code valid} for the last COUNT levels, all right
proc warm_rows {count} {
    set rows {}
    for {set k [expr {64 - $count}]} {$k < 64} {incr k} {
        lappend rows [list [staircase::ideal_code $k] 1]
    }
    return $rows
}

test powerup-1 {right from the first warm-up conversion} -body {
    staircase::powerup_index [warm_rows 4] [ideal_codes]
} -result 0

test powerup-2 {a wrong code late in the warm-up sets the index} -body {
    set rows [lreplace [warm_rows 6] 1 1 {0 1}]
    set rows [lreplace $rows 3 3 {0 1}]
    staircase::powerup_index $rows [ideal_codes]
} -result 4

test powerup-3 {a wrong code early in the warm-up is passed over} -body {
    set rows [lreplace [warm_rows 6] 0 0 {255 1}]
    staircase::powerup_index $rows [ideal_codes]
} -result 1

test powerup-4 {valid low counts as wrong} -body {
    set rows [warm_rows 5]
    lset rows 2 1 0
    staircase::powerup_index $rows [ideal_codes]
} -result 3

test powerup-5 {one LSB off is right, two are wrong} -body {
    set rows [warm_rows 5]
    lset rows 1 0 [expr {[lindex $rows 1 0] + 1}]
    lset rows 3 0 [expr {[lindex $rows 3 0] - 2}]
    staircase::powerup_index $rows [ideal_codes]
} -result 4

test powerup-6 {a wrong staircase code sets the index past the warm-up} -body {
    staircase::powerup_index [warm_rows 3] [lreplace [ideal_codes] 10 10 0]
} -result 14

test powerup-7 {the warm-up's first level is 64 - W} -body {
    # levels 60 to 63 read one level late: only the last two codes fit
    set rows [warm_rows 4]
    staircase::powerup_index [linsert $rows end [lindex $rows end]] [ideal_codes]
} -result 4

test powerup-8 {a wrong last code gives no index} -body {
    staircase::powerup_index [warm_rows 2] [lreplace [ideal_codes] 63 63 200]
} -returnCodes error -match glob -result {*no conversion starts a right run}

test powerup-9 {a staircase cut short fails} -body {
    staircase::powerup_index [warm_rows 2] [lrange [ideal_codes] 1 end]
} -returnCodes error -result {staircase: 63 staircase codes, not 64}

test rows-1 {warm-up rows read back with valid low} -setup {
    set path [makeFile [codes_text {0 5 255} 0] warm.txt]
} -body {
    staircase::read_rows $path 3
} -cleanup {
    removeFile warm.txt
} -result {{0 0} {5 0} {255 0}}

test rows-2 {a warm-up file with a row too few fails} -setup {
    set path [makeFile [codes_text {0 5}] warm_short.txt]
} -body {
    staircase::read_rows $path 3
} -cleanup {
    removeFile warm_short.txt
} -returnCodes error -match glob -result {*holds 2 codes, not 3}

test rows-3 {a missing warm-up file fails} -body {
    staircase::read_rows [file join $cases no_such_warm.txt] 3
} -returnCodes error -match glob -result {staircase: no codes file *}

# ---------------------------------------------------------------------------
# Speed recovery
# ---------------------------------------------------------------------------
proc back_rows {} {
    lmap level [staircase::back_levels] {list [expr {int($level + 127.5)}] 1}
}

test back-1 {levels after the change back are both ends and the thresholds} -body {
    lsort -real [staircase::back_levels]
} -result {-127.5 -127.5 -34.5 -29.5 29.5 34.5 127.5 127.5}

test recovery-1 {right from the first conversion} -body {
    staircase::recovery [back_rows]
} -result 0

test recovery-2 {wrong codes early and late, the later one counts} -body {
    set rows [back_rows]
    lset rows 0 0 128
    lset rows 4 0 [expr {[lindex $rows 4 0] + 2}]
    staircase::recovery $rows
} -result 5

test recovery-3 {a near-threshold code one LSB off is right} -body {
    set rows [back_rows]
    lset rows 1 0 [expr {[lindex $rows 1 0] - 1}]
    staircase::recovery $rows
} -result 0

test recovery-4 {valid low at the first conversions} -body {
    set rows [back_rows]
    lset rows 0 1 0
    lset rows 1 1 0
    staircase::recovery $rows
} -result 2

test recovery-5 {a short record fails} -body {
    staircase::recovery [lrange [back_rows] 1 end]
} -returnCodes error -result {staircase: 7 codes against 8 levels}

cleanupTests
