# ---------------------------------------------------------------------------
# model_blocks.tcl  block runs that set the model's parameters
# ---------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval model_blocks {
    # held input levels (V, differential) after two periods at mid-scale.
    # From the second period on, every stage sees each of the three
    # decisions, at least 31 mV from its thresholds, with ideal stages. Two
    # more periods carry the last levels through stage 6, because a stage
    # offset is doubled in every stage after it, and one mismatch sample at
    # ss_cold left stage 6 with decisions of -1 alone over the first four.
    variable levels {-0.458 0.427 0.083 0.371 -0.458 0.456}
    variable warm   2
    variable drain  2
    variable period 100e-9
    variable start  10e-9
}

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------
# Time of the end of stage k's hold phase for the sample of period p;
# stage 0 is the input, read late in the sampling phase of stage 1.
proc model_blocks::hold_end {stage period_index} {
    variable start
    variable period
    return [expr {$start + $period_index * $period + 45e-9 + $stage * $period / 2}]
}

proc model_blocks::periods {} {
    variable levels
    variable warm
    variable drain
    return [expr {$warm + [llength $levels] + $drain}]
}

# The input level of each period up to the last level: mid-scale while the
# run warms up, then the held levels (V, differential)
proc model_blocks::held {} {
    variable levels
    variable warm
    return [concat [lrepeat $warm 0.0] $levels]
}

# The decision that ideal comparators take in each stage for the sample of
# each period, as a dict of lists by stage: thresholds at +-VREF/4 and
# residues 2 v - D VREF with the nominal VREF of 0.5 V. Periods past the
# last level hold it, as the input source does.
proc model_blocks::decisions {} {
    set all [held]
    set result {}
    for {set p 0} {$p < [periods]} {incr p} {
        set v [lindex $all [expr {min($p, [llength $all] - 1)}]]
        for {set k 1} {$k <= 6} {incr k} {
            set d [expr {$v > 0.125 ? 1 : ($v < -0.125 ? -1 : 0)}]
            dict lappend result $k $d
            set v [expr {2 * $v - $d * 0.5}]
        }
    }
    return $result
}

