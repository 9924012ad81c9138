comparator offset and resolution, slow differential ramps across zero

.include cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through 1 ohm
vdd avdd_source 0 {vdd}
rdd avdd_source avdd 1

* bias, powered up
vpd pd_source 0 0
rpd pd_source pd 50
xbias pd vbp vcm avdd 0 bias

* 16 MHz clock through 50 ohm, 1 ns edges, high = evaluate
vclk clk_source 0 pulse(0 {vdd} 30n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50

* differential input about vcm: -10 mV to +10 mV over 6.4 us, then back
vramp ramp 0 pwl(0 -10m 1u -10m 7.4u 10m 8.4u 10m 14.8u -10m 15.8u -10m)
vhold hold ramp dc 0
vtoggle diff hold pulse(0 0 61.25n 0.1n 0.1n 62.4n 125n)
einp inp_source 0 poly(2) vcm 0 diff 0 0 1 0.5
einn inn_source 0 poly(2) vcm 0 diff 0 0 1 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

* top-plate capacitance of the DAC that drives the comparator
ctop_p inp 0 1.4p
ctop_n inn 0 1.4p

xdut inp inn clk vbp outp outn avdd 0 comparator

* next stage: the logic's port buffers
xbuf_p outp 0 0 avdd avdd sample_p sky130_fd_sc_hd__buf_2
xbuf_n outn 0 0 avdd avdd sample_n sky130_fd_sc_hd__buf_2

* resolution: the StrongARM outputs 80% of avdd apart, winner and loser within
* 10% of their rails; squared because a kink in max() or abs() stalls the time step
bsplit split 0 v = (v(xdut.xlatch.oa) - v(xdut.xlatch.ob)) ^ 2

.control
save clk diff outp outn split avdd
tran 0.2n 16u

meas tran supply avg v(avdd) from=1u to=2u
let split_level = (0.8 * supply) ^ 2
let half = 0.5 * supply
set half_level = $&half
set split_value = $&split_level

* offset from the input at the two flips; the half-steps cancel in the mean
meas tran t_up when v(outp) = $&half rise=1 td=1u
meas tran t_down when v(outp) = $&half fall=1 td=8.4u
meas tran diff_up find v(diff) at=$&t_up
meas tran diff_down find v(diff) at=$&t_down
let offset_mv = 1000 * (diff_up + diff_down) / 2
let hysteresis_mv = 1000 * (diff_up - diff_down)

* sign: outp high after the up ramp, low after the down ramp
meas tran outp_after_up find v(outp) at=8.3u
meas tran outn_after_up find v(outn) at=8.3u
meas tran outp_after_down find v(outp) at=15.7u
let sign_ok = (outp_after_up gt half) * (outn_after_up lt half) * (outp_after_down lt half)

echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "sign_ok = $&sign_ok"

* resolution: held at the threshold, 0.1 mV either side, flipping every decision
let threshold = (diff_up + diff_down) / 2
alter @vramp[pwl] = [ 0 0 1 0 ]
alter vhold dc = $&threshold
alter @vtoggle[pulse] = [ -0.1m 0.1m 61.25n 0.1n 0.1n 62.4n 125n ]
tran 0.2n 3.5u

let resolve = 0
let cycle = 17
while cycle le 52
  meas tran t_clk when v(clk) = $half_level rise=$&cycle
  meas tran t_win when v(split) = $split_value rise=$&cycle
  let delay = t_win - t_clk
  if delay gt resolve
    let resolve = delay
  end
  let cycle = cycle + 1
end
let resolve_ns = resolve * 1e9

echo "resolve_ns = $&resolve_ns"
.endc
.end
