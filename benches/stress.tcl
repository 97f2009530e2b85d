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

# The supply, the pins and the references rise from 0 V over 1 us with no
# initial condition, as on a chip, so every CMFB control node starts near
# ground and every OTA output at a rail, and the phases start 10 ns after
# the ramp. Eight warm-up conversions of full scale of alternating sign
# follow: every code of the 10 MS/s staircase was right from its sixth
# conversion after power-up at every corner. Then one conversion each of
# full scale, 2% over full scale and 0.60 V against 1.20 V (20% over), each
# of both signs and alternating, so that every residue swings across its
# whole range. An overrange doubles from stage to stage while every stage
# decides D = +1 or -1, so the rear stages see the largest swings. Each
# level starts in the middle of the previous hold phase.
set ramp   1e-6
set levels {0.25 -0.25 0.25 -0.25 0.25 -0.25 0.25 -0.25
            0.25 -0.25 0.255 -0.255 0.30 -0.30
            0.30 -0.255 0.25 -0.30 0.255 -0.25}
set warm   8
proc input_wave {levels sign ramp} {
    set offset [expr {$ramp * 1e9}]
    set first [format %.4f [expr {0.9 + $sign * [lindex $levels 0]}]]
    set points [list 0 0 [format %.4gn $offset] $first]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set t [expr {$offset + 85 + 100 * ($k - 1)}]
        lappend points [format %.4gn $t] [format %.4f [expr {0.9 + $sign * [lindex $levels $k-1]}]]
        lappend points [format %.4gn [expr {$t + 1}]] [format %.4f [expr {0.9 + $sign * [lindex $levels $k]}]]
    }
    return "pwl([join $points { }])"
}
set circuit "* stress circuit
.include \"$header\"
.include \"$netlist\"
.include \"$parents\"

[bench::core_sources $vdd $ramp]
vinp inp_src 0 [input_wave $levels 1 $ramp]
vinn inn_src 0 [input_wave $levels -1 $ramp]
rinp inp_src vinp 50
rinn inn_src vinn 50

[bench::core_instance]"

# every residue cell
set scopes [stress::residue_scopes]

# every node of the six stages, the flash and the clock generator for the
# rail excursion
set rail_scopes {xcore.xs1. xcore.xs2. xcore.xs3. xcore.xs4. xcore.xs5. xcore.xs6. xcore.xflash. xcore.xclock.}

# The power-up is judged from t = 0 to the end of the warm-up
# (powerup_stress_v), the overrange levels from there until the last level
# has passed stage 6 (stress_v), and the rails over the whole run.
set window_start [format %.4gn [expr {($ramp + $warm * 100e-9) * 1e9}]]
set stop_time    [format %.4gn [expr {($ramp + ([llength $levels] + 4) * 100e-9 + 10e-9) * 1e9}]]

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
# every stepping method, as in the converter decks. The trapezoidal rule
# rings at the fastest clock edges: at ff_hot it put one time point of an
# early phase line 0.114 V below ground, with the current into the front
# cell changing sign at every point, where Gear integration gives 12 mV.
# xmu = 0.4 damps that ringing (design note 3.29). The 0.2 ns step stays,
# because with 1 ns the worst device read 25 mV more.
set saved [lsort -unique [concat [stress::nodes $devices] [lmap net $nets {string cat v( $net )}] v(vdd)]]
set text [bench::ngspice $workdir stress "$circuit
.save [join $saved { }]
.option klu pivrel=0.1 xmu=0.4
.tran 0.2n $stop_time
.control
run
[stress::measures $devices 0 $window_start powerup]
[stress::measures $devices $window_start]
[stress::rail_measures $nets 0]
.endc
.end"]

if {[catch {stress::worst $text [llength $devices] powerup} result]} {
    bench::fail $result
}
lassign $result powerup_volts powerup_device powerup_pair
if {[catch {stress::worst $text [llength $devices]} result]} {
    bench::fail $result
}
lassign $result volts device pair
if {[catch {stress::worst_rail $text [llength $nets]} result]} {
    bench::fail $result
}
lassign $result rail net side
puts "power-up: worst device $powerup_device, [format %.3f $powerup_volts] V across $powerup_pair"
puts "overrange: worst device $device, [format %.3f $volts] V across $pair"
puts "worst net $net, [format %.3f $rail] V $side the rails"
puts [format "powerup_stress_v = %.4f" $powerup_volts]
puts [format "stress_v = %.4f" $volts]
puts [format "rail_v = %.4f" $rail]
exit 0
