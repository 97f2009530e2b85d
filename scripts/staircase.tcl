# ---------------------------------------------------------------------------
# staircase.tcl  staircase levels, code reading and linearity fit
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval staircase {
    variable levels 64
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
# Level k sits at the centre of code 4k + (k mod 4), so the four flash
# outcomes all occur and both end codes are reached.
proc staircase::level_lsb {k} {
    return [expr {4 * $k + $k % 4 - 127.5}]
}

proc staircase::ideal_code {k} {
    return [expr {4 * $k + $k % 4}]
}

# ---------------------------------------------------------------------------
# Codes file
# ---------------------------------------------------------------------------
# ngspice's wrdata writes a scale column before each vector, so a row holds
# index code index valid index error.
proc staircase::read_codes {path} {
    variable levels
    if {![file readable $path]} {
        error "staircase: no codes file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set codes {}
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "staircase: $path row $row has [llength $fields] fields, not 6"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "staircase: $path row $row holds '$field', not a number"
            }
        }
        lassign $fields - code - valid - flag
        set whole [expr {round($code)}]
        if {abs($code - $whole) > 0.05 || $whole < 0 || $whole > 255} {
            error "staircase: $path row $row holds code $code, not a whole code from 0 to 255"
        }
        if {abs($valid - 1.0) > 0.05} {
            error "staircase: $path row $row was read while valid was low"
        }
        lappend codes $whole
    }
    if {[llength $codes] != $levels} {
        error "staircase: $path holds [llength $codes] codes, not $levels"
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
proc staircase::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "staircase: a fit needs two or more points and as many codes as levels"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "staircase: every level is the same, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest distance of a code from the least-squares line, divided by the
# line's slope, so that it is in LSB of input after gain and offset removal.
proc staircase::error_lsb {xs ys} {
    lassign [fit $xs $ys] slope offset
    if {abs($slope) < 1e-6} {
        error "staircase: the codes do not follow the levels (slope $slope)"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $offset))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [expr {$worst / abs($slope)}]
}

proc staircase::levels {} {
    variable levels
    set xs {}
    for {set k 0} {$k < $levels} {incr k} {
        lappend xs [level_lsb $k]
    }
    return $xs
}
