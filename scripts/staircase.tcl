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
# index code index valid index error. Returns COUNT rows of {code valid}.
proc staircase::read_rows {path count} {
    if {![file readable $path]} {
        error "staircase: no codes file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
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
        lappend rows [list $whole [expr {$valid > 0.5}]]
    }
    if {[llength $rows] != $count} {
        error "staircase: $path holds [llength $rows] codes, not $count"
    }
    return $rows
}

# The 64 staircase codes, each read while valid was high
proc staircase::read_codes {path} {
    variable levels
    set codes {}
    set row 0
    foreach entry [read_rows $path $levels] {
        incr row
        lassign $entry code valid
        if {!$valid} {
            error "staircase: $path row $row was read while valid was low"
        }
        lappend codes $code
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Power-up and speed recovery
# ---------------------------------------------------------------------------
# A code is right when valid is high and it lies within 1 LSB of the
# level's ideal code, the staircase's own limit. Rows are {code valid}.
# Returns the index of the first row from which every code is right.
proc staircase::first_right {rows ideals} {
    if {[llength $rows] != [llength $ideals]} {
        error "staircase: [llength $rows] codes against [llength $ideals] levels"
    }
    set first [llength $rows]
    for {set j [expr {[llength $rows] - 1}]} {$j >= 0} {incr j -1} {
        lassign [lindex $rows $j] code valid
        if {!$valid || abs($code - [lindex $ideals $j]) > 1} {
            break
        }
        set first $j
    }
    if {$first == [llength $rows]} {
        error "staircase: the last code is wrong, so no conversion starts a right run"
    }
    return $first
}

# The warm-up before the staircase converts its upper levels: of W warm-up
# conversions, the last is level 63 and the first level 64 - W. Returns
# the count, from the first warm-up conversion, of the first conversion
# from which every code of the warm-up and of the staircase is right.
proc staircase::powerup_index {warm_rows codes} {
    variable levels
    set count [llength $warm_rows]
    if {$count > $levels} {
        error "staircase: $count warm-up conversions, more than the $levels levels"
    }
    if {[llength $codes] != $levels} {
        error "staircase: [llength $codes] staircase codes, not $levels"
    }
    set rows $warm_rows
    set ideals {}
    for {set k [expr {$levels - $count}]} {$k < $levels} {incr k} {
        lappend ideals [ideal_code $k]
    }
    for {set k 0} {$k < $levels} {incr k} {
        lappend rows [list [lindex $codes $k] 1]
        lappend ideals [ideal_code $k]
    }
    return [first_right $rows $ideals]
}

# Levels after a change back to 10 MS/s, in LSB on code centres: both
# full-scale ends and 2.5 LSB either side of each stage-1 threshold
# (+-32 LSB). The deck's back_level holds the same list.
proc staircase::back_levels {} {
    return {-127.5 29.5 -34.5 127.5 -29.5 34.5 -127.5 127.5}
}

# Conversions after the change back until every code is right
proc staircase::recovery {rows} {
    set ideals [lmap level [back_levels] {expr {int($level + 127.5)}}]
    return [first_right $rows $ideals]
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
