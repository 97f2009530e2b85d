# ---------------------------------------------------------------------------
# trim_code.test  tests of the production trim command
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts trim_code.tcl]
source $script

# imon of a part whose untrimmed current is UNTRIMMED (A), at every code
proc part {untrimmed} {
    set imons {}
    for {set code 0} {$code < 16} {incr code} {
        lappend imons [expr {$untrimmed * (0.70 + 0.04 * $code)}]
    }
    return $imons
}

proc run_command {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Every code measured
# ---------------------------------------------------------------------------
test all-1 {a part 5% high takes code 6 (x0.94)} -body {
    lindex [trim::code_from_all [part 10.5e-6]] 0
} -result 6

test all-2 {a part 20% low takes code 13 (x1.22)} -body {
    lindex [trim::code_from_all [part 8.2e-6]] 0
} -result 13

test all-3 {a nominal part takes code 8 (x1.02) before code 7 (x0.98), both 2% off} -body {
    lindex [trim::code_from_all [part 10e-6]] 0
} -result 7

test all-4 {fifteen currents fail} -body {
    trim::code_from_all [lrange [part 10e-6] 0 14]
} -returnCodes error -match glob -result {*16 currents expected*}

test all-5 {a garbled current fails} -body {
    trim::code_from_all [lreplace [part 10e-6] 3 3 9.9uA]
} -returnCodes error -match glob -result {*no positive current*}

# ---------------------------------------------------------------------------
# Two codes measured
# ---------------------------------------------------------------------------
test two-1 {codes 4 and 12 give the same code as all sixteen} -body {
    set imons [part 10.5e-6]
    list [lindex [trim::code_from_two 4 [lindex $imons 4] 12 [lindex $imons 12]] 0] \
         [lindex [trim::code_from_all $imons] 0]
} -result {6 6}

test two-2 {the codes may come in either order} -body {
    set imons [part 8.2e-6]
    list [lindex [trim::code_from_two 12 [lindex $imons 12] 4 [lindex $imons 4]] 0] \
         [lindex [trim::code_from_two 4 [lindex $imons 4] 12 [lindex $imons 12]] 0]
} -result {13 13}

test two-3 {the interpolated imon is that of the chosen code} -body {
    set imons [part 10.5e-6]
    format %.4e [lindex [trim::code_from_two 0 [lindex $imons 0] 15 [lindex $imons 15]] 1]
} -result [format %.4e [expr {10.5e-6 * 0.94}]]

test two-4 {equal codes fail} -body {
    trim::code_from_two 5 9e-6 5 9.5e-6
} -returnCodes error -match glob -result {*must differ*}

test two-5 {a falling imon fails} -body {
    trim::code_from_two 4 10e-6 12 9e-6
} -returnCodes error -match glob -result {*does not rise*}

test two-6 {a code out of range fails} -body {
    trim::code_from_two 4 10e-6 16 12e-6
} -returnCodes error -match glob -result {*no trim code*}

# ---------------------------------------------------------------------------
# Range
# ---------------------------------------------------------------------------
test range-1 {a part 40% low is out of trim range} -body {
    trim::production_code [trim::code_from_all [part 6e-6]]
} -returnCodes error -match glob -result {*out of trim range*}

test range-2 {a part 50% high is out of trim range, by two codes too} -body {
    set imons [part 15e-6]
    trim::production_code [trim::code_from_two 2 [lindex $imons 2] 10 [lindex $imons 10]]
} -returnCodes error -match glob -result {*code 0 leaves*out of trim range*}

test range-3 {the residual of a part in range} -body {
    format %.2f [dict get [trim::production_code [trim::code_from_all [part 10.5e-6]]] residual_pct]
} -result -1.30

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
test command-1 {sixteen currents print the code} -body {
    run_command {*}[part 10.5e-6]
} -result [list 0 "code = 6\nimon_ua = 9.870\nresidual_pct = -1.30"]

test command-2 {two codes print the code} -body {
    set imons [part 8.2e-6]
    run_command -two 4 [lindex $imons 4] 12 [lindex $imons 12]
} -result [list 0 "code = 13\nimon_ua = 10.004\nresidual_pct = 0.04"]

test command-3 {a part out of range exits non-zero} -body {
    lindex [run_command {*}[part 6e-6]] 0
} -result 1

test command-4 {no currents exit non-zero} -body {
    lindex [run_command] 0
} -result 1

cleanupTests
