# ---------------------------------------------------------------------------
# lumpa_residue_front.tcl  front OTA and MDAC layout
# ---------------------------------------------------------------------------
# Every device and capacitor sits in one row, tops aligned at y = 0. Each
# terminal rises on metal 4 to its net's metal-3 track in the channel above
# the row. Device fingers are joined on metal 2 (source and drain) and
# metal 1 (gate). The capacitor array brings its top plates out on metal 5.

set top    lumpa_residue_front
set folder build/layout

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# name, type, drain, source, gate, body, w, l, in row order, and a
# capacitor's top and bottom plate and side. The schematic names stand. An
# OTA device whose name the MDAC also uses gets an o suffix. The input pair
# is split in halves for its ABBA pattern between the dummies Xdl and Xdr,
# in an n-well of its own on the tail, with a top-plate switch on either
# side. Each group shares one n-well (pmos, with its body net) or one
# substrate tie (nmos). Finger counts follow from w.
set row {
    group nmos
    Xdapn   nfet xmdac_bsap vrefp  ahi    vss    10    0.15
    Xdamn   nfet xmdac_bsap vrefn  alo    vss    10    0.15
    Xdbpn   nfet xmdac_bsbp vrefp  bhi    vss    10    0.15
    Xdbmn   nfet xmdac_bsbp vrefn  blo    vss    10    0.15
    Xsapn   nfet vinp       xmdac_bsap sl vss    32    0.15
    Xsbpn   nfet vinp       xmdac_bsbp sl vss    32    0.15
    Xsfpn   nfet vinp       xmdac_bfp  sl vss    32    0.15
    Xfpdis  nfet xmdac_cbbp vss    sl     vss    2     0.15
    Xfpngl  nfet xmdac_ngp  xmdac_cbbp hl vss    1     0.15
    Xfpngt  nfet xmdac_ngp  xmdac_cbbp xmdac_gbp vss 0.42 1
    Xfpngk  nfet vss        vss    xmdac_ngp vss  1     1
    Xfpoff  nfet xmdac_gbp  xmdac_cbbp xmdac_ngp vss 1 0.15
    Xfpref  nfet fbp        xmdac_cbbp xmdac_gbp vss 2 0.15
    Xfppre  nfet fbp        xmdac_cbbp hl vss    0.5   0.15
    Xflpp   nfet fbp        xmdac_bfp  xmdac_gbp vss 5 0.15
    Xrstn   nfet fbp        fbn    sl     vss    4     0.15
    Xrstlp  nfet vdd        fbp    vrefn  vss    24    0.15
    group pmos vdd
    Xdapp   pfet xmdac_bsap vrefp  ahib   vdd    40    0.15
    Xdamp   pfet xmdac_bsap vrefn  alob   vdd    10    0.15
    Xdbpp   pfet xmdac_bsbp vrefp  bhib   vdd    40    0.15
    Xdbmp   pfet xmdac_bsbp vrefn  blob   vdd    10    0.15
    Xsapp   pfet vinp       xmdac_bsap slb vdd   64    0.15
    Xsbpp   pfet vinp       xmdac_bsbp slb vdd   64    0.15
    Xsfpp   pfet vinp       xmdac_bfp  slb vdd   64    0.15
    Xfpngh  pfet xmdac_ngp  vdd    seb    vdd    0.84  0.15
    Xfpngc  pfet xmdac_ngp  xmdac_ngp se  vdd    0.55  0.15
    Xrstp   pfet fbp        fbn    slb    vdd    8     0.15
    group pmos fbp
    Xrsthp  pfet vss        fbp    vrefp  fbp    32    0.15
    group pmos xmdac_cbtp
    Xfpchg  pfet vdd        xmdac_cbtp xmdac_gbp xmdac_cbtp 2 0.15
    Xfpon   pfet xmdac_gbp  xmdac_cbtp xmdac_ngp xmdac_cbtp 6 0.15
    group cap
    Xbcp    cap  xmdac_cbtp xmdac_cbbp 8.51
    group array
    group nmos
    Xtopcp  nfet vcmi       topp   vcmi   vss    8     0.15
    Xtopp   nfet topp       vcmi   se     vss    4     0.15
    group pmos xota_tail
    Xdl     pfet xota_tail  xota_tail xota_tail xota_tail 5 0.3
    Xinp_a  pfet xota_foldn xota_tail topn   xota_tail 32  0.3
    Xinn_a  pfet xota_foldp xota_tail topp   xota_tail 32  0.3
    Xinn_b  pfet xota_foldp xota_tail topp   xota_tail 32  0.3
    Xinp_b  pfet xota_foldn xota_tail topn   xota_tail 32  0.3
    Xdr     pfet xota_tail  xota_tail xota_tail xota_tail 5 0.3
    group nmos
    Xtopn   nfet topn       vcmi   se     vss    4     0.15
    Xtopcn  nfet vcmi       topn   vcmi   vss    8     0.15
    group pmos vdd
    Xtail   pfet xota_tail  vdd    ibias  vdd    204.8   1
    Xtopp_o pfet xota_srcp  vdd    ibias  vdd    64    1
    Xcaspp  pfet outp       xota_srcp xota_vbpc vdd 32 0.5
    Xref    pfet ibias      vdd    ibias  vdd    8     1
    Xbnp    pfet xota_vbn   vdd    ibias  vdd    8     1
    Xbcp_o  pfet xota_vbnc  vdd    ibias  vdd    8     1
    Xbpp    pfet xota_vbpc  vdd    xota_vbpc vdd 2     2
    Xcaspn  pfet outn       xota_srcn xota_vbpc vdd 32 0.5
    Xtopn_o pfet xota_srcn  vdd    ibias  vdd    64    1
    Xsopb   pfet outp       xota_crpo seb  vdd    4     0.15
    Xropb   pfet vcm        xota_crpo heb  vdd    4     0.15
    Xronb   pfet vcm        xota_crno heb  vdd    4     0.15
    Xsonb   pfet outn       xota_crno seb  vdd    4     0.15
    group nmos
    Xsop    nfet outp       xota_crpo se   vss    2     0.15
    Xscp    nfet xota_vctrl xota_crpc se   vss    1     0.15
    Xrop    nfet vcm        xota_crpo he   vss    2     0.15
    Xrcp    nfet xota_vbn   xota_crpc he   vss    1     0.15
    Xsinkp  nfet xota_foldp vss    xota_vctrl vss 64   1.5
    Xcasnp  nfet outp       xota_foldp xota_vbnc vss 25.6 0.5
    Xbnn    nfet xota_vbn   vss    xota_vbn vss  3.25  1.5
    Xbcn_o  nfet xota_vbnc  vss    xota_vbnc vss 0.5   2
    Xbpn    nfet xota_vbpc  vss    xota_vbn vss  2     1
    Xcasnn  nfet outn       xota_foldn xota_vbnc vss 25.6 0.5
    Xsinkn  nfet xota_foldn vss    xota_vctrl vss 64   1.5
    Xrcn    nfet xota_vbn   xota_crnc he   vss    1     0.15
    Xron    nfet vcm        xota_crno he   vss    2     0.15
    Xscn    nfet xota_vctrl xota_crnc se   vss    1     0.15
    Xson    nfet outn       xota_crno se   vss    2     0.15
    group cap
    Xccp    cap  outp       xota_vctrl 7.54
    Xcrp    cap  xota_crpo  xota_crpc  10.66
    Xccn    cap  outn       xota_vctrl 7.54
    Xcrn    cap  xota_crno  xota_crnc  10.66
    group cap
    Xbcn    cap  xmdac_cbtn xmdac_cbbn 8.51
    group pmos xmdac_cbtn
    Xfnon   pfet xmdac_gbn  xmdac_cbtn xmdac_ngn xmdac_cbtn 6 0.15
    Xfnchg  pfet vdd        xmdac_cbtn xmdac_gbn xmdac_cbtn 2 0.15
    group pmos fbn
    Xrsthn  pfet vss        fbn    vrefp  fbn    32    0.15
    group pmos vdd
    Xfnngh  pfet xmdac_ngn  vdd    seb    vdd    0.84  0.15
    Xfnngc  pfet xmdac_ngn  xmdac_ngn se  vdd    0.55  0.15
    Xsfnp   pfet vinn       xmdac_bfn  slb vdd   64    0.15
    Xsbnp   pfet vinn       xmdac_bsbn slb vdd   64    0.15
    Xsanp   pfet vinn       xmdac_bsan slb vdd   64    0.15
    Xdbmnp  pfet xmdac_bsbn vrefp  blob   vdd    40    0.15
    Xdbnp   pfet xmdac_bsbn vrefn  bhib   vdd    10    0.15
    Xdamnp  pfet xmdac_bsan vrefp  alob   vdd    40    0.15
    Xdanp   pfet xmdac_bsan vrefn  ahib   vdd    10    0.15
    group nmos
    Xrstln  nfet vdd        fbn    vrefn  vss    24    0.15
    Xflnn   nfet fbn        xmdac_bfn  xmdac_gbn vss 5 0.15
    Xfnpre  nfet fbn        xmdac_cbbn hl vss    0.5   0.15
    Xfnref  nfet fbn        xmdac_cbbn xmdac_gbn vss 2 0.15
    Xfnoff  nfet xmdac_gbn  xmdac_cbbn xmdac_ngn vss 1 0.15
    Xfnngk  nfet vss        vss    xmdac_ngn vss  1     1
    Xfnngt  nfet xmdac_ngn  xmdac_cbbn xmdac_gbn vss 0.42 1
    Xfnngl  nfet xmdac_ngn  xmdac_cbbn hl vss    1     0.15
    Xfndis  nfet xmdac_cbbn vss    sl     vss    2     0.15
    Xsfnn   nfet vinn       xmdac_bfn  sl vss    32    0.15
    Xsbnn   nfet vinn       xmdac_bsbn sl vss    32    0.15
    Xsann   nfet vinn       xmdac_bsan sl vss    32    0.15
    Xdbmnn  nfet xmdac_bsbn vrefp  blo    vss    10    0.15
    Xdbnn   nfet xmdac_bsbn vrefn  bhi    vss    10    0.15
    Xdamnn  nfet xmdac_bsan vrefp  alo    vss    10    0.15
    Xdann   nfet xmdac_bsan vrefn  ahi    vss    10    0.15
}

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
set finger_max  8.0
set riser_pitch 0.9
set track_pitch 0.9
set wire        0.4
set device_gap  0.6
set group_gap   1.6