# The six residue stages at 10 MS/s with held levels: the bias generator,
# the ladder and the clock generator of the core, the two front residue
# cells and the four rear MDACs with their OTAs, wired and loaded as in the
# core. The comparators and decoders, which are most of the core's
# transistors, are left out: each stage's DAC takes the decision of
# model_blocks::decisions through its late hold phase, as the decoder
# gates it, and each stage input carries the gates of its two comparators
# (the flash input its three and its load capacitors). The comparators'
# own errors reach the model through the threshold run. Each level is set
# in the middle of the phi2 before the phi1 that samples it, and each
# decision changes 25 ns after its stage's hold phase ends. The run starts
# from a set state (every CMFB control node near its settled value and
# every residue at the common mode), which keeps it to two warm-up periods.
# EXTRACTED names the nets inside the front cell as Magic's netlist does.
proc model_blocks::residue_deck {header netlist vdd extracted} {
    variable period
    variable start

    set all [held]
    set points [format "0 %.5f" [expr {0.9 + [lindex $all 0] / 2}]]
    for {set index 1} {$index < [llength $all]} {incr index} {
        set t [expr {$start + ($index - 0.25) * $period}]
        append points [format " %.4gn %.5f %.4gn %.5f" [expr {$t * 1e9}] [expr {0.9 + [lindex $all $index-1] / 2}] \
            [expr {$t * 1e9 + 1}] [expr {0.9 + [lindex $all $index] / 2}]]
    }
    set negative_points {}
    foreach {t v} $points {
        lappend negative_points $t [format %.5f [expr {1.8 - $v}]]
    }
    set stop [expr {$start + [periods] * $period}]
    set decisions [decisions]

    # stages: odd ones sample on phi1 and hold on phi2, even ones the reverse
    set stages {}
    set controls {}
    set sets {}
    for {set k 1} {$k <= 6} {incr k} {
        set in [expr {$k == 1 ? "vinp vinn" : "r[expr {$k - 1}]p r[expr {$k - 1}]n"}]
        set phases [expr {$k % 2 ? "p1e p1eb p1l p1lb p2e p2eb p2l" : "p2e p2eb p2l p2lb p1e p1eb p1l"}]
        set hl [lindex $phases end]
        set dac "ahi$k ahib$k alo$k alob$k bhi$k bhib$k blo$k blob$k"
        if {$k <= 2} {
            lappend stages "x$k vdd 0 $in r${k}p r${k}n r${k}p r${k}n vrefp vrefn tap4 vcmi ib$k\n+ $phases $dac lumpa_residue_front"
            lappend sets [expr {$extracted ? "v(x$k.xota_vctrl)=0.75" : "v(x$k.xota.vctrl)=0.75"}]
        } else {
            lappend stages "xm$k vdd 0 $in top${k}p top${k}n r${k}p r${k}n vrefp vrefn vcmi $phases\n+ $dac lumpa_mdac_rear" \
                "xo$k vdd 0 top${k}n top${k}p r${k}p r${k}n tap4 ib$k [lrange $phases 0 1] [lrange $phases 4 5] lumpa_ota_rear"
            lappend sets "v(xo$k.vctrl)=0.75"
        }
        lappend sets "v(r${k}p)=0.9 v(r${k}n)=0.9"
        lappend stages "cw_r${k}p r${k}p 0 15f" "cw_r${k}n r${k}n 0 15f"

        # decision of each period, changed 25 ns after the stage's hold phase
        set stage_decisions [dict get $decisions $k]
        set up "0 [expr {[lindex $stage_decisions 0] == 1}]"
        set dn "0 [expr {[lindex $stage_decisions 0] == -1}]"
        for {set p 1} {$p < [periods]} {incr p} {
            set t [expr {([hold_end $k [expr {$p - 1}]] + 25e-9) * 1e9}]
            set d [lindex $stage_decisions $p]
            set before [lindex $stage_decisions $p-1]
            append up [format " %.4gn %d %.4gn %d" $t [expr {$before == 1}] [expr {$t + 1}] [expr {$d == 1}]]
            append dn [format " %.4gn %d %.4gn %d" $t [expr {$before == -1}] [expr {$t + 1}] [expr {$d == -1}]]
        }
        set gate "max(0, min($vdd, v($hl)))"
        lappend controls "vup$k up$k 0 pwl($up)" "vdn$k dn$k 0 pwl($dn)" \
            "bahi$k ahi$k 0 v = $gate * (1 - v(dn$k))" "bahib$k ahib$k 0 v = $vdd - $gate * (1 - v(dn$k))" \
            "balo$k alo$k 0 v = $gate * v(dn$k)" "balob$k alob$k 0 v = $vdd - $gate * v(dn$k)" \
            "bbhi$k bhi$k 0 v = $gate * v(up$k)" "bbhib$k bhib$k 0 v = $vdd - $gate * v(up$k)" \
            "bblo$k blo$k 0 v = $gate * (1 - v(up$k))" "bblob$k blob$k 0 v = $vdd - $gate * (1 - v(up$k))"
    }

    set measures {}
    for {set p 1} {$p < [periods]} {incr p} {
        for {set k 1} {$k <= 6} {incr k} {
            set t_end [hold_end $k $p]
            if {$t_end > $stop - 2e-9} continue
            set t_in [hold_end [expr {$k - 1}] $p]
            set d [lindex [dict get $decisions $k] $p]
            # the comparator outputs that give this decision (model_fit::decision)
            set q_hi [expr {$d == 1 ? $vdd : 0}]
            set q_lo [expr {$d >= 0 ? $vdd : 0}]
            lappend measures \
                "meas tran v_in find residue[expr {$k - 1}] at=[format %.4g $t_in]" \
                "meas tran v_out find residue$k at=[format %.4g $t_end]" \
                "echo \"model_point $k $p \$&v_in $q_hi $q_lo \$&v_out\""
        }
        set t_ref [expr {$start + $p * $period + 40e-9}]
        lappend measures \
            "meas tran ref find reference at=[format %.4g $t_ref]" \
            "echo \"model_reference $p \$&ref\""
    }

    return "* model block run, the six residue stages with held levels
.include \"$header\"
.include \"$netlist\"

[bench::core_sources $vdd]
vinp inp_src 0 pwl($points)
vinn inn_src 0 pwl($negative_points)
rinp inp_src vinp 50
rinn inn_src vinn 50

xbias  vdd 0 speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi lumpa_bias
xlad   0 vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder
xclock vdd 0 phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

* wire loads of the core's lines
cw_p1e   p1e   0 90f
cw_p1eb  p1eb  0 90f
cw_p1l   p1l   0 90f
cw_p1lb  p1lb  0 90f
cw_p2e   p2e   0 90f
cw_p2eb  p2eb  0 90f
cw_p2l   p2l   0 90f
cw_p2lb  p2lb  0 90f
cw_refp  vrefp 0 90f
cw_refn  vrefn 0 90f
cw_tap3  tap3  0 90f
cw_tap4  tap4  0 90f
cw_tap5  tap5  0 90f
cw_vcmi  vcmi  0 90f

[join $stages \n]

* gates of the two comparators on each stage input (5/0.45 um each, about
* 10 fF with the tail off), three on the flash input with its 1 pF load
* capacitors, and three decoder NAND3 inputs on each late hold phase
cg_inp vinp 0 20f
cg_inn vinn 0 20f
cg_r1p r1p 0 20f
cg_r1n r1n 0 20f
cg_r2p r2p 0 20f
cg_r2n r2n 0 20f
cg_r3p r3p 0 20f
cg_r3n r3n 0 20f
cg_r4p r4p 0 20f
cg_r4n r4n 0 20f
cg_r5p r5p 0 20f
cg_r5n r5n 0 20f
cg_r6p r6p 0 30f
cg_r6n r6n 0 30f
xfloadp r6p 0 sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
xfloadn r6n 0 sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
cg_p1l p1l 0 40f
cg_p2l p2l 0 40f

* decisions and DAC switch controls
[join $controls \n]

.ic [join $sets " "]

.save vinp vinn vrefp vrefn r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n
.option klu pivrel=0.1
.tran 1n [format %.4gn [expr {$stop * 1e9}]]
.control
run
let residue0 = v(vinp) - v(vinn)
let residue1 = v(r1p) - v(r1n)
let residue2 = v(r2p) - v(r2n)
let residue3 = v(r3p) - v(r3n)
let residue4 = v(r4p) - v(r4n)
let residue5 = v(r5p) - v(r5n)
let residue6 = v(r6p) - v(r6n)
let reference = v(vrefp) - v(vrefn)
[join $measures \n]
.endc
.end"
}

