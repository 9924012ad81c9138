bias start-up after a power-down release and after a slow supply ramp

* supplies through 1 ohm, bias and preamplifier on their own meters
vdd avdd_source 0 pwl(0 {vdd} 1 {vdd})
vmeter_bias avdd_source avdd_bias_meter 0
rbias avdd_bias_meter avdd_bias 1
vmeter_tail avdd_source avdd_tail_meter 0
rtail avdd_tail_meter avdd_tail 1
vvref vref_source 0 {vref}
vmeter_vref vref_source vref_meter 0
rvref vref_meter vref 10

* power-down released at 1 us, 50 ohm and 1 ns edges
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_source pd 50

xbias pd vref vbn vcm avdd_bias 0 bias

* loads: the preamplifier's tail with its inputs at vcm, and the two top plates, which the
* top-plate switches hold on vcm from power-down to the first track
rinp vcm inp 100
rinn vcm inn 100
xpreamp inp inn outp outn vbn avdd_tail 0 preamp
xtop_p vcm bottom sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1
xtop_n vcm bottom sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1

* bottom plates step from avss to the input common mode at 4 us, as at the first track after wake-up
vbottom bottom_source 0 pwl(0 0 4u 0 4.001u {vref/2})
rbottom bottom_source bottom 10

.control
save vcm pd i(vmeter_bias) i(vmeter_tail) i(vmeter_vref) avdd_source avdd_tail outp outn
tran 1n 6u

* the tail current is read as the drop across the preamplifier's loads, because the supply meter
* drifts by several percent at ss_cold with no change in any node
let drop = 2 * v(avdd_tail) - v(outp) - v(outn)
meas tran drop_final avg drop from=3.5u to=4u
meas tran tail_current avg i(vmeter_tail) from=3.5u to=4u
meas tran bias_final avg i(vmeter_bias) from=3.5u to=4u
meas tran vref_final avg i(vmeter_vref) from=3.5u to=4u
meas tran vcm_v avg v(vcm) from=3.5u to=4u
meas tran supply avg v(avdd_source) from=3.5u to=4u

* release: the tail current within 5% of its value before the kick, timed from the release; a bias
* that never starts leaves no drop across the loads, and then the whole 3 us window is printed
let early = time lt 4u
let outside = abs(drop - drop_final) gt (0.05 * drop_final)
let release_us = (vecmax(time * outside * early) - 1u) * 1e6
if drop_final lt 0.1
  let release_us = 3
end

* vcm back within 2 mV of its settled value after the kick
meas tran vcm_after avg v(vcm) from=5.5u to=6u
let late = time gt 4u
let off = abs(v(vcm) - vcm_after) gt 2m
let vcm_recover_ns = (vecmax(time * off * late) - 4u) * 1e9
let bias_uw = (abs(bias_final) * supply + abs(vref_final) * 1.2) * 1e6
let itail_ua = abs(tail_current) * 1e6
set supply_value = $&supply
set release_value = $&release_us

echo "vcm_v = $&vcm_v"
echo "bias_uw = $&bias_uw"
echo "itail_ua = $&itail_ua"
echo "release_us = $&release_us"
echo "vcm_recover_ns = $&vcm_recover_ns"

* supply ramp from 0 in 100 us with pd low, timed from the end of the ramp over a 6 us window
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vbottom[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 100u $supply_value 1 $supply_value ]
tran 10n 106u
let ramp_drop = 2 * v(avdd_tail) - v(outp) - v(outn)
meas tran ramp_final avg ramp_drop from=105u to=106u
let outside_ramp = abs(ramp_drop - ramp_final) gt (0.05 * ramp_final)
let ramp_us = (vecmax(time * outside_ramp) - 100u) * 1e6
if ramp_final lt 0.1
  let ramp_us = 6
end
echo "ramp_us = $&ramp_us"

let settle = $release_value
if ramp_us gt settle
  let settle = ramp_us
end
echo "settle_us = $&settle"
.endc
.end
