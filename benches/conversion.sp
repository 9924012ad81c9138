sar_adc conversion of eight levels, logic co-simulated

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_cosim.spice
.include $ROOT/benches/levels.inc
.include $ROOT/benches/decision_steps.inc

.control
save v(dvdd) v(avdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
+ v(xadc.topp) v(xadc.topn) v(xadc.xlogic.unknowns) v(xadc.xcomparator.xpreamp.tail)
tran 1n 9.4u 0 2n

* plain figures, from the first sampling instant on
meas tran topp_min_v min v(xadc.topp) from=1.5u to=9.4u
meas tran topn_min_v min v(xadc.topn) from=1.5u to=9.4u
let top_min_v = topp_min_v
if topn_min_v < topp_min_v
  let top_min_v = topn_min_v
end
print top_min_v
let tail_vsd = v(avdd) - v(xadc.xcomparator.xpreamp.tail)
meas tran tail_vsd_min_v min tail_vsd from=1.5u to=9.4u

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
