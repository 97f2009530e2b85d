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
set parents [bench::parents $root $workdir]

set circuit "* stress circuit
.include \"$header\"
.include \"$netlist\"
.include \"$parents\"

[bench::core_sources $vdd]
vinp inp_src 0 pulse(1.15 0.65 85n 1n 1n 99n 200n)
vinn inn_src 0 pulse(0.65 1.15 85n 1n 1n 99n 200n)
rinp inp_src vinp 50
rinn inn_src vinn 50

[bench::core_instance]"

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
