# ---------------------------------------------------------------------------
# model_fit.test  tests of the model's stage fit and code comparison
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

# Points of a stage with known gain, weight and offset
proc stage_points {gain weight offset vref} {
    set points {}
    foreach v {-0.45 -0.3 -0.2 -0.1 0.0 0.05 0.11 0.2 0.33 0.47} {
        set d [expr {$v > $vref / 4 ? 1 : ($v < -$vref / 4 ? -1 : 0)}]
        lappend points [list $v $d [expr {$gain * $v - $d * $weight * $vref + $offset}]]
    }
    return $points
}

# six decimals, with a rounding residue of either sign printed as 0
proc rounded {fit} {
    lmap key {gain weight offset rms} {
        set value [dict get $fit $key]
        format %.6f [expr {abs($value) < 5e-7 ? 0.0 : $value}]
    }
}

# ---------------------------------------------------------------------------
# Residue fit
# ---------------------------------------------------------------------------
test residue-1 {gain, weight and offset come back exactly} -body {
    rounded [model_fit::residue [stage_points 1.98 0.99 0.0012 0.5] 0.5]
} -result {1.980000 0.990000 0.001200 0.000000}

test residue-2 {gain above 2 and a negative offset} -body {
    rounded [model_fit::residue [stage_points 2.01 1.004 -0.003 0.5] 0.5]
} -result {2.010000 1.004000 -0.003000 0.000000}

test residue-3 {the reference scales the weight, not the gain} -body {
    rounded [model_fit::residue [stage_points 1.99 0.995 0.0 0.4] 0.4]
} -result {1.990000 0.995000 0.000000 0.000000}

test residue-4 {decisions read with the wrong sign give another fit} -body {
    set points [lmap point [stage_points 1.98 0.99 0.0 0.5] {
        lassign $point v d r
        list $v [expr {-$d}] $r
    }]
    expr {abs([dict get [model_fit::residue $points 0.5] weight] - 0.99) > 0.5}
} -result 1

test residue-5 {a residual shows in the rms} -body {
    set points [stage_points 2.0 1.0 0.0 0.5]
    lset points 4 2 0.001
    expr {[dict get [model_fit::residue $points 0.5] rms] > 1e-4}
} -result 1

test residue-6 {decisions -1 and +1 alone still fix every parameter} -body {
    set points [lsearch -all -inline -not -index 1 [stage_points 1.97 0.985 0.002 0.5] 0]
    rounded [model_fit::residue $points 0.5]
} -result {1.970000 0.985000 0.002000 0.000000}

test residue-10 {decisions 0 and +1 alone still fix every parameter} -body {
    set points [lsearch -all -inline -not -index 1 [stage_points 2.005 1.003 -0.001 0.5] -1]
    rounded [model_fit::residue $points 0.5]
} -result {2.005000 1.003000 -0.001000 0.000000}

test residue-11 {points of one decision fail} -body {
    model_fit::residue {{-0.4 -1 -0.3} {-0.3 -1 -0.1} {-0.2 -1 0.1}} 0.5
} -returnCodes error -match glob -result {*fix no weight*}

test residue-7 {a garbled point fails} -body {
    model_fit::residue {{-0.4 -1 -0.3} {0.0 0 x} {0.3 1 0.1}} 0.5
} -returnCodes error -match glob -result {*not a number*}

test residue-8 {a decision of 2 fails} -body {
    model_fit::residue {{-0.4 -1 -0.3} {0.0 2 0.0} {0.3 1 0.1}} 0.5
} -returnCodes error -match glob -result {*not -1, 0 or 1*}

test residue-9 {no reference fails} -body {
    model_fit::residue [stage_points 2.0 1.0 0.0 0.5] 0
} -returnCodes error -match glob -result {*not a positive number*}

# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------
test decision-1 {the three states of the thermometer pair, from volts} -body {
    list [model_fit::decision 0.0 0.0] [model_fit::decision 0.0 1.8] [model_fit::decision 1.8 1.8]
} -result {-1 0 1}

test decision-2 {hi without lo is taken as the decoder takes it, 0} -body {
    model_fit::decision 1.8 0.0
} -result 0

test decision-3 {a garbled comparator output fails} -body {
    model_fit::decision 1.8 x
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------
test diff-1 {identical codes differ by 0} -body {
    model_fit::code_diff {0 5 10 255} {0 5 10 255}
} -result 0

test diff-2 {unequal differences in both orders} -body {
    list [model_fit::code_diff {0 6 10 252} {0 5 10 255}] [model_fit::code_diff {0 5 10 255} {0 6 10 252}] \
         [model_fit::code_diff {3 5 10 254} {0 5 10 255}]
} -result {3 3 3}

test diff-3 {lists of other lengths fail} -body {
    model_fit::code_diff {0 5 10} {0 5 10 255}
} -returnCodes error -match glob -result {*3 model codes against 4*}

test diff-4 {empty lists fail} -body {
    model_fit::code_diff {} {}
} -returnCodes error -match glob -result {*0 model codes*}

proc codes_file {text} {
    set path [makeFile {} model_codes.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test read-1 {codes are read whole, leading zeros as decimal} -body {
    model_fit::read_codes [codes_file "0\n08\n255\n"] 3
} -result {0 8 255}

test read-2 {a short file fails} -body {
    model_fit::read_codes [codes_file "0\n8\n"] 3
} -returnCodes error -match glob -result {*2 codes, not 3*}

test read-3 {a garbled code fails} -body {
    model_fit::read_codes [codes_file "0\n8.5\n255\n"] 3
} -returnCodes error -match glob -result {*not a code*}

test read-4 {a code above 255 fails} -body {
    model_fit::read_codes [codes_file "0\n256\n255\n"] 3
} -returnCodes error -match glob -result {*not a code*}

test read-5 {a missing file fails} -body {
    model_fit::read_codes [file join [temporaryDirectory] nothing.txt] 3
} -returnCodes error -match glob -result {*no codes file*}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
test write-1 {fit residuals are left out} -body {
    set path [makeFile {} parameters.txt]
    model_fit::write_parameters $path {vref 0.5 gain1 1.99 fit_rms1 0.0003}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    string trim $text
} -result "vref 0.5\ngain1 1.99"

test write-2 {a parameter that is no number fails} -body {
    model_fit::write_parameters [makeFile {} parameters.txt] {vref 0.5 gain1 {}}
} -returnCodes error -match glob -result {*gain1*not a number*}

# ---------------------------------------------------------------------------
# Codes a record never reaches
# ---------------------------------------------------------------------------
test unreached-1 {a full record reaches every code} -body {
    model_fit::unreached [lsearch -all [lrepeat 256 x] x] 8
} -result 0

test unreached-2 {codes 0 to 20 and 255 unreached} -body {
    set codes {}
    for {set code 21} {$code < 255} {incr code} {
        lappend codes $code $code
    }
    model_fit::unreached $codes 8
} -result 22

test unreached-3 {a code out of range fails} -body {
    model_fit::unreached {0 1 256} 8
} -returnCodes error -match glob -result {*not a code of 8 bits*}

cleanupTests
