# ---------------------------------------------------------------------------
# bench.tcl  environment and ngspice runs of command benches
# ---------------------------------------------------------------------------

namespace eval bench {
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The run's header, netlist, folder and supply from signoff's environment,
# as a dict. The folder gets the one-thread ngspice set-up.
proc bench::environment {} {
    global env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($key)] || $env($key) eq ""} {
            fail "$key is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not a number: $env(SIGNOFF_VDD)"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa"
        close $handle
    }
    return [dict create \
        header  [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] \
        folder  $folder \
        vdd     $env(SIGNOFF_VDD)]
}

# Writes DECK.sp in the folder, runs it in batch mode there with standard
# error apart, and returns what it printed.
proc bench::ngspice {folder deck text} {
    return [ngspice_wait [ngspice_start $folder $deck $text]]
}

# Writes the deck and starts ngspice on it in the background. Returns the
# job for ngspice_wait.
proc bench::ngspice_start {folder deck text} {
    set path [file join $folder $deck.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set log [file join $folder $deck.log]
    if {[catch {open "|sh -c {cd \"$folder\" && exec ngspice -b \"$path\" > \"$log\" 2> \"$log.err\"}" r} channel]} {
        fail "ngspice did not start on $deck.sp: $channel"
    }
    return [list $channel $deck $log]
}

# Waits for a job of ngspice_start and returns its log. A non-zero exit
# fails the bench.
proc bench::ngspice_wait {job} {
    lassign $job channel deck log
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $deck.sp: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    return $output
}

# ---------------------------------------------------------------------------
# Whole-core decks
# ---------------------------------------------------------------------------
# The parents of the leaf cells come from cells/, without their .include
# lines, because the leaves come from signoff's netlist. Returns the path
# of the file written in the folder.
proc bench::parents {root folder} {
    set path [file join $folder core_parents.spice]
    set out [open $path w]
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
    return $path
}

# Supply, static pins, references through 25 ohm and 2 nH, and the two
# phases at 10 MS/s through 50 ohm. With RAMP (s) above 0 the supply, the
# pins and the references rise together from 0 V over RAMP, as on a chip,
# and the phases start 10 ns after it; with 0 they are up at t = 0 and the
# phases start at 10 ns.
proc bench::core_sources {vdd {ramp 0}} {
    set lines {}
    foreach {name node value} [list vdd vdd $vdd vspeed speed $vdd vtrim0 trim0 0 \
                                    vtrim1 trim1 0 vtrim2 trim2 0 vtrim3 trim3 $vdd vimon imon 0.9] {
        lappend lines [bench::rising $name $node $value $ramp]
    }
    lappend lines "" [bench::rising vrefp_src vrefp_a 1.15 $ramp] \
        "lrefp     vrefp_a vrefp_b 2n" "rrefp     vrefp_b vrefp 25" \
        [bench::rising vrefn_src vrefn_a 0.65 $ramp] \
        "lrefn     vrefn_a vrefn_b 2n" "rrefn     vrefn_b vrefn 25" ""
    set first [format %.4gn [expr {($ramp + 10e-9) * 1e9}]]
    set second [format %.4gn [expr {($ramp + 60e-9) * 1e9}]]
    lappend lines "vphi1 phi1_src 0 pulse(0 $vdd $first 1n 1n 45n 100n)" \
        "vphi2 phi2_src 0 pulse(0 $vdd $second 1n 1n 45n 100n)" \
        "rphi1 phi1_src phi1 50" "rphi2 phi2_src phi2 50" ""
    return [join $lines "\n"]
}

# A source at VALUE, or rising to it from 0 V over RAMP
proc bench::rising {name node value ramp} {
    if {$ramp > 0} {
        return [format "%-9s %-7s 0 pwl(0 0 %.4gn %s)" $name $node [expr {$ramp * 1e9}] $value]
    }
    return [format "%-9s %-7s 0 %s" $name $node $value]
}

# The core with no initial condition, for a deck whose supply rises from
# 0 V (core_sources with a ramp), as on a chip.
proc bench::core_instance {} {
    return "xcore vdd 0 vinp vinn vrefp vrefn phi1 phi2 speed trim0 trim1 trim2 trim3 imon
+ q1hi q1lo q2hi q2lo q3hi q3lo q4hi q4lo q5hi q5lo q6hi q6lo f0 f1 f2 lumpa_core
"
}
