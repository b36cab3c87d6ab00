# one corner of the routed design: BABRIX_DESIGN, BABRIX_SPEF, BABRIX_LIBERTY and BABRIX_SDC from the caller
read_db $::env(BABRIX_DESIGN)
read_liberty $::env(BABRIX_LIBERTY)
read_spef $::env(BABRIX_SPEF)

# The SDC sets the selects' load after the SPEF, and OpenSTA times a later load wrongly until the SPEF is
# read again.
set ::clock_tree_built 1
read_sdc $::env(BABRIX_SDC)
read_spef $::env(BABRIX_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
if {![check_setup -verbose]} {
    error "the constraints leave paths unchecked"
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
