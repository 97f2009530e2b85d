# ---------------------------------------------------------------------------
# trim_code.tcl  production trim code from measured imon currents
# ---------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval trim {
    # imon target at 1.8 V and 27 C (A)
    variable target 10e-6
    # one code step is 4% of the untrimmed current, so the nearest code
    # leaves at most 2% and a part further off than this is out of range
    variable residual_max_pct 2.5
}

proc trim::current {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "trim: '$value' is no positive current in amperes"
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------------------
# Code from imon at every code
# ---------------------------------------------------------------------------
proc trim::code_from_all {imons} {
    variable codes
    variable target
    if {[llength $imons] != $codes} {
        error "trim: $codes currents expected, one for each code, [llength $imons] given"
    }
    set currents [lmap value $imons {current $value}]
    set code [nearest_code $currents $target]
    return [list $code [lindex $currents $code]]
}

# ---------------------------------------------------------------------------
# Code from imon at two codes
# ---------------------------------------------------------------------------
# The trim scales the master mirror by 0.70 + 0.04 * code, so imon is
# linear in the code and two codes fix the line.
proc trim::code_from_two {code_a imon_a code_b imon_b} {
    variable codes
    variable target
    foreach code [list $code_a $code_b] {
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "trim: '$code' is no trim code from 0 to [expr {$codes - 1}]"
        }
    }
    if {$code_a == $code_b} {
        error "trim: the two codes must differ"
    }
    set imon_a [current $imon_a]
    set imon_b [current $imon_b]
    set slope [expr {($imon_b - $imon_a) / ($code_b - $code_a)}]
    if {$slope <= 0} {
        error "trim: imon does not rise with the code ($imon_a A at $code_a, $imon_b A at $code_b)"
    }
    set ideal [expr {$code_a + ($target - $imon_a) / $slope}]
    set code [expr {max(0, min($codes - 1, round($ideal)))}]
    return [list $code [expr {$imon_a + $slope * ($code - $code_a)}]]
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
# The chosen code and its imon, measured or interpolated. A part whose
# nearest code leaves more than the largest residual is rejected.
proc trim::production_code {choice} {
    variable target
    variable residual_max_pct
    lassign $choice code imon
    set residual [residual $imon $target]
    if {abs($residual) > $residual_max_pct} {
        error [format "trim: code %d leaves %.2f%% on imon, outside +-%.1f%%, so the part is out of trim range" \
            $code $residual $residual_max_pct]
    }
    return [dict create code $code imon $imon residual_pct $residual]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
#   tclsh scripts/trim_code.tcl IMON0 ... IMON15
#   tclsh scripts/trim_code.tcl -two CODE_A IMON_A CODE_B IMON_B
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "-two"} {
            if {[llength $argv] != 5} {
                error "usage: trim_code.tcl -two CODE_A IMON_A CODE_B IMON_B"
            }
            set result [trim::production_code [trim::code_from_two {*}[lrange $argv 1 end]]]
        } else {
            set result [trim::production_code [trim::code_from_all $argv]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "code = [dict get $result code]"
    puts [format "imon_ua = %.3f" [expr {1e6 * [dict get $result imon]}]]
    puts [format "residual_pct = %.2f" [dict get $result residual_pct]]
    exit 0
}
