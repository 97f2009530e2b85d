#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# stress.tcl  device voltages and rail excursion, overrange input
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts stress.tcl]
set bench::name stress

set run     [bench::environment]
set header  [dict get $run header]
set netlist [dict get $run netlist]
set workdir [dict get $run folder]
set vdd     [dict get $run vdd]

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
# The whole converter core at 10 MS/s, so that every clock line carries its
# real load. The core's own file includes the leaf cells, which come from
# the netlist here, so only its subcircuit is taken.
set parents [bench::parents $root $workdir]

# Input levels, one conversion each and alternating in sign, so that every
# residue swings across its whole range: four full-scale warm-up periods,
# then full scale, 2% over full scale and 0.60 V against 1.20 V (20% over),
# each of both signs. An overrange doubles from stage to stage while every
# stage decides D = +1 or -1, so the rear stages see the largest swings.
# Each level starts in the middle of the previous hold phase.
set levels {0.25 -0.25 0.25 -0.25
            0.25 -0.25 0.255 -0.255 0.30 -0.30
            0.30 -0.255 0.25 -0.30 0.255 -0.25}
set warm   4
proc input_wave {levels sign} {
    set points [list 0 [expr {0.9 + $sign * [lindex $levels 0]}]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        lappend points [expr {85 + 100 * ($k - 1)}]n [format %.4f [expr {0.9 + $sign * [lindex $levels $k-1]}]]
        lappend points [expr {86 + 100 * ($k - 1)}]n [format %.4f [expr {0.9 + $sign * [lindex $levels $k]}]]
    }
    return "pwl([join $points { }])"
}
set circuit "* stress circuit
.include \"$header\"
.include \"$netlist\"
.include \"$parents\"

[bench::core_sources $vdd]
vinp inp_src 0 [input_wave $levels 1]
vinn inn_src 0 [input_wave $levels -1]
rinp inp_src vinp 50
rinn inn_src vinn 50

[bench::core_instance]"

# every residue cell
set scopes [stress::residue_scopes]

# every node of the six stages, the flash and the clock generator for the
# rail excursion
set rail_scopes {xcore.xs1. xcore.xs2. xcore.xs3. xcore.xs4. xcore.xs5. xcore.xs6. xcore.xflash. xcore.xclock.}

# The conversions after the warm-up are judged, until the last level has
# passed stage 6. The operating point is no state that the running
# converter reaches, so the common-mode control nodes and the residues
# start near their settled values, as in the staircases, and the loops
# settle within the warm-up. The power-up from a supply ramp is judged by
# the 10 MS/s staircase.
set window_start [expr {$warm * 100}]n
set stop_time    [expr {([llength $levels] + 4) * 100 + 10}]n

# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------
# ngspice flattens the hierarchy, so its expanded listing names every
# transistor with the nets on its terminals, drawn or schematic alike.
set listing [bench::ngspice $workdir stress_list "$circuit
.control
listing expand
quit 0
.endc
.end"]

if {[catch {stress::devices $listing $scopes} devices]} {
    bench::fail $devices
}
if {[catch {stress::nets $listing $rail_scopes} nets]} {
    bench::fail $nets
}
puts "stress: [llength $devices] devices in [join $scopes {, }]"
puts "rail: [llength $nets] nets in [join $rail_scopes {, }]"

# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------
# With KLU's default pivot threshold the operating point at ss_cold fails
# every stepping method, as in the converter decks.
set saved [lsort -unique [concat [stress::nodes $devices] [lmap net $nets {string cat v( $net )}] v(vdd)]]
set text [bench::ngspice $workdir stress "$circuit
.save [join $saved { }]
.option klu pivrel=0.1
.tran 0.2n $stop_time
.control
run
[stress::measures $devices $window_start]
[stress::rail_measures $nets $window_start]
.endc
.end"]

if {[catch {stress::worst $text [llength $devices]} result]} {
    bench::fail $result
}
lassign $result volts device pair
if {[catch {stress::worst_rail $text [llength $nets]} result]} {
    bench::fail $result
}
lassign $result rail net side
puts "worst device $device, [format %.3f $volts] V across $pair"
puts "worst net $net, [format %.3f $rail] V $side the rails"
puts [format "stress_v = %.4f" $volts]
puts [format "rail_v = %.4f" $rail]
exit 0
