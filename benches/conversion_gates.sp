sar_adc conversion of eight levels, logic as transistors

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_gates.spice
.include $ROOT/benches/levels.inc

.control
save v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
+ i(vavdd) i(vdvdd) i(vvref)
tran 1n 9.4u

* power over seven whole conversions
meas tran i_avdd avg i(vavdd) from=2.2u to=9.2u
meas tran i_dvdd avg i(vdvdd) from=2.2u to=9.2u
meas tran i_vref avg i(vvref) from=2.2u to=9.2u
meas tran v_avdd avg v(avdd_source) from=2.2u to=9.2u
meas tran v_dvdd avg v(dvdd_source) from=2.2u to=9.2u
meas tran v_vref avg v(vref_source) from=2.2u to=9.2u
let power_uw = -(i_avdd * v_avdd + i_dvdd * v_dvdd + i_vref * v_vref) * 1e6
print power_uw

set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(dvdd) v(pd) v(valid) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5)
+ v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
.endc
.end