# ---------------------------------------------------------------------------
# Parameters from the run
# ---------------------------------------------------------------------------
# Returns a dict of the stage parameters, with the fit residuals for the
# report (fit_ names are not loaded by the model).
proc model_blocks::fit {text} {
    set points {}
    set references {}
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            model_point {
                if {[llength $fields] != 7} {
                    error "model_blocks: unreadable line '$line'"
                }
                lassign $fields - stage - v hi lo r
                dict lappend points $stage [list $v [model_fit::decision $hi $lo] $r]
                incr count
            }
            model_reference {
                if {[llength $fields] != 3} {
                    error "model_blocks: unreadable line '$line'"
                }
                lappend references [lindex $fields 2]
            }
        }
    }
    if {[llength $references] == 0 || $count == 0} {
        error "model_blocks: the block run printed no points"
    }
    set vref [mean $references]

    set parameters [dict create vref $vref]
    for {set k 1} {$k <= 6} {incr k} {
        if {![dict exists $points $k]} {
            error "model_blocks: no point for stage $k"
        }
        set fit [model_fit::residue [dict get $points $k] $vref]
        dict set parameters gain$k   [dict get $fit gain]
        dict set parameters weight$k [dict get $fit weight]
        dict set parameters offset$k [dict get $fit offset]
        dict set parameters fit_rms$k [dict get $fit rms]
    }
    return $parameters
}

