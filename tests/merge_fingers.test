# ---------------------------------------------------------------------------
# merge_fingers.test  tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text "\n"] {fet_01v8}]
}

# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------
# X0 and X1 are one device drawn in both orientations: X1's source area
# (0.3) joins X0's drain area, and its drain area (0.9) X0's source area.
# X2 differs in width, X3 in gate, X5 in body from X4 (which holds m=2 on
# a continuation line); none of them merges.
test merge-1 {fingers in either orientation merge, others stay} -body {
    device_lines [merge_fingers::merge [read_case fingers.spice]]
} -result {{X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.3 as=0.75 pd=2 ps=5 m=2 mult=2} {X2 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.3 as=0.3 pd=2 ps=2} {X3 a b b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.3 as=0.3 pd=2 ps=2} {X4 a g b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.4 as=0.4 pd=2.33333 ps=2.33333 m=3 mult=3}}

test merge-2 {an existing m counts as that many fingers} -body {
    # X4 (m=2, 0.5 each side) and X5 (0.2) give 1.2 in all over 3 fingers
    lindex [device_lines [merge_fingers::merge [read_case fingers.spice]]] end
} -match glob -result {* ad=0.4 as=0.4 * m=3 mult=3}

test merge-3 {capacitors and MIM units pass unchanged, in order} -body {
    set lines [split [merge_fingers::merge [read_case fingers.spice]] "\n"]
    lsearch -all -inline -regexp $lines {^(C|X6|X7)}
} -result {{C0 a vss 1.5f} {X6 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5} {X7 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5}}

test merge-4 {total diffusion area of each net is kept} -body {
    set total 0.0
    foreach line [device_lines [merge_fingers::merge [read_case fingers.spice]]] {
        regexp {ad=(\S+) as=(\S+)} $line -> ad as
        set m 1
        regexp {m=(\S+)} $line -> m
        set total [expr {$total + $m * ($ad + $as)}]
    }
    format %.4f $total
} -result [format %.4f [expr {0.9 + 1.2 + 0.6 + 0.6 + 2.0 + 0.4}]]

test mult-1 {a single finger gets neither m nor mult} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1}

test mult-2 {a mult equal to m merges as m fingers} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2\nX1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=3 mult=3}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
test bad-6 {a mult that differs from m fails} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=1"
} -returnCodes error -match glob -result {merge_fingers: mult differs from m in:*}

# ---------------------------------------------------------------------------
test bad-1 {a device without a width fails} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15"
} -returnCodes error -match glob -result {merge_fingers: no w in:*}

test bad-2 {a garbled parameter fails} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad"
} -returnCodes error -match glob -result {merge_fingers: unreadable parameter 'ad'*}

test bad-3 {a width that is no number fails} -body {
    merge_fingers::merge "X0 a g b vss sky130_fd_pr__nfet_01v8 w=x l=0.15"
} -returnCodes error -match glob -result {merge_fingers: parameter w is not a number*}

test bad-4 {a missing input file fails} -body {
    merge_fingers::main [list [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {couldn't open*}

test bad-5 {a file with no subcircuit fails} -body {
    set in [makeFile "* nothing\n" empty.spice]
    merge_fingers::main [list $in [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {merge_fingers: no .subckt*}

cleanupTests
