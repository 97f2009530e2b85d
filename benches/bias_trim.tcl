#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bias_trim.tcl  bias trim search, trimmed error and drift
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts trim.tcl]
set bench::name bias_trim

set run     [bench::environment]
set header  [dict get $run header]
set netlist [dict get $run netlist]
set workdir [dict get $run folder]
set vdd     [dict get $run vdd]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
set trim_vdd    1.8
set trim_temp   27
set target      10e-6

# ---------------------------------------------------------------------------
# Control steps
# ---------------------------------------------------------------------------
# Every operating point echoes a tagged line with imon, ib1 and the core's
# diode gate, so that a zero-current solution can be told from a started one.
proc set_supply {volts} {
    return [join [list \
        "alter vdd dc = $volts" \
        "alter vspeed dc = $volts" \
        "let supply = $volts" ""] "\n"]
}

proc set_code_from {vector} {
    set text ""
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        append text "let bitv = supply*(floor($vector/$weight) - 2*floor($vector/[expr {2*$weight}]))\n"
        append text "alter vtrim$bit dc = \$&bitv\n"
    }
    return $text
}

proc operating_point {tag temp} {
    return [join [list \
        "option temp = $temp" \
        "op" \
        "echo point $tag \$&i(vimon) \$&i(vload1) \$&v(xbias.vn)" ""] "\n"]
}

set control ""
append control "setplot const\n"
append control "let code = 0\nlet best = -1\nlet bestdiff = 1\nlet diff = 0\nlet bitv = 0\nlet supply = 0\n"

# search at the trim supply and temperature
append control "\n* code search\n"
append control [set_supply $trim_vdd]
append control "while code < 16\n"
append control [set_code_from code]
append control [operating_point "search" $trim_temp]
append control "let diff = abs(-i(vimon) - $target)\n"
append control "if diff < bestdiff\nlet bestdiff = diff\nlet best = code\nend\n"
append control "echo code \$&code\n"
append control "let code = code + 1\nend\n"
append control "echo chosen \$&best\n"

# trimmed part at the row's supply
append control "\n* chosen code at the row supply\n"
append control [set_supply $vdd]
append control [set_code_from best]
append control [operating_point "trimmed" $trim_temp]
append control [operating_point "hot" 85]
append control [operating_point "cold" -20]

# untrimmed part, code 8
append control "\n* code 8 at the row supply\n"
append control "let code = 8\n"
append control [set_code_from code]
append control [operating_point "untrimmed" $trim_temp]

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------
set text [bench::ngspice $workdir bias_trim "bias trim search
.include \"$header\"
.include \"$netlist\"

* supply, speed and trim, all set from the control steps
vdd    vdd   0 $trim_vdd
vspeed speed 0 $trim_vdd
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

xbias vdd 0 speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi lumpa_bias

* imon held at mid supply
vimon imon 0 0.9

* OTA reference diodes
vload1 ib1 diode1 0
xload1 diode1 diode1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
$control
.endc
.end"]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
if {[catch {trim::evaluate $text $target} result]} {
    bench::fail $result
}
puts "trim code [dict get $result code], imon [format %.4g [dict get $result imon]] A at $trim_vdd V"
foreach name {trimmed_error_pct untrimmed_error_pct drift_pct mirror_error_pct residual_pct} {
    puts [format "%s = %.3f" $name [dict get $result $name]]
}
exit 0
