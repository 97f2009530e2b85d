# ---------------------------------------------------------------------------
# trim.tcl  trim code choice and bias current figures
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval trim {
    variable codes       16
    variable started_min 2e-6
    variable tags        {trimmed hot cold untrimmed}
}

# ---------------------------------------------------------------------------
# Log of the trim run
# ---------------------------------------------------------------------------
# Each operating point of the run echoes 'point TAG I(vimon) I(vload1) VGATE'.
# Both sources see current into the bias cell, so the signs are turned.
proc trim::read_points {text} {
    variable codes
    variable started_min
    variable tags

    set search {}
    set points [dict create]
    set chosen ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|interrupted} $line]} {
            error "trim: ngspice reported: [string trim $line]"
        }
        if {[regexp {^chosen\s+(\S+)} $line -> value]} {
            set chosen $value
        }
        if {![regexp {^point\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "trim: unparsed point line: $line"
        }
        lassign $fields - tag imon ib1 gate
        foreach value [list $imon $ib1 $gate] {
            if {![string is double -strict $value]} {
                error "trim: unparsed value in: $line"
            }
        }
        set imon [expr {-$imon}]
        set ib1  [expr {-$ib1}]
        if {$imon < $started_min || $ib1 < $started_min} {
            error "trim: generator not started at $tag (imon $imon A, ib1 $ib1 A)"
        }
        if {$tag eq "search"} {
            lappend search [list $imon $ib1]
        } else {
            dict set points $tag [list $imon $ib1]
        }
    }

    if {[llength $search] != $codes} {
        error "trim: $codes search points expected, [llength $search] found"
    }
    foreach tag $tags {
        if {![dict exists $points $tag]} {
            error "trim: operating point $tag is missing"
        }
    }
    if {![string is integer -strict $chosen]} {
        error "trim: the run chose no code"
    }
    return [dict create search $search points $points chosen $chosen]
}

# ---------------------------------------------------------------------------
# Choice and figures
# ---------------------------------------------------------------------------
proc trim::nearest_code {currents target} {
    set best -1
    set best_distance Inf
    set code 0
    foreach current $currents {
        set distance [expr {abs($current - $target)}]
        if {$distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
        incr code
    }
    if {$best < 0} {
        error "trim: no current to choose from"
    }
    return $best
}

# Errors in percent of the target: the trimmed stage-1 reference, code 8
# divided by its nominal 1.02, and the drift from -20 C to 85 C.
proc trim::figures {trimmed untrimmed hot cold target} {
    return [dict create \
        trimmed_error_pct   [expr {100.0 * ($trimmed - $target) / $target}] \
        untrimmed_error_pct [expr {100.0 * ($untrimmed / 1.02 - $target) / $target}] \
        drift_pct           [expr {100.0 * ($hot - $cold) / $trimmed}]]
}

# Mirror error of ib1 against imon at one operating point, and the residual
# that the chosen code leaves on imon, both in percent
proc trim::mirror_error {imon ib1} {
    if {$imon <= 0} {
        error "trim: no imon current to compare ib1 with"
    }
    return [expr {100.0 * ($ib1 / $imon - 1.0)}]
}

proc trim::residual {imon target} {
    return [expr {100.0 * ($imon - $target) / $target}]
}

# The whole judgement of one run: the code the run chose must be the one
# its own search gives, so a broken control loop is caught.
proc trim::evaluate {text target} {
    set run [read_points $text]
    set imons {}
    foreach point [dict get $run search] {
        lappend imons [lindex $point 0]
    }
    set best [nearest_code $imons $target]
    if {[dict get $run chosen] != $best} {
        error "trim: the run chose code [dict get $run chosen], its search gives $best"
    }
    set points [dict get $run points]
    set result [figures [lindex [dict get $points trimmed] 1] [lindex [dict get $points untrimmed] 1] \
                        [lindex [dict get $points hot] 1] [lindex [dict get $points cold] 1] $target]
    dict set result mirror_error_pct [mirror_error {*}[dict get $points trimmed]]
    dict set result residual_pct [residual [lindex $imons $best] $target]
    return [dict merge [dict create code $best imon [lindex $imons $best]] $result]
}
