# ---------------------------------------------------------------------------
# timing.tcl               final design timed at one corner
# ---------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_LIB} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name names no readable file"
        exit 1
    }
}

# Design and corner
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# Read the SDC ahead of the SPEF, because a load set after the parasitics is
# timed wrongly until they are read again.
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again so that the figures
# never rest on the SDC for them.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Checks
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
