# ---------------------------------------------------------------------------
# timing.tcl  routed timing at one Liberty corner
# ---------------------------------------------------------------------------
set corner  $::env(LUMPA_CORNER)
set folder  $::env(LUMPA_TIMING_DIR)
set spef    $folder/$corner.spef

# ---------------------------------------------------------------------------
# Design and parasitics
# ---------------------------------------------------------------------------
read_liberty $::env(LUMPA_LIBERTY)
read_db $::env(LUMPA_ODB)

extract_parasitics -ext_model_file $::env(LUMPA_RCX_RULES)
write_spef $spef
read_spef $spef

# The SDC picks its reference registers from the tree, and a load that it
# sets takes effect only when the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(LUMPA_SDC)
read_spef $spef

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
sta::redirect_file_begin $folder/$corner.rpt
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay max -from [get_clocks phi2] -to [get_clocks phi1] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# A worst slack of infinity means that no path was timed at all, which
# must never read as a pass.
set figures [open $folder/$corner.figures w]
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        error "no $side path was timed at the $corner corner"
    }
    puts $figures [format "%s = %.3f" $name $slack]
}
close $figures
