sar_adc held in power-down with the clock running

.include $ROOT/cells/comparator.spice
.include $ROOT/cells/sar_adc.spice
.include $ROOT/build/logic/sar_logic_cosim.spice

.param vdd=1.8 dvdd=1.8 vref=1.2

* pd held high
vpd pd_source 0 {dvdd}

* full-scale input, the worst case for the open sampler
vinp inp_source 0 {vref}
vinn inn_source 0 0

.include $ROOT/benches/converter.inc

.control
save v(dvdd) i(vavdd) i(vvref) v(xadc.xlogic.unknowns) v(xadc.topp) v(xadc.topn)
tran 1n 3u

* average over the last 16 clock cycles
meas tran i_avdd avg i(vavdd) from=2u to=3u
meas tran i_vref avg i(vvref) from=2u to=3u
let ipd_na = (abs(i_avdd) + abs(i_vref)) * 1e9
print ipd_na

* top plates held at avss
meas tran topp_pd_v max v(xadc.topp) from=2u to=3u
meas tran topn_pd_v max v(xadc.topn) from=2u to=3u

meas tran unknowns_v max v(xadc.xlogic.unknowns) from=10n to=3u
meas tran dvdd_v avg v(dvdd) from=10n to=3u
let cosim_unknowns = unknowns_v gt dvdd_v / 2
print cosim_unknowns
.endc
.end
