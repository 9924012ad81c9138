sar_adc conversion of eight levels, logic co-simulated

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_cosim.spice
.include $ROOT/benches/levels.inc
.include $ROOT/benches/decision_steps.inc

* ngspice lowers trtol to 1 in a deck that holds an XSPICE device, which took half again as many
* time points here, so the default of 7 of the gate view is restored
.options xtrtol=7

.control
save v(dvdd) v(avdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
+ v(xadc.topp) v(xadc.topn) v(xadc.tsmp) v(xadc.vcm) v(xadc.xlogic.unknowns) v(xadc.xcomparator.xpreamp.tail)
+ v(vref_source) v(vinp) v(vinn) v(xadc.botp_17) v(xadc.botp_9) v(xadc.botp_1) v(xadc.botn_17) v(xadc.botn_9) v(xadc.botn_1)
tran 1n 9.4u 0 10n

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
meas tran avdd_v avg v(avdd) from=$&released to=9.4u
let top_headroom_v = avdd_v - top_max_v
let first_sample_us = sampled * 1e6
print first_sample_us top_min_v top_max_v top_headroom_v
meas tran tail_vds_min_v min v(xadc.xcomparator.xpreamp.tail) from=$&sampled to=9.4u

* tracking error 1 ns before the last sampling instant, ahead of the charge of the opening
* switches, on the largest nodes and the LSB unit
meas tran sampled_last when v(xadc.tsmp) = $&pd_half fall=8 td=$&released
let settled = sampled_last - 1n
meas tran reference_v find v(vref_source) at=$&settled
meas tran input_p find v(vinp) at=$&settled
meas tran input_n find v(vinn) at=$&settled
meas tran bottom_p17 find v(xadc.botp_17) at=$&settled
meas tran bottom_p9 find v(xadc.botp_9) at=$&settled
meas tran bottom_p1 find v(xadc.botp_1) at=$&settled
meas tran bottom_n17 find v(xadc.botn_17) at=$&settled
meas tran bottom_n9 find v(xadc.botn_9) at=$&settled
meas tran bottom_n1 find v(xadc.botn_1) at=$&settled
let track_errors = vector(6)
let track_errors[0] = abs(bottom_p17 - input_p)
let track_errors[1] = abs(bottom_p9 - input_p)
let track_errors[2] = abs(bottom_p1 - input_p)
let track_errors[3] = abs(bottom_n17 - input_n)
let track_errors[4] = abs(bottom_n9 - input_n)
let track_errors[5] = abs(bottom_n1 - input_n)
let track_error_lsb = maximum(track_errors) / (2 * reference_v / 1024)
print track_error_lsb

* unknowns latched by the co-simulation
meas tran unknowns_v max v(xadc.xlogic.unknowns) from=200n to=9.4u
meas tran dvdd_v avg v(dvdd) from=200n to=9.4u
let cosim_unknowns = unknowns_v gt dvdd_v / 2
print cosim_unknowns

set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)

* wake-up waveforms for the datasheet
write wake.raw v(pd) v(xadc.tsmp) v(valid) v(xadc.topp) v(xadc.topn) v(xadc.vcm)
.endc
.end