proc model_blocks::mean {values} {
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "model_blocks: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------
# One input level (V) a line, as the model bench reads them
proc model_blocks::write_levels {path levels} {
    set handle [open $path w]
    foreach level $levels {
        puts $handle [format %.9f $level]
    }
    close $handle
}

# Compiles the model with the product correction logic and runs it with the
# given plusargs in the folder. Returns the path of its codes file.
proc model_blocks::run_model {root folder parameters_path arguments {name model_codes.txt}} {
    set binary [file join $folder lumpa_model.vvp]
    set sources [list [file join $root model lumpa_model.sv] \
        [file join $root model lumpa_model_bench.sv] [file join $root rtl lumpa_correct.sv]]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "model_blocks: iverilog failed: $message"
    }
    set codes [file join $folder $name]
    file delete $codes
    if {[catch {exec vvp -n $binary +params=$parameters_path +codes=$codes {*}$arguments 2>@1} output]} {
        error "model_blocks: the model run failed: $output"
    }
    if {[string match *FATAL* $output] || ![file exists $codes]} {
        error "model_blocks: the model run failed: $output"
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
# .noise of a front residue cell and a rear MDAC with its OTA, both held in
# the sampling phase. The probe is the charge on each side's top plate over
# the side's capacitance, which is the sampled input as the stage sees it:
# Cf carries half the capacitance and each Cs half a quarter. Its total
# noise from 1 kHz to 100 GHz (ngspice integrates to volts rms) is the
# stage's sampled kT/C noise, referred to its input. The OTA's own noise in
# the hold phase is not in it.
proc model_blocks::noise_deck {header netlist vdd extracted} {
    if {$extracted} {
        set front {x1.topp x1.xmdac_bsap x1.xmdac_bsbp x1.xmdac_bfp x1.topn x1.xmdac_bsan x1.xmdac_bsbn x1.xmdac_bfn}
    } else {
        set front {x1.topp x1.xmdac.bsap x1.xmdac.bsbp x1.xmdac.bfp x1.topn x1.xmdac.bsan x1.xmdac.bsbn x1.xmdac.bfn}
    }
    set rear {rtopp xrm.bsap xrm.bsbp xrm.bfp rtopn xrm.bsan xrm.bsbn xrm.bfn}
    set probes {}
    foreach {name nodes} [list front $front rear $rear] {
        lassign $nodes tp ap bp fp tn an bn fn
        lappend probes "b$name probe_$name 0 v = (v($tp) - 0.25 * v($ap) - 0.25 * v($bp) - 0.5 * v($fp))\n+ - (v($tn) - 0.25 * v($an) - 0.25 * v($bn) - 0.5 * v($fn))"
    }
    set phases "se $vdd seb 0 sl $vdd slb 0 he 0 heb $vdd hl 0 ahi 0 ahib $vdd alo 0 alob $vdd bhi 0 bhib $vdd blo 0 blob $vdd"
    set sources {}
    foreach {name level} $phases {
        lappend sources "v$name $name 0 $level"
    }

    return "* model block run, sampled noise of the front and rear stages
.include \"$header\"
.include \"$netlist\"

vdd    vdd   0 $vdd
vspeed speed 0 $vdd
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 $vdd
vimon  imon  0 0.9
xbias vdd 0 speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi lumpa_bias

vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
xladder 0 vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder

* sampling phase held
[join $sources \n]

vfront fin 0 dc 0.9 ac 1
rfp fin finp 50
rfn fin finn 50
x1 vdd 0 finp finn ffp ffn ffp ffn vrefp vrefn tap4 vcmi ib1
+ se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob lumpa_residue_front

vrear rin 0 dc 0.9 ac 1
rrp rin rinp 50
rrn rin rinn 50
xrm vdd 0 rinp rinn rtopp rtopn rfp rfn vrefp vrefn vcmi se seb sl slb he heb hl
+ ahi ahib alo alob bhi bhib blo blob lumpa_mdac_rear
xro vdd 0 rtopn rtopp rfp rfn tap4 ib3 se seb he heb lumpa_ota_rear

[join $probes \n]

.control
noise v(probe_front) vfront dec 10 1k 100G
setplot noise2
let front_rms = onoise_total
echo \"model_noise front \$&front_rms\"
noise v(probe_rear) vrear dec 10 1k 100G
setplot noise4
let rear_rms = onoise_total
echo \"model_noise rear \$&rear_rms\"
.endc
.end"
}

# Returns {front rear}, the rms sampled noise of each stage kind (V).
proc model_blocks::noise_fit {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^model_noise (front|rear) (\S+)$} [string trim $line] - kind value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "model_blocks: noise of the $kind stage reads '$value'"
            }
            dict set result $kind $value
        }
    }
    foreach kind {front rear} {
        if {![dict exists $result $kind]} {
            error "model_blocks: the noise run printed no figure for the $kind stage"
        }
    }
    return [list [dict get $result front] [dict get $result rear]]
}

