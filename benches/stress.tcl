#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# stress.tcl  largest terminal voltage of every MDAC device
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
# real load. The input swaps between the two full-scale ends every
# conversion, so each residue swings across the whole range every period,
# and the run starts from the operating point, where every bootstrap
# capacitor is empty. The core's own file includes the leaf cells, which
# come from the netlist here, so only its subcircuit is taken.
set parents [file join $workdir stress_parents.spice]
set out [open $parents w]
foreach name {lumpa_stage_front lumpa_stage_rear lumpa_flash lumpa_core} {
    set handle [open [file join $root cells $name.spice] r]
    foreach line [split [read $handle] "\n"] {
        if {![string match -nocase .include* [string trim $line]]} {
            puts $out $line
        }
    }
    close $handle
}
close $out

set circuit "* stress circuit
.include \"$header\"
.include \"$netlist\"
.include \"$parents\"

vdd    vdd   0 $vdd
vspeed speed 0 $vdd
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 $vdd
vimon  imon  0 0.9

vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25

vphi1 phi1_src 0 pulse(0 $vdd 10n 1n 1n 45n 100n)
vphi2 phi2_src 0 pulse(0 $vdd 60n 1n 1n 45n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50

vinp inp_src 0 pulse(1.15 0.65 85n 1n 1n 99n 200n)
vinn inn_src 0 pulse(0.65 1.15 85n 1n 1n 99n 200n)
rinp inp_src vinp 50
rinn inn_src vinn 50

xcore vdd 0 vinp vinn vrefp vrefn phi1 phi2 speed trim0 trim1 trim2 trim3 imon
+ q1hi q1lo q2hi q2lo q3hi q3lo q4hi q4lo q5hi q5lo q6hi q6lo f0 f1 f2 lumpa_core

.ic v(xcore.xs1.xres.xota_vctrl)=0.75 v(xcore.xs2.xres.xota_vctrl)=0.75
.ic v(xcore.xs3.xota.vctrl)=0.75 v(xcore.xs4.xota.vctrl)=0.75
.ic v(xcore.xs5.xota.vctrl)=0.75 v(xcore.xs6.xota.vctrl)=0.75
.ic v(xcore.r1p)=0.9 v(xcore.r1n)=0.9 v(xcore.r2p)=0.9 v(xcore.r2n)=0.9
.ic v(xcore.r3p)=0.9 v(xcore.r3n)=0.9 v(xcore.r4p)=0.9 v(xcore.r4n)=0.9
.ic v(xcore.r5p)=0.9 v(xcore.r5n)=0.9 v(xcore.r6p)=0.9 v(xcore.r6n)=0.9
"

# stage 1 holds the front residue cell, stage 3 the rear MDAC
set scopes {xcore.xs1.xres. xcore.xs3.xmdac.}

# Six conversions are judged after four of warm-up. The operating point is
# no state that the running converter reaches, so the common-mode control
# nodes and the residues start near their settled values, as in the
# staircases, and the loops settle within the warm-up.
set window_start 400n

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
puts "stress: [llength $devices] devices in [join $scopes {, }]"

# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------
# With KLU's default pivot threshold the operating point at ss_cold fails
# every stepping method, as in the converter decks.
set text [bench::ngspice $workdir stress "$circuit
.save [join [stress::nodes $devices] { }]
.option klu pivrel=0.1
.tran 0.2n 1010n
.control
run
[stress::measures $devices $window_start]
.endc
.end"]

if {[catch {stress::worst $text [llength $devices]} result]} {
    bench::fail $result
}
lassign $result volts device pair
puts "worst device $device, [format %.3f $volts] V across $pair"
puts [format "stress_v = %.4f" $volts]
exit 0
