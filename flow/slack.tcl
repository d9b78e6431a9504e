source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK AT EACH CORNER
# Setup and recovery are the -max checks, hold and removal the -min ones.
foreach corner {slow fast} {
  set worst [expr {min([worst_slack -corner $corner -max], [worst_slack -corner $corner -min])}]
  puts "worst_$corner $worst"
}
