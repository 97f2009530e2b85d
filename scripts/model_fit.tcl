# ---------------------------------------------------------------------------
# model_fit.tcl  stage parameters of the real-number model
# ---------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model_fit {}

# ---------------------------------------------------------------------------
# Residue fit
# ---------------------------------------------------------------------------
# Each point is {v d r}: the stage input as its sampling phase ends, the
# decision it took (-1, 0 or +1) and its residue as its hold phase ends. The
# least-squares fit of
#     r = gain * v - d * weight * vref + offset
# returns gain, weight, offset and the rms of what is left. The decisions
# must take at least two of the three values, or weight and offset cannot
# be told apart.
proc model_fit::residue {points vref} {
    if {![string is double -strict $vref] || $vref <= 0} {
        error "model_fit: reference $vref is not a positive number"
    }
    set seen {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "model_fit: point '$point' is not {v d r}"
        }
        lassign $point v d r
        foreach value [list $v $r] {
            if {![string is double -strict $value]} {
                error "model_fit: point '$point' holds '$value', not a number"
            }
        }
        if {$d ni {-1 0 1}} {
            error "model_fit: point '$point' has decision '$d', not -1, 0 or 1"
        }
        dict incr seen $d
    }
    if {[dict size $seen] < 2 || [llength $points] < 3} {
        error "model_fit: [llength $points] points with decisions [lsort -integer [dict keys $seen]] fix no weight"
    }

    # normal equations of the columns v, -d * vref and 1
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach point $points {
        lassign $point v d r
        set row [list [expr {double($v)}] [expr {-$d * $vref}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $r}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve $matrix $vector] gain weight offset

    set sum 0.0
    foreach point $points {
        lassign $point v d r
        set sum [expr {$sum + ($r - ($gain * $v - $d * $weight * $vref + $offset)) ** 2}]
    }
    return [dict create gain $gain weight $weight offset $offset \
        rms [expr {sqrt($sum / [llength $points])}]]
}

# Gaussian elimination with partial pivoting
proc model_fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "model_fit: the points do not fix every parameter"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Decision from the comparator pair
# ---------------------------------------------------------------------------
# The pair is a thermometer: both low is -1, lo alone is 0, both high is +1.
# In the fourth state, hi without lo, the decoder drives the DAC as for 0,
# so the residue is that of 0.
proc model_fit::decision {hi lo} {
    foreach value [list $hi $lo] {
        if {![string is double -strict $value]} {
            error "model_fit: comparator output '$value' is not a number"
        }
    }
    set hi [expr {$hi > 0.5}]
    set lo [expr {$lo > 0.5}]
    if {$hi && !$lo} {
        return 0
    }
    return [expr {$hi + $lo - 1}]
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
# One "name value" line each, as the model's load task reads them. The fit
# residuals (fit_rms1 and so on) are reported, not loaded.
proc model_fit::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        if {[string match fit_* $name]} continue
        if {![string is double -strict $value]} {
            close $handle
            error "model_fit: parameter $name is '$value', not a number"
        }
        puts $handle [format "%s %.9g" $name $value]
    }
    close $handle
}

# ---------------------------------------------------------------------------
# Model codes against transistor codes
# ---------------------------------------------------------------------------
# A codes file of the model holds one whole code from 0 to 255 a line.
proc model_fit::read_codes {path count} {
    if {![file readable $path]} {
        error "model_fit: no codes file $path"
    }
    set handle [open $path r]
    set tokens [regexp -all -inline {\S+} [read $handle]]
    close $handle
    foreach token $tokens {
        if {![regexp {^[0-9]+$} $token] || [scan $token %d] > 255} {
            error "model_fit: $path holds '$token', not a code from 0 to 255"
        }
    }
    if {[llength $tokens] != $count} {
        error "model_fit: $path holds [llength $tokens] codes, not $count"
    }
    return [lmap token $tokens {scan $token %d}]
}

# Largest difference, in LSB, between two code lists of one staircase
proc model_fit::code_diff {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "model_fit: [llength $model] model codes against [llength $transistors] transistor codes"
    }
    set worst 0
    foreach a $model b $transistors {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Codes from 0 to 2^bits - 1 that a record never reaches
proc model_fit::unreached {codes bits} {
    set hits [lrepeat [expr {1 << $bits}] 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= [llength $hits]} {
            error "model_fit: '$code' is not a code of $bits bits"
        }
        lset hits $code 1
    }
    return [llength [lsearch -all $hits 0]]
}
