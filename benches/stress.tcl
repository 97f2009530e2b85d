#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# stress.tcl  largest terminal voltage of every MDAC device
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts stress.tcl]

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set workdir [file normalize $env(SIGNOFF_DIR)]
set vdd     $env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} {
    fail "SIGNOFF_VDD is not a number: $vdd"
}

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
# Stage 1 and stage 2 (front) and stage 3 (rear) at 10 MS/s. The input swaps
# between the two full-scale ends every conversion, so each residue swings
# across the whole range every period, and the run starts from the operating
# point, where every bootstrap capacitor is empty.
set circuit "* stress circuit
.include \"$header\"
.include \"$netlist\"
.include \"[file join $root cells lumpa_stage_front.spice]\"
.include \"[file join $root cells lumpa_stage_rear.spice]\"

vdd    vdd   0 $vdd
vspeed speed 0 $vdd
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 $vdd
vimon  imon  0 0.9
xbias vdd 0 speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd vdd vdd imon vcmi lumpa_bias

vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25
xladder 0 vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder

vphi1 phi1_src 0 pulse(0 $vdd 10n 1n 1n 45n 100n)
vphi2 phi2_src 0 pulse(0 $vdd 60n 1n 1n 45n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
xclock vdd 0 phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

vinp inp_src 0 pulse(1.15 0.65 85n 1n 1n 99n 200n)
vinn inn_src 0 pulse(0.65 1.15 85n 1n 1n 99n 200n)
rinp inp_src vinp 50
rinn inn_src vinn 50

x1 vdd 0 vinp vinn r1p r1n vrefp vrefn tap4 vcmi tap5 tap3 ib1
+  p1e p1eb p1l p1lb p2e p2eb p2l p2lb q1hi q1lo lumpa_stage_front
x2 vdd 0 r1p r1n r2p r2n vrefp vrefn tap4 vcmi tap5 tap3 ib2
+  p2e p2eb p2l p2lb p1e p1eb p1l p1lb q2hi q2lo lumpa_stage_front
x3 vdd 0 r2p r2n r3p r3n vrefp vrefn tap4 vcmi tap5 tap3 ib3
+  p1e p1eb p1l p1lb p2e p2eb p2l p2lb q3hi q3lo lumpa_stage_rear

* stage 4 stand-in, a rear MDAC's Cs + Cf per side
cload4p r3p 0 250f
cload4n r3n 0 250f
"

# stage 1 holds the front residue cell, stage 3 the rear MDAC
set scopes {x1.xres. x3.xmdac.}

# Ten conversions are judged after ten of warm-up, when the common-mode
# loops have settled from the operating point, which is no state that the
# running converter reaches.
set window_start 1000n

# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------
# ngspice flattens the hierarchy, so its expanded listing names every
# transistor with the nets on its terminals, drawn or schematic alike.
cd $workdir
if {![file exists .spiceinit]} {
    set init [open .spiceinit w]
    puts $init "set num_threads=1\nset ngbehavior=hsa"
    close $init
}

set deck [file join $workdir stress_list.sp]
set out [open $deck w]
puts $out "$circuit
.control
listing expand
quit 0
.endc
.end"
close $out
if {[catch {exec ngspice -b $deck > stress_list.log 2> stress_list.err} message]} {
    fail "ngspice failed on the device listing: $message"
}
set handle [open stress_list.log r]
set listing [read $handle]
close $handle

if {[catch {stress::devices $listing $scopes} devices]} {
    fail $devices
}
puts "stress: [llength $devices] devices in [join $scopes {, }]"

# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------
set deck [file join $workdir stress.sp]
set out [open $deck w]
puts $out "$circuit
.save [join [stress::nodes $devices] { }]
.option klu
.tran 0.2n 2010n
.control
run
[stress::measures $devices $window_start]
.endc
.end"
close $out
if {[catch {exec ngspice -b $deck > stress.log 2> stress.err} message]} {
    fail "ngspice failed on the transient: $message"
}
set handle [open stress.log r]
set text [read $handle]
close $handle

if {[catch {stress::worst $text [llength $devices]} result]} {
    fail $result
}
lassign $result volts device pair
puts "worst device $device, [format %.3f $volts] V across $pair"
puts [format "stress_v = %.4f" $volts]
exit 0