# ---------------------------------------------------------------------------
# All parameters of one corner and sample
# ---------------------------------------------------------------------------
# Runs the residue deck, the threshold deck and, with noise set, the noise
# deck in the folder, one after another: each ngspice takes one thread, and
# sign-off gives a bench one core. Returns the parameters. Without noise
# every stage's noise is zero, as the comparison with the transistors
# needs.
proc model_blocks::measure {header netlist workdir vdd with_noise} {
    set handle [open $netlist r]
    set extracted [regexp {xmdac_bsap} [read $handle]]
    close $handle
    set parameters [fit [bench::ngspice $workdir model_residue [residue_deck $header $netlist $vdd $extracted]]]
    set parameters [dict merge $parameters [threshold_fit [bench::ngspice $workdir model_thresholds [threshold_deck $header $netlist $vdd]]]]

    set front 0.0
    set rear 0.0
    if {$with_noise} {
        lassign [noise_fit [bench::ngspice $workdir model_noise [noise_deck $header $netlist $vdd $extracted]]] front rear
    }
    for {set k 1} {$k <= 6} {incr k} {
        dict set parameters noise$k [expr {$k <= 2 ? $front : $rear}]
    }
    return $parameters
}

# One line for each parameter, in a form that is no figure
proc model_blocks::report {parameters} {
    dict for {name value} $parameters {
        puts [format "model parameter %-10s %.6g" $name $value]
    }
}

# ---------------------------------------------------------------------------
# Comparator thresholds
# ---------------------------------------------------------------------------
# Every comparator of the converter, each with its own input, the ladder
# and the sampling capacitance of its stage, searched by successive
# approximation as in the comparator offset bench: four periods at the
# nominal threshold while the taps settle, then eight decisions, each moving
# the level by 40 mV, 20 mV and so on, down after a high decision and up
# after a low one.
namespace eval model_blocks {
    variable search_warm   4
    variable search_steps  8
}

# name, reference pair, nominal threshold (V), load of each input and
# clock. Odd stages and the flash decide as phi1 ends and even stages half
# a period later, as in the converter, so the taps take the kick of the
# same comparators at once.
proc model_blocks::comparators {} {
    set list {}
    for {set k 1} {$k <= 6} {incr k} {
        set load [expr {$k <= 2 ? "front" : "rear"}]
        set clock [expr {$k % 2 ? 1 : 2}]
        lappend list [list thr_hi$k tap5 tap3 0.125 $load $clock] [list thr_lo$k tap3 tap5 -0.125 $load $clock]
    }
    lappend list {flash_thr0 tap2 tap6 -0.25 flash 1} {flash_thr1 tap4 tap4 0.0 flash 1} {flash_thr2 tap6 tap2 0.25 flash 1}
    return $list
}

