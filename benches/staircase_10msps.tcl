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
set deck [string map [list \
    {.include converter.inc} $converter \
    {.include staircase.control} [read_file [file join $root benches staircase.control]]] \
    [read_file [file join $root benches staircase_10msps.sp]]]
set deck [string map [list {$ROOT} $root] $deck]
if {[string match {*.include converter.inc*} $deck] || [string match {*lumpa_core.spice*} $deck]} {
    bench::fail "the staircase deck kept an include that this bench replaces"
}
bench::ngspice $workdir staircase $deck

if {[catch {exec [info nameofexecutable] [file join $root scripts staircase_post.tcl] 2>@1} post]} {
    bench::fail "the staircase post failed: $post"
}
puts $post

# ---------------------------------------------------------------------------
# Model on the same levels
# ---------------------------------------------------------------------------
# Block runs at the same corner give the parameters. Noise is off, because
# the transistor run has none.
if {[catch {
    set parameters [model_blocks::measure $root $header $netlist $workdir $vdd 0]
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
