# ---------------------------------------------------------------------------
# constraint.sdc  clocks, ports and derates of the correction logic
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# Both phases are timed at 10 MS/s, the faster mode. phi2 rises half a period
# after phi1, so the delay lines that sample the phi2 registers on phi1 get
# the real 50 ns and the crossing stays timed (no clock groups).
set period       100.0
set phi1_rise      0.0
set phi1_fall     46.0
set phi2_rise     50.0
set phi2_fall     96.0

create_clock -name phi1 -period $period -waveform [list $phi1_rise $phi1_fall] [get_ports phi1]
create_clock -name phi2 -period $period -waveform [list $phi2_rise $phi2_fall] [get_ports phi2]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_input_transition 1.0 [get_ports {phi1 phi2}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Drivers, loads and derates
# ---------------------------------------------------------------------------
set odd_inputs  [get_ports {stage_hi[1] stage_hi[3] stage_hi[5] stage_lo[1] stage_lo[3] stage_lo[5] flash[*]}]
set even_inputs [get_ports {stage_hi[2] stage_hi[4] stage_hi[6] stage_lo[2] stage_lo[4] stage_lo[6]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n stage_hi[*] stage_lo[*] flash[*]}]
set_load 0.010 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Comparator inputs
# ---------------------------------------------------------------------------
# Each comparator latches just after its sampling phase falls, and its SR
# latch then holds the decision for a whole period. The odd stages and the
# flash are therefore launched by the fall of phi1 and captured at the next
# rise of phi1, and the even stages likewise on phi2.
set comparator_max 10.0
set comparator_min  1.0

set phi1_outside [at_mean_arrival phi1]
set phi2_outside [at_mean_arrival phi2]

set_input_delay {*}$phi1_outside -clock_fall -max $comparator_max $odd_inputs
set_input_delay {*}$phi1_outside -clock_fall -min $comparator_min $odd_inputs
set_input_delay {*}$phi2_outside -clock_fall -max $comparator_max $even_inputs
set_input_delay {*}$phi2_outside -clock_fall -min $comparator_min $even_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# code, valid and error are read on the next rise of phi1.
set_output_delay {*}$phi1_outside -max 20.0 $outputs
set_output_delay {*}$phi1_outside -min  0.0 $outputs

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------
# rst_n is released with no relation to either phase, so recovery and removal
# against a clock edge would time a relation that does not exist. Its paths
# are bounded instead, so that the release reaches every register within one
# tenth of a period, and its removal checks are cut. The input delay only
# gives the port a clock, and the bound replaces the check that it implies.
set_input_delay 0.0 -clock phi1 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