proc model_blocks::threshold_deck {header netlist vdd} {
    variable search_warm
    variable search_steps
    set first [expr {58e-9 + $search_warm * 100e-9}]
    set stop [expr {$first + ($search_steps - 1) * 100e-9 + 63e-9}]
    set loads {
        front {xmp1 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
               xmp2 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
               xmp3 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
               xmp4 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756}
        rear  {xmp1 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
               xmp2 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
               xmp3 IN vcmi sky130_fd_pr__cap_mim_m3_1 w=18.936 l=3.125}
        flash {xmp1 IN 0 sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76}
    }

    set circuit {}
    set measures {}
    set index 0
    foreach comparator [comparators] {
        lassign $comparator name refp refn nominal load clock
        set p c${index}
        set start [expr {$first + ($clock - 1) * 50e-9}]
        append circuit "* $name\n"
        append circuit "b${p}up 0 ${p}_lvl i = v(gate$clock) * ($vdd - 2 * v(${p}_q)) / $vdd * 1p * 40m * pow(0.5, floor((time - $start) / 100n)) / 9n\n"
        append circuit "c${p}lvl ${p}_lvl 0 1p\nr${p}lvl ${p}_lvl 0 1T\n"
        append circuit "b${p}p ${p}_sp 0 v = 0.9 + 0.5 * ($nominal + v(${p}_lvl))\n"
        append circuit "b${p}n ${p}_sn 0 v = 0.9 - 0.5 * ($nominal + v(${p}_lvl))\n"
        append circuit "r${p}p ${p}_sp ${p}_inp 50\nr${p}n ${p}_sn ${p}_inn 50\n"
        append circuit "r${p}clk clk${clock}_src ${p}_clk 25\n"
        append circuit "x${p} vdd 0 ${p}_inp ${p}_inn $refp $refn ${p}_clk ${p}_op ${p}_on ${p}_q ${p}_qb lumpa_comparator\n"
        foreach side {inp inn} {
            foreach line [split [string trim [dict get $loads $load]] \n] {
                set line [string map [list IN ${p}_$side] [string trim $line]]
                append circuit "x${p}${side}_[string range $line 1 end]\n"
            }
        }
        for {set step 0} {$step < $search_steps} {incr step} {
            set t [expr {$start + $step * 100e-9}]
            lappend measures \
                "meas tran level find v(${p}_lvl) at=[format %.4g $t]" \
                "meas tran state find v(${p}_q) at=[format %.4g [expr {$t + 12e-9}]]" \
                "echo \"model_search $name $nominal \$&level \$&state\""
        }
        incr index
    }

    return "* model block run, threshold of every comparator
.include \"$header\"
.include \"$netlist\"

vdd vdd 0 $vdd
vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25
xladder 0 vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder
vvcmi vcmi_src 0 0.35
rvcmi vcmi_src vcmi 100

* comparator clocks, the inverted early sampling phases, through 25 ohm to
* each comparator, as two comparators share 50 ohm in the offset bench
vclk1 clk1_src 0 pulse($vdd 0 10n 1n 1n 45n 100n)
vclk2 clk2_src 0 pulse($vdd 0 60n 1n 1n 45n 100n)
vgate1 gate1 0 pulse(0 1 [format %.4gn [expr {($first + 15e-9) * 1e9}]] 1n 1n 8n 100n)
vgate2 gate2 0 pulse(0 1 [format %.4gn [expr {($first + 65e-9) * 1e9}]] 1n 1n 8n 100n)

$circuit
.option klu reltol=3e-4
.tran 1n [format %.4gn [expr {$stop * 1e9}]]
.control
run
[join $measures \n]
.endc
.end"
}

# Each trip point lies between the highest level decided low and the lowest
# level decided high, and counts as found only when both exist within 1 mV.
# Returns a dict of thresholds (V) by parameter name.
proc model_blocks::threshold_fit {text} {
    set searches {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "model_search"} continue
        if {[llength $fields] != 5} {
            error "model_blocks: unreadable line '$line'"
        }
        lassign $fields - name nominal level state
        foreach value [list $nominal $level $state] {
            if {![string is double -strict $value]} {
                error "model_blocks: unreadable line '$line'"
            }
        }
        dict lappend searches $name [list [expr {$nominal + $level}] [expr {$state > 0.9}]]
    }
    set result {}
    foreach comparator [comparators] {
        set name [lindex $comparator 0]
        if {![dict exists $searches $name]} {
            error "model_blocks: no search of $name"
        }
        set low -Inf
        set high Inf
        foreach decision [dict get $searches $name] {
            lassign $decision level high_decision
            if {$high_decision} {
                set high [expr {min($high, $level)}]
            } else {
                set low [expr {max($low, $level)}]
            }
        }
        if {$low == -Inf || $high == Inf || $high - $low > 1e-3} {
            error "model_blocks: the search of $name found no trip point (between $low and $high V)"
        }
        dict set result $name [expr {($low + $high) / 2}]
    }
    return $result
}
