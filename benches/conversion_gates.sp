sar_adc conversion of eight levels, logic as transistors

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_gates.spice
.include $ROOT/benches/levels.inc
.include $ROOT/benches/decision_steps.inc
.include $ROOT/benches/clock_steps.inc

.control
save v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
+ v(avdd) v(vref) i(vavdd) i(vdvdd) i(vvref)
tran 1n 9.4u 0 10n

* power into the pins over seven whole conversions
let power = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd) + v(vref) * i(vvref))
meas tran power_w avg power from=2.2u to=9.2u
let power_uw = power_w * 1e6
print power_uw

* the same power by pin
let avdd_power = -v(avdd) * i(vavdd)
let dvdd_power = -v(dvdd) * i(vdvdd)
let vref_power = -v(vref) * i(vvref)
meas tran avdd_w avg avdd_power from=2.2u to=9.2u
meas tran dvdd_w avg dvdd_power from=2.2u to=9.2u
meas tran vref_w avg vref_power from=2.2u to=9.2u
let avdd_uw = avdd_w * 1e6
let dvdd_uw = dvdd_w * 1e6
let vref_uw = vref_w * 1e6
print avdd_uw dvdd_uw vref_uw

set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
.endc
.end
