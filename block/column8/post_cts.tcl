# column8 clock tree hook

# Read the constraints again, so that port budgets count from the built tree
if {![info exists ::env(COLUMN8_SDC)]} { error "post_cts.tcl: COLUMN8_SDC is not set" }
set ::clock_tree_built 1
read_sdc $::env(COLUMN8_SDC)
estimate_parasitics -placement

# Repair timing and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
