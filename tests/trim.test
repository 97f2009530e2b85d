# ---------------------------------------------------------------------------
# trim.test  tests of the trim choice and bias figures
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

# A run log of a part whose untrimmed current is 10.5 uA, so code 6
# (x0.94, 9.87 uA) is nearest to 10 uA
proc run_log {} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set imon [expr {10.5e-6 * (0.70 + 0.04 * $code)}]
        lappend lines [format "point search %.6e %.6e 0.5512" [expr {-$imon}] [expr {-0.99 * $imon}]]
        lappend lines "code $code"
    }
    lappend lines "chosen 6"
    lappend lines "point trimmed -9.950000e-06 -9.900000e-06 0.5510"
    lappend lines "point hot -1.130000e-05 -1.120000e-05 0.5012"
    lappend lines "point cold -8.800000e-06 -8.700000e-06 0.6020"
    lappend lines "point untrimmed -1.080000e-05 -1.071000e-05 0.5530"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------
test nearest-1 {nearest code above the target} -body {
    trim::nearest_code {9.0e-6 9.6e-6 10.3e-6 11.0e-6} 10e-6
} -result 2

test nearest-2 {nearest code below the target, list reversed} -body {
    trim::nearest_code {11.0e-6 10.5e-6 9.7e-6 9.0e-6} 10e-6
} -result 2

test nearest-3 {unequal distances in both orders} -body {
    list [trim::nearest_code {9.8e-6 10.1e-6} 10e-6] [trim::nearest_code {10.1e-6 9.8e-6} 10e-6]
} -result {1 0}

test nearest-4 {nothing to choose from} -body {
    trim::nearest_code {} 10e-6
} -returnCodes error -result {trim: no current to choose from}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
test figures-1 {known errors and drift} -body {
    set result [trim::figures 10.2e-6 10.404e-6 11.0e-6 9.0e-6 10e-6]
    lmap name {trimmed_error_pct untrimmed_error_pct drift_pct} {format %.4f [dict get $result $name]}
} -result {2.0000 2.0000 19.6078}

test figures-2 {low current gives a negative error, hot and cold keep their sign} -body {
    set result [trim::figures 9.7e-6 8.16e-6 9.0e-6 10.0e-6 10e-6]
    lmap name {trimmed_error_pct untrimmed_error_pct drift_pct} {format %.4f [dict get $result $name]}
} -result {-3.0000 -20.0000 -10.3093}

test mirror-1 {ib1 above and below imon, arguments in both orders} -body {
    list [format %.4f [trim::mirror_error 10e-6 10.3e-6]] [format %.4f [trim::mirror_error 10.3e-6 10e-6]]
} -result {3.0000 -2.9126}

test mirror-2 {no imon current} -body {
    trim::mirror_error 0 10e-6
} -returnCodes error -result {trim: no imon current to compare ib1 with}

test residual-1 {residual above and below the target} -body {
    list [format %.4f [trim::residual 10.2e-6 10e-6]] [format %.4f [trim::residual 9.7e-6 10e-6]]
} -result {2.0000 -3.0000}

# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
test evaluate-1 {run log with a known answer} -body {
    set result [trim::evaluate [run_log] 10e-6]
    list [dict get $result code] [format %.4f [dict get $result trimmed_error_pct]] \
        [format %.4f [dict get $result untrimmed_error_pct]] [format %.4f [dict get $result drift_pct]]
} -result {6 -1.0000 5.0000 25.2525}

test evaluate-2 {chosen code that the search does not give} -body {
    trim::evaluate [string map {"chosen 6" "chosen 7"} [run_log]] 10e-6
} -returnCodes error -result {trim: the run chose code 7, its search gives 6}

test evaluate-3 {missing operating point} -body {
    trim::evaluate [regsub -line {^point cold .*$} [run_log] ""] 10e-6
} -returnCodes error -result {trim: operating point cold is missing}

test evaluate-4 {garbled value} -body {
    trim::evaluate [string map {"point hot -1.130000e-05" "point hot -1.13OOOOe-05"} [run_log]] 10e-6
} -returnCodes error -match glob -result {trim: unparsed value in: point hot*}

test evaluate-5 {generator left in its zero-current state} -body {
    trim::evaluate [string map {"point cold -8.800000e-06" "point cold -1.500000e-09"} [run_log]] 10e-6
} -returnCodes error -match glob -result {trim: generator not started at cold*}

test evaluate-6 {ngspice error in the log} -body {
    trim::evaluate "[run_log]Error: singular matrix\n" 10e-6
} -returnCodes error -result {trim: ngspice reported: Error: singular matrix}

test evaluate-7 {search cut short} -body {
    trim::evaluate [regsub -line {^point search -7\.350000e-06.*$} [run_log] ""] 10e-6
} -returnCodes error -result {trim: 16 search points expected, 15 found}

test evaluate-8 {empty log} -body {
    trim::evaluate "" 10e-6
} -returnCodes error -result {trim: 16 search points expected, 0 found}

test evaluate-9 {mirror error and residual of the run log} -body {
    set result [trim::evaluate [run_log] 10e-6]
    list [format %.4f [dict get $result mirror_error_pct]] [format %.4f [dict get $result residual_pct]]
} -result {-0.5025 -1.3000}

cleanupTests
