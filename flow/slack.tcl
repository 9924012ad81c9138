set results $::env(RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
