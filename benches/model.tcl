#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl  sine-histogram linearity of the real-number model
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts sine_histogram.tcl]
set bench::name model

set run     [bench::environment]
set header  [dict get $run header]
set netlist [dict get $run netlist]
set workdir [dict get $run folder]
set vdd     [dict get $run vdd]
set seed    [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
if {[catch {
    set parameters [model_blocks::measure $header $netlist $workdir $vdd 1]
} message]} {
    bench::fail $message
}
dict set parameters seed $seed
model_blocks::report $parameters

# ---------------------------------------------------------------------------
# Sine records
# ---------------------------------------------------------------------------
# The histogram takes 65,536 conversions of an odd number of cycles, so the
# record is coherent, 2% over the full scale of the measured reference.
# SNDR takes its own record 0.5 dB below full scale, because the clipped
# peaks of the first would count as distortion.
set vref [dict get $parameters vref]
set path [file join $workdir model_parameters.txt]
if {[catch {
    model_fit::write_parameters $path $parameters
    set codes_path [model_blocks::run_model $root $workdir $path \
        [list +sine=65536,4099,[format %.6f [expr {1.02 * $vref}]]] model_histogram.txt]
    set codes [sinehist::read_codes $codes_path 8]
    set unreached [model_fit::unreached $codes 8]
} message]} {
    bench::fail $message
}

# A converter whose sine never reaches an end code has missing codes there,
# and the histogram, which sets offset and amplitude from the end codes,
# gives no DNL.
if {[catch {sinehist::histogram $codes 8} linearity]} {
    if {$unreached == 0} {
        bench::fail $linearity
    }
    puts "model: $unreached codes never reached, so no DNL ($linearity)"
    set linearity [dict create missing_codes $unreached]
}

if {[catch {
    set codes_path [model_blocks::run_model $root $workdir $path \
        [list +sine=16384,1031,[format %.6f [expr {pow(10, -0.5 / 20) * $vref}]]] model_sine.txt]
    set sndr [sinehist::sndr_db [sinehist::read_codes $codes_path 8] 8]
} message]} {
    bench::fail $message
}

if {[dict exists $linearity dnl_lsb]} {
    puts [format "dnl_lsb = %.4f" [dict get $linearity dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $linearity inl_lsb]]
}
puts "missing_codes = [dict get $linearity missing_codes]"
puts [format "sndr_db = %.2f" $sndr]
exit 0
