#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# staircase_10msps.tcl  10 MS/s staircase, transistors against the model
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts staircase.tcl]
set bench::name staircase_10msps

set run     [bench::environment]
set header  [dict get $run header]
set netlist [dict get $run netlist]
set workdir [dict get $run folder]
set vdd     [dict get $run vdd]

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Transistor staircase
# ---------------------------------------------------------------------------
# The deck and its two includes, with the cells from signoff's netlist and
# the parents from cells/
set parents [bench::parents $root $workdir]
set cells ".include \"$header\"\n.include \"$netlist\"\n.include \"$parents\""
set converter [string map [list {.include ../cells/lumpa_core.spice} $cells] \
    [read_file [file join $root benches converter.inc]]]
set source [read_file [file join $root benches staircase_10msps.sp]]
set deck [string map [list {$ROOT} $root] [string map [list {.include converter.inc} $converter] $source]]
if {[string match {*.include converter.inc*} $deck] || [string match {*lumpa_core.spice*} $deck]} {
    bench::fail "the staircase deck kept an include that this bench replaces"
}
foreach name {ramp warm_count period} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $source -> value]} {
        bench::fail "the staircase deck sets no $name"
    }
    set deck_param($name) [string map {u e-6 n e-9} $value]
}

# The devices' voltages through the power-up are judged by the stress
# bench, from the same supply ramp.
set control [read_file [file join $root benches staircase.control]]
set deck [string map [list {.include staircase.control} $control] $deck]

# The model's block runs at the same corner need nothing from the
# staircase, so they run beside it, one after another and each ngspice on
# one thread (about 45 s at tt). Noise is off, because the transistor run
# has none.
set staircase_job [bench::ngspice_start $workdir staircase $deck]
if {[catch {model_blocks::measure $header $netlist $workdir $vdd 0} parameters]} {
    bench::fail $parameters
}
bench::ngspice_wait $staircase_job

if {[catch {exec [info nameofexecutable] [file join $root scripts staircase_post.tcl] 2>@1} post]} {
    bench::fail "the staircase post failed: $post"
}
puts $post

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------
# The time of a conversion is the end of its sampling phase, when the
# stage-1 comparators latch.
if {[catch {
    set warm [staircase::read_rows [file join $workdir warm_codes.txt] $deck_param(warm_count)]
    set codes [staircase::read_codes [file join $workdir codes.txt]]
    set index [staircase::powerup_index $warm $codes]
} message]} {
    bench::fail $message
}
set start [expr {$deck_param(ramp) + 10e-9}]
set period $deck_param(period)
set powerup [expr {1e6 * ($start + $index * $period + $period / 2 - 4e-9)}]
puts "power-up: every code right from warm-up conversion $index of $deck_param(warm_count)"
puts [format "powerup_us = %.3f" $powerup]

# ---------------------------------------------------------------------------
# Model on the same levels
# ---------------------------------------------------------------------------
# The block runs above give the parameters.
if {[catch {
    dict set parameters seed 1
    set path [file join $workdir model_parameters.txt]
    model_fit::write_parameters $path $parameters

    set levels_path [file join $workdir model_levels.txt]
    model_blocks::write_levels $levels_path [lmap level [staircase::levels] {expr {$level / 256.0}}]
    set model_path [model_blocks::run_model $root $workdir $path [list +levels=$levels_path]]

    set transistors [staircase::read_codes [file join $workdir codes.txt]]
    set model [model_fit::read_codes $model_path [llength $transistors]]
    set worst [model_fit::code_diff $model $transistors]
} message]} {
    bench::fail $message
}
model_blocks::report $parameters
puts "model codes: $model"
puts "code_diff_lsb = $worst"
exit 0
