# ---------------------------------------------------------------------------
# plots.tcl  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
# Generator of doc/staircase.png, doc/model_dnl_inl.png,
# doc/model_spectrum.png, doc/trim_imon.png and doc/hold_loop.png (make
# plots). Each plot is drawn with ImageMagick's draw commands.
package require Tcl 8.6
package require math::fourier

set here [file dirname [file normalize [info script]]]
source [file join $here staircase.tcl]
source [file join $here sine_histogram.tcl]

namespace eval plot {
    variable width  720
    variable height 260
    variable left   70
    variable right  20
    variable top    30
    variable bottom 45
    variable font   DejaVu-Sans
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
proc plot::ticks {low high} {
    set span [expr {$high - $low}]
    set step [expr {10 ** floor(log10($span / 5.0))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 6} {
            set step [expr {$step * $factor}]
            break
        }
    }
    set ticks {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $ticks
}

proc plot::label {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {round($value)}]
    }
    return [format %.3g $value]
}

# One panel at vertical offset y0, as ImageMagick draw commands. Each
# series is {colour points mode}, mode line or bar; points are {x y ...}.
proc plot::panel {y0 title xlabel ylabel xrange yrange series} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font
    lassign $xrange x_low x_high
    lassign $yrange y_low y_high
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set sx [expr {$plot_width / double($x_high - $x_low)}]
    set sy [expr {$plot_height / double($y_high - $y_low)}]
    set x_of [list apply {{left x_low sx x} {expr {$left + ($x - $x_low) * $sx}}} $left $x_low $sx]
    set y_of [list apply {{base y_high sy y} {expr {$base + ($y_high - $y) * $sy}}} [expr {$y0 + $top}] $y_high $sy]
    set plot_top [expr {$y0 + $top}]
    set plot_bottom [expr {$y0 + $top + $plot_height}]

    # grid
    set mvg "stroke #dddddd\nstroke-width 1\nfill none\n"
    foreach tick [ticks $x_low $x_high] {
        set x [{*}$x_of $tick]
        append mvg [format "line %.1f,%d %.1f,%d\n" $x $plot_top $x $plot_bottom]
    }
    foreach tick [ticks $y_low $y_high] {
        set y [{*}$y_of $tick]
        append mvg [format "line %d,%.1f %d,%.1f\n" $left $y [expr {$left + $plot_width}] $y]
    }

    # curves, clipped to the frame
    foreach entry $series {
        lassign $entry colour points mode
        set coordinates {}
        foreach {x y} $points {
            set y [expr {max($y_low, min($y_high, $y))}]
            lappend coordinates [format %.1f,%.1f [{*}$x_of $x] [{*}$y_of $y]]
        }
        append mvg "stroke $colour\nstroke-width 1.5\nfill none\n"
        if {$mode eq "bar"} {
            set base [{*}$y_of [expr {max($y_low, min($y_high, 0.0))}]]
            foreach point $coordinates {
                lassign [split $point ,] x y
                append mvg [format "line %s,%.1f %s,%s\n" $x $base $x $y]
            }
        } elseif {[llength $coordinates] > 1} {
            append mvg "polyline [join $coordinates { }]\n"
        }
    }

    # frame and labels
    append mvg "stroke black\nstroke-width 1\nfill none\n"
    append mvg [format "rectangle %d,%d %d,%d\n" $left $plot_top [expr {$left + $plot_width}] $plot_bottom]
    append mvg "stroke none\nfill black\nfont $font\nfont-size 11\n"
    foreach tick [ticks $x_low $x_high] {
        set text [label $tick]
        append mvg [format "text %.1f,%d '%s'\n" [expr {[{*}$x_of $tick] - 3.2 * [string length $text]}] \
            [expr {$plot_bottom + 15}] $text]
    }
    foreach tick [ticks $y_low $y_high] {
        set text [label $tick]
        append mvg [format "text %.1f,%.1f '%s'\n" [expr {$left - 8 - 6.4 * [string length $text]}] \
            [expr {[{*}$y_of $tick] + 4}] $text]
    }
    append mvg "font-size 12\n"
    append mvg [format "text %.1f,%d '%s'\n" [expr {$left + $plot_width / 2.0 - 3.3 * [string length $xlabel]}] \
        [expr {$y0 + $height - 8}] $xlabel]
    append mvg [format "push graphic-context\ntranslate 16,%.1f\nrotate -90\ntext %.1f,0 '%s'\npop graphic-context\n" \
        [expr {$plot_top + $plot_height / 2.0}] [expr {-3.3 * [string length $ylabel]}] $ylabel]
    append mvg "font-size 14\n"
    append mvg [format "text %d,%d '%s'\n" $left [expr {$y0 + 20}] $title]
    return $mvg
}

# Panels stacked into one PNG
proc plot::write {png panels} {
    variable width
    variable height
    set total [expr {$height * [llength $panels]}]
    set mvg "viewbox 0 0 $width $total\nfill white\nrectangle 0,0 $width,$total\n"
    set index 0
    foreach panel $panels {
        append mvg [panel [expr {$index * $height}] {*}$panel]
        incr index
    }
    set path [file rootname $png].mvg
    set handle [open $path w]
    puts -nonewline $handle $mvg
    close $handle
    exec convert mvg:$path $png
    file delete $path
}

proc plot::range {values {margin 0.05}} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        set high [expr {$low + 1.0}]
    }
    set pad [expr {($high - $low) * $margin}]
    return [list [expr {$low - $pad}] [expr {$high + $pad}]]
}

# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
proc plot::staircase {run png} {
    set codes [staircase::read_codes [file join $run codes.txt]]
    set levels [staircase::levels]
    lassign [staircase::fit $levels $codes] slope intercept
    set transfer {}
    set ideal {}
    set error {}
    foreach level $levels code $codes {
        lappend transfer $level $code
        lappend ideal $level [expr {$level + 127.5}]
        lappend error $level [expr {($code - ($slope * $level + $intercept)) / $slope}]
    }
    write $png [list \
        [list "Staircase at 10 MS/s, tt (transistors, extracted front cells)" "Input (LSB)" "Code" \
            {-130 130} {-5 260} [list [list "#999999" $ideal line] [list "#1f4e9c" $transfer line]]] \
        [list "Error after gain and offset removal" "Input (LSB)" "Error (LSB)" \
            {-130 130} {-1 1} [list [list "#c0392b" $error line]]]]
}

proc plot::linearity {path png} {
    set result [sinehist::histogram [sinehist::read_codes $path 8] 8]
    set dnl {}
    set inl {}
    for {set code 1} {$code < 255} {incr code} {
        lappend dnl $code [lindex [dict get $result dnl] $code]
        lappend inl $code [lindex [dict get $result inl] $code]
    }
    write $png [list \
        [list "DNL by sine histogram, 10 MS/s, tt, mismatch sample 1 (model)" "Code" "DNL (LSB)" \
            {0 256} {-0.6 0.6} [list [list "#1f4e9c" $dnl bar]]] \
        [list "INL by sine histogram (model)" "Code" "INL (LSB)" \
            {0 256} {-0.6 0.6} [list [list "#c0392b" $inl line]]]]
}

proc plot::spectrum {path png} {
    set codes [sinehist::read_codes $path 8]
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    # the record is coherent, so no window is needed
    set data [lmap code $codes {list [expr {$code - $mean}] 0.0}]
    set spectrum [math::fourier::dft $data]
    set powers {}
    for {set bin 1} {$bin < $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set peak [tcl::mathfunc::max {*}$powers]
    set points {}
    set bin 1
    foreach power $powers {
        lappend points [expr {10.0 * $bin / $count}] [expr {10 * log10(max($power, 1e-30) / $peak)}]
        incr bin
    }
    write $png [list \
        [list "Output spectrum, 10 MS/s, 0.5 dB below full scale, tt, mismatch sample 1 (model)" "Frequency (MHz)" "Power (dBc)" \
            {0 5} {-120 5} [list [list "#1f4e9c" $points line]]]]
}

# wrdata rows of the hold-loop bench: frequency, gain (dB), frequency, phase
proc plot::loop_curves {path} {
    if {![file readable $path]} {
        error "plots: no loop file $path"
    }
    set handle [open $path r]
    set gain {}
    set phase {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} {
            close $handle
            error "plots: unreadable loop row '$line' in $path"
        }
        lassign $fields frequency db - degrees
        lappend gain [expr {log10($frequency)}] $db
        lappend phase [expr {log10($frequency)}] $degrees
    }
    close $handle
    return [list $gain $phase]
}

proc plot::loop {folder png} {
    lassign [loop_curves [file join $folder hold_loop_10msps.txt]] gain_fast phase_fast
    lassign [loop_curves [file join $folder hold_loop_1msps.txt]] gain_slow phase_slow
    write $png [list \
        [list "Stage-1 hold-loop gain, tt, 10 MS/s (blue) and 1 MS/s (red) bias (extracted)" "log10 frequency (Hz)" "Gain (dB)" \
            {1 10} {-40 80} [list [list "#1f4e9c" $gain_fast line] [list "#c0392b" $gain_slow line]]] \
        [list "Hold-loop phase (extracted)" "log10 frequency (Hz)" "Phase (deg)" \
            {1 10} [range [concat [lmap {x y} $phase_fast {set y}] [lmap {x y} $phase_slow {set y}]]] \
            [list [list "#1f4e9c" $phase_fast line] [list "#c0392b" $phase_slow line]]]]
}

proc plot::trim {log png} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set points {}
    set code 0
    foreach line [split $text \n] {
        if {[regexp {^point search (\S+)} $line - imon]} {
            lappend points $code [expr {-1e6 * $imon}]
            incr code
        }
    }
    if {$code != 16} {
        error "plots: $log holds $code search points, not 16"
    }
    set target {}
    foreach code {0 15} {
        lappend target $code 10.0
    }
    set values [lmap {x y} $points {set y}]
    write $png [list \
        [list "imon against trim code, tt, 1.8 V, 27 C, mismatch sample 1 (transistors)" "Trim code" "imon (uA)" \
            {0 15} [range [concat $values 10.0]] [list [list "#999999" $target line] [list "#1f4e9c" $points line]]]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
#   tclsh scripts/plots.tcl SPEC_FOLDER DOC_FOLDER
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plots.tcl SPEC_FOLDER DOC_FOLDER"
        exit 2
    }
    lassign $argv spec doc
    if {[catch {
        plot::staircase [file join $spec staircase_10msps tt] [file join $doc staircase.png]
        plot::linearity [file join $spec model tt_sample_1 model_histogram.txt] [file join $doc model_dnl_inl.png]
        plot::spectrum [file join $spec model tt_sample_1 model_sine.txt] [file join $doc model_spectrum.png]
        plot::trim [file join $spec bias_trim tt_temp_27_vdd_1.7_sample_1 bias_trim.log] [file join $doc trim_imon.png]
        plot::loop [file join $spec mdac1_loop tt] [file join $doc hold_loop.png]
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
