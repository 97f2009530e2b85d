# ---------------------------------------------------------------------------
# stress.test  tests of the device stress measurement
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------
test devices-1 {transistors under each scope, with drain, gate and source} -body {
    stress::devices [read_case stress_listing.txt] {x1.xres. x3.xmdac.}
} -result {{m.x1.xres.xmdac.xflpp.msky130_fd_pr__nfet_01v8 r1p x1.xres.xmdac.gbp x1.xres.xmdac.bfp} {m.x1.xres.xota.xinp.msky130_fd_pr__pfet_01v8 x1.xres.xota.foldn x1.xres.topn x1.xres.xota.tail} {m.x3.xmdac.xfpdis.msky130_fd_pr__nfet_01v8 x3.xmdac.cbbp p2lb 0}}

test devices-2 {a scope with no transistor fails} -body {
    stress::devices [read_case stress_listing.txt] {x1.xres. x4.xmdac.}
} -returnCodes error -result {no transistor found under x4.xmdac.}

test devices-3 {an empty listing fails} -body {
    stress::devices "" {x1.xres.}
} -returnCodes error -result {no transistor found under x1.xres.}

# ---------------------------------------------------------------------------
# Deck lines
# ---------------------------------------------------------------------------
test measures-1 {ground enters as 0 and each pair is masked} -body {
    stress::measures {{m.a d g 0}} 1u
} -result {let window = time ge 1u
let gs = vecmax(window * abs(v(g) - 0))
let gd = vecmax(window * abs(v(g) - v(d)))
let ds = vecmax(window * abs(v(d) - 0))
echo "device m.a $&gs $&gd $&ds"}

test measures-2 {a window with a stop, under its own kind} -body {
    stress::measures {{m.a d g s}} 0 1.81u powerup
} -result {let window = (time ge 0) * (time lt 1.81u)
let gs = vecmax(window * abs(v(g) - v(s)))
let gd = vecmax(window * abs(v(g) - v(d)))
let ds = vecmax(window * abs(v(d) - v(s)))
echo "powerup m.a $&gs $&gd $&ds"}

test nodes-1 {each node is saved once and ground not at all} -body {
    stress::nodes {{m.a d g 0} {m.b g d s}}
} -result {v(d) v(g) v(s)}

# ---------------------------------------------------------------------------
# Worst device
# ---------------------------------------------------------------------------
test worst-1 {worst pair found late in the log} -body {
    stress::worst "device m.a 1.2 1.1 0.9\ndevice m.b 1.0 1.5 2.1\n" 2
} -result {2.1 m.b drain-source}

test worst-2 {worst pair found early in the log} -body {
    stress::worst "device m.b 2.1 1.5 1.0\ndevice m.a 1.2 1.1 0.9\n" 2
} -result {2.1 m.b gate-source}

test worst-3 {gate-drain stress is named} -body {
    stress::worst "device m.a 0.2 1.96 0.3\n" 1
} -result {1.96 m.a gate-drain}

test worst-4 {a device that did not report fails} -body {
    stress::worst "device m.a 1.2 1.1 0.9\n" 2
} -returnCodes error -result {1 of 2 devices reported}

test worst-5 {a garbled value fails} -body {
    stress::worst [read_case stress_garbled.txt] 2
} -returnCodes error -match glob -result {unreadable value in: device m.b*}

test worst-6 {a line cut short fails} -body {
    stress::worst "device m.a 1.2 1.1\n" 1
} -returnCodes error -match glob -result {unreadable device line*}

test worst-8 {each kind is read on its own lines, larger value first} -body {
    set log "powerup m.a 2.1 0.5 0.4\ndevice m.a 1.2 1.1 0.9\npowerup m.b 1.0 1.3 0.2\ndevice m.b 0.3 1.7 0.1\n"
    list [stress::worst $log 2 powerup] [stress::worst $log 2]
} -result {{2.1 m.a gate-source} {1.7 m.b gate-drain}}

test worst-9 {each kind is read on its own lines, larger value last} -body {
    set log "device m.a 1.9 1.1 0.9\npowerup m.a 0.5 0.5 0.4\ndevice m.b 0.3 0.7 0.1\npowerup m.b 1.0 0.3 2.2\n"
    list [stress::worst $log 2 powerup] [stress::worst $log 2]
} -result {{2.2 m.b drain-source} {1.9 m.a gate-source}}

test worst-10 {a kind with no lines fails} -body {
    stress::worst "device m.a 1.2 1.1 0.9\n" 1 powerup
} -returnCodes error -result {0 of 1 powerups reported}

test worst-7 {a log without devices fails} -body {
    stress::worst "" 3
} -returnCodes error -result {0 of 3 devices reported}

# ---------------------------------------------------------------------------
# Rail excursion
# ---------------------------------------------------------------------------
test nets-1 {terminal nets once each, without ground and bootstrapped nets} -body {
    stress::nets [read_case stress_listing.txt] {x1.xres.}
} -result {r1p x1.xres.xmdac.bfp x1.xres.xota.foldn x1.xres.topn x1.xres.xota.tail}

test nets-2 {the supply and the extracted bootstrap names are left out} -body {
    stress::nets "m.x1.xa d1 x1.xmdac_gbn vdd vdd pmos\nm.x1.xb x1.xmdac_cbtp g2 s2 vdd pmos\nm.x2.xc d3 g3 s3 0 nmos" {x1.}
} -result {d1 g2 s2}

test nets-3 {scopes without transistors fail} -body {
    stress::nets [read_case stress_listing.txt] {x9.}
} -returnCodes error -result {no net found under x9.}

test rail-measures-1 {each net is held to the supply node and ground} -body {
    stress::rail_measures {n1} 0
} -result {let window = time ge 0
let above = vecmax(window * (v(n1) - v(vdd)))
let below = vecmax(window * (0 - v(n1)))
echo "net n1 $&above $&below"}

test rail-1 {the worst excursion below ground, found late} -body {
    stress::worst_rail "net a 0.1 0.0\nnet b 0.05 0.74\n" 2
} -result {0.74 b below}

test rail-2 {the worst excursion above the supply, found early} -body {
    stress::worst_rail "net b 0.87 0.2\nnet a 0.0 0.3\n" 2
} -result {0.87 b above}

test rail-3 {a net that did not report fails} -body {
    stress::worst_rail "net a 0.1 0.0\n" 2
} -returnCodes error -result {1 of 2 nets reported}

test rail-4 {a garbled value fails} -body {
    stress::worst_rail "net a 0.1 O.2\n" 1
} -returnCodes error -match glob -result {unreadable value in: net a*}

test rail-5 {a line cut short fails} -body {
    stress::worst_rail "net a 0.1\n" 1
} -returnCodes error -match glob -result {unreadable net line*}

cleanupTests
