# ---------------------------------------------------------------------------
# stress.tcl  device terminal voltages from an ngspice run
# ---------------------------------------------------------------------------

namespace eval stress {}

# ---------------------------------------------------------------------------
# Devices from an expanded listing
# ---------------------------------------------------------------------------
# Each MOSFET of the flattened circuit is a line whose first word is its
# name, m.<path>.m<model>, followed by drain, gate, source and bulk. Only
# devices whose path begins with one of the scopes are kept. Returns a list
# of {name drain gate source}.
proc stress::devices {listing scopes} {
    set devices {}
    set counts [dict create]
    foreach scope $scopes {
        dict set counts $scope 0
    }
    foreach line [split $listing "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] < 6} {
            continue
        }
        # the listing may number its lines
        if {[regexp {^\d+$} [lindex $words 0]] && [lindex $words 1] eq ":"} {
            set words [lrange $words 2 end]
        }
        set name [lindex $words 0]
        if {![string match m.* $name]} {
            continue
        }
        set path [string range $name 2 end]
        foreach scope $scopes {
            if {[string match $scope* $path]} {
                lassign [lrange $words 1 3] drain gate source
                lappend devices [list $name $drain $gate $source]
                dict incr counts $scope
                break
            }
        }
    }
    dict for {scope count} $counts {
        if {$count == 0} {
            error "no transistor found under $scope"
        }
    }
    return $devices
}

# Scopes of the six residue cells in the core: the front cells of stages 1
# and 2, the rear MDAC and OTA of stages 3 to 6
proc stress::residue_scopes {} {
    set scopes {xcore.xs1.xres. xcore.xs2.xres.}
    foreach stage {3 4 5 6} {
        lappend scopes xcore.xs$stage.xmdac. xcore.xs$stage.xota.
    }
    return $scopes
}

# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------
proc stress::voltage {node} {
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    return "v($node)"
}

proc stress::nodes {devices} {
    set nodes [dict create]
    foreach device $devices {
        foreach node [lrange $device 1 3] {
            if {$node ne "0" && $node ne "gnd"} {
                dict set nodes "v($node)" 1
            }
        }
    }
    return [dict keys $nodes]
}

# One line for each device: its largest |Vgs|, |Vgd| and |Vds| from the
# start of the window to its stop, or to the end of the run where stop is
# empty. The mask zeroes the points outside, which cannot raise a largest
# magnitude. KIND begins each line, so that two windows of one run can be
# told apart.
proc stress::measures {devices start {stop ""} {kind device}} {
    if {$stop eq ""} {
        set lines [list "let window = time ge $start"]
    } else {
        set lines [list "let window = (time ge $start) * (time lt $stop)"]
    }
    foreach device $devices {
        lassign $device name drain gate source
        set d [stress::voltage $drain]
        set g [stress::voltage $gate]
        set s [stress::voltage $source]
        lappend lines "let gs = vecmax(window * abs($g - $s))"
        lappend lines "let gd = vecmax(window * abs($g - $d))"
        lappend lines "let ds = vecmax(window * abs($d - $s))"
        lappend lines "echo \"$kind $name \$&gs \$&gd \$&ds\""
    }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------------------
# Nets for the rail excursion
# ---------------------------------------------------------------------------
# Every drain, gate, source and body net of the transistors under the
# scopes, once each, without ground, the supply and the bootstrapped nets
# (switch gates and capacitor tops, gb and cbt on either side), which
# rise above the supply by design.
proc stress::nets {listing scopes} {
    set nets [dict create]
    foreach line [split $listing "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[regexp {^\d+$} [lindex $words 0]] && [lindex $words 1] eq ":"} {
            set words [lrange $words 2 end]
        }
        if {[llength $words] < 6 || ![string match m.* [lindex $words 0]]} {
            continue
        }
        set path [string range [lindex $words 0] 2 end]
        set kept 0
        foreach scope $scopes {
            if {[string match $scope* $path]} {
                set kept 1
                break
            }
        }
        if {!$kept} {
            continue
        }
        foreach net [lrange $words 1 4] {
            if {$net in {0 gnd vdd} || [regexp {(^|[._])(gb|cbt)[pn]$} $net]} {
                continue
            }
            dict set nets $net 1
        }
    }
    if {[dict size $nets] == 0} {
        error "no net found under [join $scopes {, }]"
    }
    return [dict keys $nets]
}

# One line for each net: how far it rose above the supply node and fell
# below ground from the start of the window. The mask zeroes the earlier
# points, so a net that stays within the rails reports 0.
proc stress::rail_measures {nets start} {
    set lines [list "let window = time ge $start"]
    foreach net $nets {
        lappend lines "let above = vecmax(window * (v($net) - v(vdd)))"
        lappend lines "let below = vecmax(window * (0 - v($net)))"
        lappend lines "echo \"net $net \$&above \$&below\""
    }
    return [join $lines "\n"]
}

# Returns {volts net side} for the largest excursion beyond either rail.
# Every net must have reported, with two numbers, or the run is void.
proc stress::worst_rail {log expected} {
    return [worst_of $log net {above below} $expected]
}

# ---------------------------------------------------------------------------
# Worst device
# ---------------------------------------------------------------------------
# Returns {volts device pair} from the lines of KIND. Every device must
# have reported, with three numbers, or the run is void.
proc stress::worst {log expected {kind device}} {
    return [worst_of $log $kind {gate-source gate-drain drain-source} $expected]
}

# The largest value on the lines "KIND name value..." of a log, one value
# for each label, as {value name label}
proc stress::worst_of {log kind labels expected} {
    set worst -1
    set name ""
    set label ""
    set count 0
    foreach line [split $log "\n"] {
        if {![string match "$kind *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $labels] + 2} {
            error "unreadable $kind line: $line"
        }
        set item [lindex $words 1]
        foreach value [lrange $words 2 end] side $labels {
            if {![string is double -strict $value]} {
                error "unreadable value in: $line"
            }
            if {$value > $worst} {
                set worst $value
                set name $item
                set label $side
            }
        }
        incr count
    }
    if {$count != $expected} {
        error "$count of $expected ${kind}s reported"
    }
    return [list $worst $name $label]
}
