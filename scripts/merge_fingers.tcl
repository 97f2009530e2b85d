# ---------------------------------------------------------------------------
# merge_fingers.tcl  one device line for the fingers of each drawn MOSFET
# ---------------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as a device of its own, so
# the extracted front residue cell holds about 225 MOSFETs where the
# schematic has about 60, and the simulator evaluates each one. Fingers in
# parallel (same model, width, length, gate and body, and the same two
# diffusion nets in either order) are the same device, so they become one
# line with m = number of fingers, the finger's own width and length (the
# model bin stays that of the drawn finger), mult equal to m, and each
# finger's diffusion
# area and perimeter the mean over the fingers, oriented to the line's drain
# and source, so the junction capacitance of every net is kept in full.
# Every other line (wiring capacitors, MIM units, subcircuit lines, comments)
# is passed on unchanged.
#
#   tclsh scripts/merge_fingers.tcl IN.spice OUT.spice

namespace eval merge_fingers {
    # parameters that a merge sums (per finger) rather than requires equal
    variable summed {ad as pd ps}
}

# Joins continuation lines, keeping the order of the file.
proc merge_fingers::logical_lines {text} {
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trimright $raw "\r"]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge_fingers::is_mosfet {line} {
    return [regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\S+} $line]
}

# Returns a dict: name d g s b model params (a dict of lower-case keys).
proc merge_fingers::parse_mosfet {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "merge_fingers: short device line: $line"
    }
    lassign $words name d g s b model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "merge_fingers: unreadable parameter '$word' in: $line"
        }
        set key [string tolower $key]
        if {$key in {w l ad as pd ps m mult} && ![string is double -strict $value]} {
            error "merge_fingers: parameter $key is not a number in: $line"
        }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "merge_fingers: no $key in: $line"
        }
    }
    return [dict create name $name d $d g $g s $s b $b model $model params $params]
}

# Text of the merged netlist.
proc merge_fingers::merge {text} {
    variable summed
    set order {}
    set groups {}
    foreach line [logical_lines $text] {
        if {![is_mosfet $line]} {
            lappend order [list line $line]
            continue
        }
        set dev [parse_mosfet $line]
        set params [dict get $dev params]
        set m 1
        if {[dict exists $params m]} {
            set m [dict get $params m]
            dict unset params m
        }
        if {[dict exists $params mult]} {
            if {[dict get $params mult] != $m} {
                error "merge_fingers: mult differs from m in: $line"
            }
            dict unset params mult
        }
        # the line's drain is the smaller of the two diffusion nets
        set d [dict get $dev d]
        set s [dict get $dev s]
        set swapped [expr {[string compare $d $s] > 0}]
        if {$swapped} {
            lassign [list $s $d] d s
        }
        set fixed {}
        foreach key [lsort [dict keys $params]] {
            if {$key ni $summed} {
                lappend fixed $key [dict get $params $key]
            }
        }
        set key [list [dict get $dev model] $d [dict get $dev g] $s [dict get $dev b] $fixed]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $dev name] count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 has {}]
            lappend order [list group $key]
        }
        set group [dict get $groups $key]
        dict incr group count $m
        foreach k $summed {
            set from $k
            if {$swapped} {
                set from [string map {ad as as ad pd ps ps pd} $k]
            }
            if {[dict exists $params $from]} {
                dict set group $k [expr {[dict get $group $k] + $m * [dict get $params $from]}]
                dict set group has [lsort -unique [concat [dict get $group has] $k]]
            }
        }
        dict set groups $key $group
    }

    set out {}
    foreach item $order {
        lassign $item type value
        if {$type eq "line"} {
            lappend out $value
            continue
        }
        lassign $value model d g s b fixed
        set group [dict get $groups $value]
        set n [dict get $group count]
        set line "[dict get $group name] $d $g $s $b $model"
        foreach {k v} $fixed {
            append line " $k=$v"
        }
        foreach k $summed {
            if {$k in [dict get $group has]} {
                append line " $k=[format %.6g [expr {[dict get $group $k] / $n}]]"
            }
        }
        # The kit scales every mismatch term by 1/sqrt(l w mult), and
        # ngspice's m copies one draw, so mult = m gives the merged device
        # the mismatch of all its fingers together.
        if {$n != 1} {
            append line " m=[format %.6g $n] mult=[format %.6g $n]"
        }
        lappend out $line
    }
    return [join $out "\n"]
}

proc merge_fingers::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
    }
    lassign $argv in out
    set f [open $in]
    set text [read $f]
    close $f
    set merged [merge $text]
    if {![regexp -line -nocase {^\.subckt\s} $merged]} {
        error "merge_fingers: no .subckt in $in"
    }
    set f [open $out w]
    puts $f "* generated by scripts/merge_fingers.tcl from $in: parallel fingers merged"
    puts $f $merged
    close $f
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[catch {merge_fingers::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
