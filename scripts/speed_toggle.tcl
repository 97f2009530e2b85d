# ---------------------------------------------------------------------------
# speed_toggle.tcl  recovery in conversions after a speed change
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval speed_toggle {
    # the input levels repeat with this many conversions
    variable cycle 4
    # periods of phi1 from sampling to the corrected code
    variable latency 5
    # common-mode band around the settled value, mV
    variable cm_band 2.0
}

# ---------------------------------------------------------------------------
# Conversions file
# ---------------------------------------------------------------------------
# ngspice's wrdata writes a scale column before each vector, so a row holds
# index code index valid index error index cm_mv index rate_msps.
proc speed_toggle::read_conversions {path} {
    if {![file readable $path]} {
        error "speed_toggle: no conversions file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10} {
            error "speed_toggle: $path row $count has [llength $fields] fields, not 10"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "speed_toggle: $path row $count holds '$field', not a number"
            }
        }
        lassign $fields - code - valid - flag - cm - rate
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.05 || $whole < 0 || $whole > 255} {
            error "speed_toggle: $path row $count holds code $code, not a whole code from 0 to 255"
        }
        if {abs($valid - 1.0) > 0.05} {
            error "speed_toggle: $path row $count was read while valid was low"
        }
        if {$rate <= 0} {
            error "speed_toggle: $path row $count has no conversion rate"
        }
        lappend rows [dict create code $whole error [expr {$flag > 0.5}] \
            cm [expr {double($cm)}] rate [expr {round($rate * 1000) / 1000.0}]]
    }
    if {[llength $rows] == 0} {
        error "speed_toggle: $path holds no conversions"
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Segments
# ---------------------------------------------------------------------------
# A conversion is pure when every period from its sampling to its code runs
# at its own rate. Conversions still in the pipeline at a change are mixed.
proc speed_toggle::pure {rows index} {
    variable latency
    set rate [dict get [lindex $rows $index] rate]
    set last [expr {[llength $rows] - 1}]
    for {set k $index} {$k < $index + $latency} {incr k} {
        set other [dict get [lindex $rows [expr {min($k, $last)}]] rate]
        if {$other != $rate} {
            return 0
        }
    }
    return 1
}

# Runs of conversions at one rate, as {first last rate}, with last the final
# pure conversion of the run
proc speed_toggle::segments {rows} {
    set segments {}
    set first 0
    set count [llength $rows]
    for {set k 1} {$k <= $count} {incr k} {
        if {$k < $count && [dict get [lindex $rows $k] rate] == [dict get [lindex $rows $first] rate]} {
            continue
        }
        set last [expr {$k - 1}]
        while {$last >= $first && ![pure $rows $last]} {
            incr last -1
        }
        lappend segments [list $first $last [dict get [lindex $rows $first] rate]]
        set first $k
    }
    return $segments
}

# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
# The settled code and common mode of each input level are those of the
# last cycle of the segment. The recovery is the number of conversions from
# the first of the segment up to the one from which every code equals its
# settled code and every common mode lies within the band. The segment
# must end with two cycles that agree, or it shows no settled state and
# the recovery is -1. With codes_only set the common mode is not looked at,
# which gives the conversions a user discards after a change.
proc speed_toggle::recovery {rows first last {codes_only 0}} {
    variable cycle
    variable cm_band
    if {$last - $first + 1 < 2 * $cycle} {
        error "speed_toggle: a segment of [expr {$last - $first + 1}] conversions is shorter than two cycles"
    }
    set settled {}
    for {set k [expr {$last - $cycle + 1}]} {$k <= $last} {incr k} {
        dict set settled [expr {$k % $cycle}] [lindex $rows $k]
    }

    set recovered [expr {$last + 1}]
    for {set k $last} {$k >= $first} {incr k -1} {
        set row [lindex $rows $k]
        set goal [dict get $settled [expr {$k % $cycle}]]
        if {[dict get $row code] != [dict get $goal code]} break
        if {!$codes_only && abs([dict get $row cm] - [dict get $goal cm]) > $cm_band} break
        set recovered $k
    }
    if {$recovered > $last - 2 * $cycle + 1} {
        return -1
    }
    return [expr {$recovered - $first + 1}]
}