# The first track keeps 1.34 um from every capm edge (capm.11).
set channel     2.0

# capacitor array: unit side, gaps between units, metal-5 strap width
set unit_side   7.756
set column_gap  2.8
set row_gap     1.5
set strap       1.6

# Channel tracks from the row upwards. The summing nodes and each side's
# bottom plates lie between vss shields, since a clock edge coupled into a
# bottom plate while the top plates open is sampled as an offset. The
# bootstrap nodes get short risers, since their load lowers the flip
# switches' gate drive. The CMFB control node and its capacitors'
# control-side plates are shielded too: a clock that couples into a plate
# pumps charge into the control node every period (11 fF from he put the
# front residues 60 mV high), and one that couples into the control node
# moves the output common mode in hold by the charge over 2 Cc. seb has
# shields on both sides: where se fell before seb rose, 36 fF between their
# tracks pulled seb 60 mV below ground, and the PMOS that it gates with
# its source on vdd then saw 1.96 V. The rest follow in row order. A shield is a vss track over the whole row,
# strapped to the vss track beyond both ends.
set first_tracks {
    vss topp shield topn shield
    xmdac_gbp xmdac_gbn xmdac_cbtp xmdac_cbtn xmdac_cbbp xmdac_cbbn xmdac_ngp xmdac_ngn
    shield xmdac_bsap xmdac_bsbp xmdac_bfp shield xmdac_bsan xmdac_bsbn xmdac_bfn shield
    xota_crpc xota_crnc xota_vctrl shield
    se shield seb shield sl slb shield
}
set last_tracks  {shield outp fbp shield fbn outn shield}

