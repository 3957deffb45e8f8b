# ============================================================================
# report.tcl                   slack at both corners with a 5 % derate
# ============================================================================

read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(RESULTS)/6_final.sdc
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

# routed wires, estimated from the global route kept in the database
estimate_parasitics -global_routing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [worst_slack -max -corner $corner]"
  puts "hold_slack_${corner}_ns = [worst_slack -min -corner $corner]"
}
exit
