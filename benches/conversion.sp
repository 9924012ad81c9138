sar_adc conversion of eight levels, logic co-simulated

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_cosim.spice
.include $ROOT/benches/levels.inc
.include $ROOT/benches/decision_steps.inc

.control
save v(dvdd) v(avdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
+ v(xadc.topp) v(xadc.topn) v(xadc.tsmp) v(xadc.xlogic.unknowns) v(xadc.xcomparator.xpreamp.tail)
tran 1n 9.4u 0 2n

* plain figures: the lowest plate and the tail's headroom from the first sampling instant after the
* release, when the plates first hold a sample, and the highest plate from the release on
meas tran pd_supply avg v(dvdd) from=0 to=50n
let pd_half = pd_supply / 2
meas tran released when v(pd) = $&pd_half fall=1
meas tran sampled when v(xadc.tsmp) = $&pd_half fall=1 td=$&released
meas tran topp_min_v min v(xadc.topp) from=$&sampled to=9.4u
meas tran topn_min_v min v(xadc.topn) from=$&sampled to=9.4u
meas tran topp_max_v max v(xadc.topp) from=$&released to=9.4u
meas tran topn_max_v max v(xadc.topn) from=$&released to=9.4u
let top_min_v = topp_min_v
if topn_min_v < topp_min_v
  let top_min_v = topn_min_v
end
let top_max_v = topp_max_v
if topn_max_v > topp_max_v
  let top_max_v = topn_max_v
end
let first_sample_us = sampled * 1e6
print first_sample_us top_min_v top_max_v
meas tran tail_vds_min_v min v(xadc.xcomparator.xpreamp.tail) from=$&sampled to=9.4u

* unknowns latched by the co-simulation
meas tran unknowns_v max v(xadc.xlogic.unknowns) from=200n to=9.4u
meas tran dvdd_v avg v(dvdd) from=200n to=9.4u
let cosim_unknowns = unknowns_v gt dvdd_v / 2
print cosim_unknowns

set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
.endc
.end