# tracks drawn over the same span, so that the OTA outputs and the
# feedback terminals end side by side
set balanced {{topp topn} {outp fbp fbn outn}}

# Summing-node risers all climb to the higher of the two tracks, so that
# both nodes see the same neighbours on their way up.
set level_risers {topp topn}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are painted after the wires, so that no wire paints over them.
set contacts {}
proc contact {layer x y width {height ""}} {
    if {$height eq ""} {
        set height $width
    }
    lappend ::contacts [list $layer $x $y $width $height]
}

# via stack from a metal-1 pad up to metal 4
proc stack_m1 {x y} {
    contact via1 $x $y 0.32
    stack_m2 $x $y
}

# metal-3 pad at its minimum area
proc stack_m2 {x y} {
    contact via2 $x $y $::wire
    contact via3 $x $y $::wire
    square m3 $x $y 0.5
}

# A riser starts on metal 4 at (x, y) and climbs to the track of its net.
set risers {}
proc riser {net x y {layer m4}} {
    lappend ::risers [list $net $x $y $layer]
}

proc place {cell x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# ---------------------------------------------------------------------------
# MOSFET
# ---------------------------------------------------------------------------
# The kit's generator centres the device on its origin, with the fingers'
# source and drain stripes on metal 1 and a tap ring on local interconnect.
# Below 0.26 um the gate contacts alternate between the top and the bottom.
proc fingers {w} {
    foreach count {1 2 4 5 8 10 16 20 32} {
        set each [expr {$w / $count}]
        if {$each <= $::finger_max && abs($each * 100 - round($each * 100)) < 1e-6} {
            return $count
        }
    }
    error "no finger count for w = $w"
}

proc mos_size {type w l} {
    set nf [fingers $w]
    set wf [expr {$w / $nf}]
    if {$nf > 1} {
        set pitch [expr {max($l, 0.19) + 0.29}]
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set edge [expr {$type eq "nfet" ? 0.78 : 0.835}]
    set half_width  [expr {$nf * $pitch / 2.0 + $edge}]
    set half_height [expr {$wf / 2.0 + ($type eq "nfet" ? 0.995 : 1.095)}]
    return [list $nf $wf $pitch $half_width $half_height]
}

proc mos {name type drain source gate body w l cx} {
    lassign [mos_size $type $w $l] nf wf pitch half_width half_height
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $wf l $l nf $nf]
    set cy [expr {-$half_height}]
    place $cell $cx $cy

    set gate_y  [expr {$cy + $wf / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set ring_y  [expr {$cy + $wf / 2.0 + ($type eq "nfet" ? 0.785 : 0.83)}]
    set ring_hw [expr {$half_width - ($type eq "nfet" ? 0.21 : 0.265)}]
    set x_ring   [expr {$cx - 1.5 * $::riser_pitch}]
    set x_drain  [expr {$cx - 0.5 * $::riser_pitch}]
    set x_source [expr {$cx + 0.5 * $::riser_pitch}]
    set x_gate   [expr {$cx + 1.5 * $::riser_pitch}]

    # source and drain stripes on metal-2 bars; the stripe vias are as
    # narrow as their cut allows, for stripes 0.44 um apart
    if {$wf >= 0.92} {
        set y_drain  [expr {$cy + $wf / 4.0}]
        set y_source [expr {$cy - $wf / 4.0}]
    } else {
        set y_drain  $cy
        set y_source $cy
    }
    set drains  [list $x_drain]
    set sources [list $x_source]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            lappend drains $x
            contact via1 $x $y_drain 0.26 0.32
        } else {
            lappend sources $x
            contact via1 $x $y_source 0.26 0.32
        }
    }
    foreach xs [list $drains $sources] y [list $y_drain $y_source] {
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.16}]
    }
    stack_m2 $x_drain $y_drain
    stack_m2 $x_source $y_source
    riser $drain  $x_drain  $y_drain
    riser $source $x_source $y_source

    # gate contacts joined on metal 1, both rows where they alternate
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set top_pads [list $x_gate]
    set bottom_pads {}
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        if {!$alternate || $j % 2 == 1} {
            lappend top_pads $x
        } else {
            lappend bottom_pads $x
        }
    }
    set y_low [expr {2 * $cy - $gate_y}]
    if {$alternate} {
        set x_side [expr {$cx + $nf * $pitch / 2.0 + 0.42}]
        lappend top_pads $x_side
        lappend bottom_pads $x_side
        rect m1 [expr {$x_side - 0.1}] [expr {$y_low - 0.115}] [expr {$x_side + 0.1}] [expr {$gate_y + 0.115}]
        set xs [lsort -real $bottom_pads]
        rect m1 [expr {[lindex $xs 0] - 0.145}] [expr {$y_low - 0.115}] [expr {[lindex $xs end] + 0.1}] [expr {$y_low + 0.115}]
    } else {
        # the bottom contacts joined as well, for the metal-1 area rule
        set half_span [expr {($nf - 1) * $pitch / 2.0 + 0.2}]
        rect m1 [expr {$cx - $half_span}] [expr {$y_low - 0.115}] [expr {$cx + $half_span}] [expr {$y_low + 0.115}]
    }
    set xs [lsort -real $top_pads]
    rect m1 [expr {[lindex $xs 0] - 0.145}] [expr {$gate_y - 0.115}] [expr {[lindex $xs end] + 0.145}] [expr {$gate_y + 0.115}]
    set y_stack [expr {$gate_y + 0.25}]
    rect m1 [expr {$x_gate - 0.16}] [expr {$gate_y - 0.115}] [expr {$x_gate + 0.16}] [expr {$y_stack + 0.16}]
    stack_m1 $x_gate $y_stack
    riser $gate $x_gate $y_stack

    # tap ring to the body net
    set x_tap [expr {max($x_ring, $cx - $ring_hw + 0.2)}]
    square li $x_tap $ring_y 0.17
    contact mcon $x_tap $ring_y 0.17
    rect m1 [expr {$x_ring - 0.16}] [expr {$ring_y - 0.16}] [expr {$x_tap + 0.16}] [expr {$ring_y + 0.16}]
    stack_m1 $x_ring $ring_y
    riser $body $x_ring $ring_y

    return [list [expr {$cx - $half_width}] [expr {2 * $cy}] [expr {$cx + $half_width}] 0]
}

# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------
# The generator draws the top plate on metal 4 inside the capm layer, and
# the bottom plate's contact as a metal-4 strip on the right.
proc cap_size {side} {
    set side [expr {round($side * 100) / 100.0}]
    set half_width  [expr {$side / 2.0 + 0.93}]
    set half_height [expr {$side / 2.0 + 0.2}]
    set plate_x [expr {-$half_width + 0.2 + $side / 2.0}]
    set plate_left  [expr {-$half_width + 0.2 + 0.195}]
    set plate_right [expr {-$half_width + 0.2 + $side - 0.195}]
    set plate_top   [expr {$side / 2.0 - 0.195}]
    set strip_x     [expr {-$half_width + 0.2 + $side + 1.4}]
    set strip_top   [expr {$side / 2.0 + 0.14}]
    return [list $side $half_width $half_height $plate_x $plate_left $plate_right $plate_top $strip_x $strip_top]
}

proc cap_cell {side} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}

proc cap {name upper lower side cx} {
    lassign [cap_size $side] side half_width half_height plate_x - - plate_top strip_x strip_top
    set cy [expr {-$half_height}]
    place [cap_cell $side] $cx $cy
    riser $upper [expr {$cx + $plate_x}] [expr {$cy + $plate_top - 0.2}]
    riser $lower [expr {$cx + $strip_x}] [expr {$cy + $strip_top - 0.2}]
    return [list [expr {$cx - $half_width}] [expr {2 * $cy}] [expr {$cx + $half_width}] 0]
}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Two rows of four units in common centroid, the p side in the outer
# columns and the n side in the inner ones, inside a ring of dummy units
# whose plates are shorted and tied to vss. A metal-5 strap over each column
# joins its two top plates, so no strap crosses a plate of the other side.
# Bottom plates leave through the column gaps on metal 4, each gap with a
# vss shield before the next column, so that no bottom plate couples to the
# other side's top plate.
set array_units {
    {1 2 Xcfap topp xmdac_bfp}  {1 1 Xcsap topp xmdac_bsap}
    {2 2 Xcfan topn xmdac_bfn}  {2 1 Xcsan topn xmdac_bsan}
    {3 2 Xcsbn topn xmdac_bsbn} {3 1 Xcfbn topn xmdac_bfn}
    {4 2 Xcsbp topp xmdac_bsbp} {4 1 Xcfbp topp xmdac_bfp}
}

