# Power of the routed sequencer at one corner, read for its leakage
read_liberty $::env(POWER_LIB)
read_db $::env(POWER_ODB)

set ::clock_tree_built 1
source $::env(POWER_SDC)
set_propagated_clock [all_clocks]

# Parasitics after the SDC, so its set_load is counted
read_spef $::env(POWER_SPEF)

report_power -digits 6
