# ---------------------------------------------------------------------------
# sta.tcl  routed sequencer timing at one corner
# ---------------------------------------------------------------------------

# routed design
# Load one corner's Liberty a run, so that no corner's delays mix with
# another's through a generated clock or a shared latency.
read_db $::env(FLOW_ODB)
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_sdc $::env(FLOW_SDC)

# The SDC leaves the clock ideal for the flow's steps before the tree is
# built, so the routed tree's latency is turned on here.
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
report_parasitic_annotation -report_unannotated