proc cap_array {x0} {
    lassign [cap_size $::unit_side] side half_width half_height plate_x plate_left plate_right plate_top strip_x strip_top
    set cell [cap_cell $::unit_side]
    set pitch_x [expr {2 * $half_width + $::column_gap}]
    set pitch_y [expr {2 * $half_height + $::row_gap}]
    set active {}
    foreach unit $::array_units {
        dict set active [lindex $unit 0],[lindex $unit 1] [lrange $unit 2 end]
    }

    for {set c 0} {$c < 6} {incr c} {
        for {set r 0} {$r < 4} {incr r} {
            set ux [expr {$x0 + $half_width + $c * $pitch_x}]
            set uy [expr {-$half_height - (3 - $r) * $pitch_y}]
            place $cell $ux $uy
            set strip [expr {$ux + $strip_x}]
            set strip_end [expr {$uy + $strip_top}]

            if {[dict exists $active $c,$r] && $r == 1} {
                riser vss [expr {$ux + $half_width + 2.1}] [expr {$uy - $pitch_y}]
            }
            if {[dict exists $active $c,$r]} {
                lassign [dict get $active $c,$r] name upper lower
                set strap_x [expr {$ux + $plate_x}]
                contact via4 $strap_x $uy 1.2
                if {$r == 1} {
                    riser $upper $strap_x $uy m5
                }
                set gap_x [expr {$ux + $half_width + ($r == 2 ? 0.6 : 1.4)}]
                rect m4 [expr {$strip - 0.2}] [expr {$strip_end - 0.4}] [expr {$gap_x + 0.2}] $strip_end
                riser $lower $gap_x [expr {$strip_end - 0.2}]
                continue
            }

            # dummy: plates shorted, chained round the ring
            rect m4 [expr {$ux + $plate_right - 0.2}] [expr {$uy - 0.5}] [expr {$strip + 0.2}] [expr {$uy + 0.5}]
            if {($c == 0 || $c == 5) && $r < 3} {
                set x [expr {$ux + $plate_x}]
                rect m4 [expr {$x - 0.3}] [expr {$uy + $plate_top - 0.2}] [expr {$x + 0.3}] [expr {$uy + $pitch_y - $plate_top + 0.2}]
            }
            if {$r == 0 && $c < 5} {
                rect m4 [expr {$strip - 0.2}] [expr {$uy - 0.3}] [expr {$ux + $pitch_x + $plate_left + 0.2}] [expr {$uy + 0.3}]
            }
            if {$r == 3} {
                riser vss $strip [expr {$strip_end - 0.2}]
            }
        }
    }
    return [list $x0 [expr {-4 * $pitch_y + $::row_gap}] [expr {$x0 + 6 * $pitch_x - $::column_gap}] 0]
}

# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------
drc off
snap internal
cellname create $top
load $top

proc slot_width {kind words} {
    if {$kind eq "cap"} {
        lassign [cap_size [lindex $words 4]] - half_width
        return [expr {2 * $half_width}]
    }
    lassign $words - type - - - - w l
    lassign [mos_size $type $w $l] - - - half_width
    return [expr {max(2 * $half_width, 4 * $::riser_pitch)}]
}

set x 0.0
set last_gap 0.0
set groups {}
set index 0
while {$index < [llength $row]} {
    if {[lindex $row $index] eq "group"} {
        set kind [lindex $row [incr index]]
        incr index
        if {$kind eq "pmos"} {
            incr index
        }
        if {[llength $groups]} {
            set x [expr {$x - $last_gap + $group_gap}]
        }
        if {$kind eq "array"} {
            set bounds [cap_array $x]
            set last_gap $group_gap
            set x [expr {[lindex $bounds 2] + $last_gap}]
            lappend groups [list $kind $bounds]
        } else {
            lappend groups [list $kind {}]
        }
        continue
    }

    if {$kind eq "cap"} {
        set item [lrange $row $index [expr {$index + 4}]]
        incr index 5
    } else {
        set item [lrange $row $index [expr {$index + 7}]]
        incr index 8
    }
    set width [slot_width $kind $item]
    set cx [expr {$x + $width / 2.0}]
    if {$kind eq "cap"} {
        lassign $item name - upper lower side
        set bounds [cap $name $upper $lower $side $cx]
        # a capm edge keeps 1.34 um from any other capacitor's metal 3
        set last_gap $group_gap
    } else {
        lassign $item name type drain source gate body w l
        set bounds [mos $name $type $drain $source $gate $body $w $l $cx]
        set last_gap $device_gap
    }
    set x [expr {$x + $width + $last_gap}]

    lassign [lindex $groups end] kind_now outline
    if {[llength $outline]} {
        lassign $outline x1 y1 x2 y2
        lassign $bounds a1 b1 a2 b2
        set bounds [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] 0]
    }
    lset groups end [list $kind_now $bounds]
}

