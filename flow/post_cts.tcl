# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): hold repair at both corners with the
# flow's HOLD_SLACK_MARGIN, then legal placement again
estimate_parasitics -placement
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
check_placement -verbose
