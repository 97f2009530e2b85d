# ---------------------------------------------------------------------------
# model.test  tests of the real-number model in Icarus
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts staircase.tcl]
source [file join $root scripts bench.tcl]

# Ideal stages: gain 2, full weight, thresholds at +-VREF/4 and the flash
# at -VREF/2, 0 and +VREF/2
proc ideal {} {
    set parameters [dict create vref 0.5 seed 1]
    for {set k 1} {$k <= 6} {incr k} {
        dict set parameters gain$k 2.0
        dict set parameters weight$k 1.0
        dict set parameters offset$k 0.0
        dict set parameters noise$k 0.0
        dict set parameters thr_hi$k 0.125
        dict set parameters thr_lo$k -0.125
    }
    dict set parameters flash_thr0 -0.25
    dict set parameters flash_thr1 0.0
    dict set parameters flash_thr2 0.25
    return $parameters
}

# Codes of the 64 staircase levels, from a folder of the test's own
proc staircase_codes {parameters} {
    set folder [file join [temporaryDirectory] model]
    file mkdir $folder
    set path [file join $folder model_parameters.txt]
    model_fit::write_parameters $path $parameters
    set levels [file join $folder model_levels.txt]
    model_blocks::write_levels $levels [lmap level [staircase::levels] {expr {$level / 256.0}}]
    model_fit::read_codes [model_blocks::run_model $::root $folder $path [list +levels=$levels]] 64
}

proc ideal_codes {} {
    lmap k [lsearch -all [lrepeat 64 x] x] {staircase::ideal_code $k}
}

test model-1 {ideal stages give the ideal staircase} -body {
    expr {[staircase_codes [ideal]] eq [ideal_codes]}
} -result 1

test model-2 {stage offsets within the redundancy change no code} -body {
    set parameters [ideal]
    dict set parameters thr_hi1 0.175
    dict set parameters thr_lo2 -0.08
    dict set parameters thr_hi4 0.09
    model_fit::code_diff [staircase_codes $parameters] [ideal_codes]
} -result 0

# 2% of VREF is 10 mV of residue, 1.28 LSB at the input: levels with
# D1 = +1 read one code low and those with D1 = -1 one code high.
test model-3 {a stage-1 weight 2% high moves codes by one, each way} -body {
    set parameters [ideal]
    dict set parameters weight1 1.02
    set codes [staircase_codes $parameters]
    list [model_fit::code_diff $codes [ideal_codes]] [lindex $codes 0] [lindex $codes 32] [lindex $codes 63]
} -result {1 1 128 254}

test model-4 {a stage-1 gain 1% low moves the end codes} -body {
    set parameters [ideal]
    dict set parameters gain1 1.98
    set codes [staircase_codes $parameters]
    list [lindex $codes 0] [lindex $codes end]
} -result {1 254}

test model-5 {a parameter missing stops the model} -body {
    staircase_codes [dict remove [ideal] offset3]
} -returnCodes error -match glob -result {*parameters missing*}

test model-6 {an unknown parameter stops the model} -body {
    set parameters [ideal]
    dict set parameters slope1 1.0
    staircase_codes $parameters
} -returnCodes error -match glob -result {*unknown parameter*}

# ---------------------------------------------------------------------------
# Residue block run
# ---------------------------------------------------------------------------
test decisions-1 {ideal stages decide a held level as worked by hand} -body {
    # 0.427 V: 0.354, 0.208, -0.084, -0.168, 0.164 V after stages 1 to 5
    set decisions [model_blocks::decisions]
    lmap k {1 2 3 4 5 6} {lindex [dict get $decisions $k] 3}
} -result {1 1 1 0 -1 1}

test decisions-2 {every stage sees at least two decisions, as the fit needs} -body {
    set decisions [model_blocks::decisions]
    lmap k {1 2 3 4 5 6} {expr {[llength [lsort -unique [dict get $decisions $k]]] >= 2}}
} -result {1 1 1 1 1 1}

test residue-deck-1 {each point carries the decision that the deck applies} -body {
    set deck [model_blocks::residue_deck header.spice cells.spice 1.8 1]
    set decisions [model_blocks::decisions]
    set wrong 0
    set count 0
    foreach {- k p hi lo} [regexp -all -inline {model_point (\d) (\d+) \S+ (\S+) (\S+)} $deck] {
        incr count
        if {[model_fit::decision $hi $lo] != [lindex [dict get $decisions $k] $p]} {
            incr wrong
        }
    }
    list $count $wrong
} -result {45 0}

test residue-deck-2 {each decision changes outside its stage's hold phase} -body {
    set deck [model_blocks::residue_deck header.spice cells.spice 1.8 1]
    set inside 0
    foreach {- k points} [regexp -all -inline {vup(\d) up\d 0 pwl\(([^)]*)\)} $deck] {
        foreach {t v} [lrange $points 2 end] {
            set t [expr {[string trimright $t n] * 1e-9}]
            for {set p 0} {$p < [model_blocks::periods]} {incr p} {
                set end [model_blocks::hold_end $k $p]
                if {$t > $end - 46e-9 && $t < $end + 1e-9} {
                    incr inside
                }
            }
        }
    }
    set inside
} -result 0

# ---------------------------------------------------------------------------
# Comparator searches
# ---------------------------------------------------------------------------
# Search lines of a successive approximation that every comparator makes
# about its own trip point, given as an offset from nominal (V)
proc search_text {offsets} {
    set lines {}
    foreach comparator [model_blocks::comparators] {
        set name [lindex $comparator 0]
        set nominal [lindex $comparator 3]
        set offset [dict get $offsets $name]
        set level 0.0
        set step 0.04
        for {set n 0} {$n < 8} {incr n} {
            set high [expr {$level > $offset}]
            lappend lines "model_search $name $nominal $level [expr {$high ? 1.8 : 0.0}]"
            set level [expr {$level + ($high ? -$step : $step)}]
            set step [expr {$step / 2}]
        }
    }
    return [join $lines \n]
}

proc offsets {value} {
    set result {}
    foreach comparator [model_blocks::comparators] {
        dict set result [lindex $comparator 0] $value
    }
    return $result
}

test thresholds-1 {trip points of +6 mV and -11 mV come back within the last step} -body {
    set offsets [offsets 0.006]
    dict set offsets thr_lo3 -0.011
    set result [model_blocks::threshold_fit [search_text $offsets]]
    list [expr {abs([dict get $result thr_hi1] - 0.131) < 0.0007}] \
         [expr {abs([dict get $result thr_lo3] + 0.136) < 0.0007}] \
         [expr {abs([dict get $result flash_thr0] + 0.244) < 0.0007}]
} -result {1 1 1}

test thresholds-2 {a search that only ever decided high finds no trip point} -body {
    model_blocks::threshold_fit [search_text [dict replace [offsets 0.0] thr_hi2 -0.2]]
} -returnCodes error -match glob -result {*thr_hi2 found no trip point*}

test thresholds-3 {a comparator without a search fails} -body {
    set text [join [lsearch -all -inline -not [split [search_text [offsets 0.0]] \n] "model_search flash_thr1 *"] \n]
    model_blocks::threshold_fit $text
} -returnCodes error -match glob -result {*no search of flash_thr1*}

test thresholds-4 {a garbled search line fails} -body {
    model_blocks::threshold_fit "[search_text [offsets 0.0]]\nmodel_search thr_hi1 0.125 x 1.8"
} -returnCodes error -match glob -result {*unreadable line*}

file delete -force [file join [temporaryDirectory] model]
cleanupTests