set row_end [expr {$x - $last_gap}]

# one n-well over every PMOS group, so each group's body is one well
foreach group $groups {
    lassign $group kind bounds
    if {$kind eq "pmos"} {
        lassign $bounds x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------
set shields {}
proc track_names {nets} {
    set names {}
    foreach net $nets {
        if {$net eq "shield"} {
            set net shield[llength $::shields]
            lappend ::shields $net
        }
        lappend names $net
    }
    return $names
}
set order [track_names $first_tracks]
foreach item $risers {
    set net [lindex $item 0]
    if {$net ni $order && $net ni $last_tracks} {
        lappend order $net
    }
}
set order [concat $order [track_names $last_tracks]]

set track_y {}
set n 0
foreach net $order {
    dict set track_y $net [expr {$channel + $n * $track_pitch}]
    incr n
}

set span {}
foreach item $risers {
    lassign $item net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set row_left  -3.0
set row_right [expr {$row_end + 3.0}]
foreach net [concat vss $shields] {
    dict set span $net [list $row_left $row_right]
}
foreach net $shields {
    foreach end [list $row_left $row_right] {
        rect m4 [expr {$end - $wire / 2}] [expr {$channel - $wire / 2}] [expr {$end + $wire / 2}] [expr {[dict get $track_y $net] + $wire / 2}]
        contact via3 $end $channel $wire
        contact via3 $end [dict get $track_y $net] $wire
    }
}

foreach nets $balanced {
    set low  [lindex [dict get $span [lindex $nets 0]] 0]
    set high $low
    foreach net $nets {
        lassign [dict get $span $net] a b
        set low  [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    foreach net $nets {
        dict set span $net [list $low $high]
    }
}

# each track runs on 1 um past its first riser to carry the label
foreach net $order {
    lassign [dict get $span $net] low high
    set low [expr {$low - 1.0}]
    set y [dict get $track_y $net]
    rect m3 [expr {$low - $wire / 2}] [expr {$y - $wire / 2}] [expr {$high + $wire / 2}] [expr {$y + $wire / 2}]
}

set level_top 0.0
foreach net $level_risers {
    set level_top [expr {max($level_top, [dict get $track_y $net])}]
}

foreach item $risers {
    lassign $item net x y layer
    set end [dict get $track_y $net]
    set reach [expr {$net in $level_risers ? $level_top : $end}]
    if {$layer eq "m5"} {
        set half [expr {$strap / 2.0}]
        rect m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$reach + $half}]
        contact via4 $x $end 1.2
        contact via3 $x $end $wire
    } else {
        set half [expr {$wire / 2.0}]
        rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$reach + $half}]
        contact via3 $x $end $wire
    }
}

foreach item $contacts {
    lassign $item layer x y width height
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
# ports at the left end of their tracks, and the inner nets that benches probe
set labels {
    vdd vss vinp vinn outp outn fbp fbn vrefp vrefn vcm vcmi ibias
    se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob
    topp topn xota_vctrl xmdac_gbp xmdac_gbn
}
foreach net $labels {
    set x [expr {[lindex [dict get $span $net] 0] - 0.8}]
    set y [dict get $track_y $net]
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c m3
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
puts "cell $top: [box width] x [box height] internal units, [llength $order] tracks"
file mkdir $folder
gds write $folder/$top.gds
quit -noprompt
