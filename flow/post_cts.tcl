# Port delays count from the built tree, so the constraints are read again before repair. The port loads
# are set anew, so the parasitics are estimated again too.
set ::clock_tree_built 1
source $::env(DAC_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
