comparator offset at the converter input, from the first decision after sampling on the DAC's top plates

.include $ROOT/cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vdd avdd_source 0 {vdd}
rdd avdd_source avdd 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* bias, powered up
vpd pd_source 0 0
rpd pd_source pd 50
xbias pd vref vbn vcm avdd 0 bias

* input on all bottom plates of a side through 100 ohm; it returns to the common mode after the
* sampling instant, as the reset to mid-scale does, so the top plates carry the attenuated input
vinp inp_source 0 pwl(0 {vref/2} 1 {vref/2})
vinn inn_source 0 pwl(0 {vref/2} 1 {vref/2})
rinp inp_source bottom_p 100
rinn inn_source bottom_n 100

* sampler with its input gates open, top-plate switches from a kit buffer, sampling instant at 300 ns
vtsmp tsmp_source 0 pwl(0 {dvdd} 300n {dvdd} 301n 0)
rtsmp tsmp_source tsmp_in 50
xbuffer_tsmp tsmp_in 0 0 dvdd dvdd tsmp sky130_fd_sc_hd__buf_2
vsmp smp_source 0 0
rsmp smp_source smp 50
vsmp_b smp_b_source 0 {dvdd}
rsmp_b smp_b_source smp_b 50
vsampled_p sampled_p 0 {vref/2}
vsampled_n sampled_n 0 {vref/2}
xsampler sampled_p sampled_n vcm topp topn smp smp_b tsmp bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n avdd 0 sampler

* DAC with every driver off, for its unit arrays and their parasitics at the corner
voff_b driver_off_b_source 0 {dvdd}
roff_b driver_off_b_source driver_off_b 50
voff driver_off_source 0 0
roff driver_off_source driver_off 50
xdac topp topn vref avdd 0 bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_p bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n bottom_n driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off_b driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off driver_off cdac

* latch clock from a kit buffer, one decision from 375 ns
vclk clk_source 0 pwl(0 0 375n 0 376n {dvdd} 406n {dvdd} 407n 0)
rclk clk_source clk_in 50
xbuffer_clk clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_2

* topn on the positive input, as in the converter, so outp is high for a positive input
xdut topn topp clk vbn outp outn avdd 0 comparator
xbuffer_p outp 0 0 avdd avdd sample_p sky130_fd_sc_hd__buf_2
xbuffer_n outn 0 0 avdd avdd sample_n sky130_fd_sc_hd__buf_2

* a second latch alone, from the preamplifier's output resistance, for the latch's own offset
vlatch_p latch_p_source 0 {vdd/2}
vlatch_n latch_n_source 0 {vdd/2}
rlatch_p latch_p_source latch_p 100k
rlatch_n latch_n_source latch_n 100k
clatch_p latch_p 0 5f
clatch_n latch_n 0 5f
xlatch_alone latch_p latch_n clk alone_p alone_n avdd 0 latch
xbuffer_alone_p alone_p 0 0 avdd avdd alone_sample_p sky130_fd_sc_hd__buf_2
xbuffer_alone_n alone_n 0 0 avdd avdd alone_sample_n sky130_fd_sc_hd__buf_2

* time points every 0.2 ns through the decision
vgrid grid 0 pwl(0 0 370n 0 370.2n 0 370.4n 0 370.6n 0 370.8n 0 371.0n 0 371.2n 0 371.4n 0 371.6n 0 371.8n 0 372.0n 0 372.2n 0 372.4n 0 372.6n 0 372.8n 0 373.0n 0 373.2n 0 373.4n 0 373.6n 0 373.8n 0 374.0n 0 374.2n 0 374.4n 0 374.6n 0 374.8n 0 375.0n 0 375.2n 0 375.4n 0 375.6n 0 375.8n 0 376.0n 0 376.2n 0 376.4n 0 376.6n 0 376.8n 0 377.0n 0 377.2n 0 377.4n 0 377.6n 0 377.8n 0 378.0n 0 378.2n 0 378.4n 0 378.6n 0 378.8n 0 379.0n 0 379.2n 0 379.4n 0 379.6n 0 379.8n 0 380.0n 0 380.2n 0 380.4n 0 380.6n 0 380.8n 0 381.0n 0 381.2n 0 381.4n 0 381.6n 0 381.8n 0 382.0n 0 382.2n 0 382.4n 0 382.6n 0 382.8n 0 383.0n 0 383.2n 0 383.4n 0 383.6n 0 383.8n 0 384.0n 0 384.2n 0 384.4n 0 384.6n 0 384.8n 0 385.0n 0 385.2n 0 385.4n 0 385.6n 0 385.8n 0 386.0n 0 386.2n 0 386.4n 0 386.6n 0 386.8n 0 387.0n 0 387.2n 0 387.4n 0 387.6n 0 387.8n 0 388.0n 0 388.2n 0 388.4n 0 388.6n 0 388.8n 0 389.0n 0 389.2n 0 389.4n 0 389.6n 0 389.8n 0 390.0n 0 390.2n 0 390.4n 0 390.6n 0 390.8n 0 391.0n 0 391.2n 0 391.4n 0 391.6n 0 391.8n 0 392.0n 0 392.2n 0 392.4n 0 392.6n 0 392.8n 0 393.0n 0 393.2n 0 393.4n 0 393.6n 0 393.8n 0 394.0n 0 394.2n 0 394.4n 0 394.6n 0 394.8n 0 395.0n 0 395.2n 0 395.4n 0 395.6n 0 395.8n 0 396.0n 0 396.2n 0 396.4n 0 396.6n 0 396.8n 0 397.0n 0 397.2n 0 397.4n 0 397.6n 0 397.8n 0 398.0n 0 398.2n 0 398.4n 0 398.6n 0 398.8n 0 399.0n 0 399.2n 0 399.4n 0 399.6n 0 399.8n 0 400.0n 0 400.2n 0 400.4n 0 400.6n 0 400.8n 0 401.0n 0 401.2n 0 401.4n 0 401.6n 0 401.8n 0 402.0n 0 402.2n 0 402.4n 0 402.6n 0 402.8n 0 403.0n 0 403.2n 0 403.4n 0 403.6n 0 403.8n 0 404.0n 0 404.2n 0 404.4n 0 404.6n 0 404.8n 0 405.0n 0 405.2n 0 405.4n 0 405.6n 0 405.8n 0 406.0n 0 406.2n 0 406.4n 0 406.6n 0 406.8n 0 407.0n 0 407.2n 0 407.4n 0 407.6n 0 407.8n 0 408.0n 0 408.2n 0 408.4n 0 408.6n 0 408.8n 0 409.0n 0 409.2n 0 409.4n 0 409.6n 0 409.8n 0 450n 0)
rgrid grid 0 1

* resolution: StrongARM outputs 80% of avdd apart; squared because a kink in abs() stalls the time step
bsplit split 0 v = (v(xdut.xlatch.oa) - v(xdut.xlatch.ob)) ^ 2

.control
save topp topn outp alone_p clk split xdut.mid_p xdut.mid_n avdd
let low = -8m
let high = 8m
let latch_low = -30m
let latch_high = 30m
let decided = 0
let alone = 0
let level_low = 0
let alone_low = 0
let cm = 0
let attenuation = 0
let top_low = 0
let step = 0

* preamplifier output common mode, for the latch alone
tran 0.5n 100n
meas tran mid_p_v find v(xdut.mid_p) at=95n
meas tran mid_n_v find v(xdut.mid_n) at=95n
let cm = (mid_p_v + mid_n_v) / 2
destroy all

* both ends first: the decisions there must differ, or the offset lies outside the search
foreach end 0 1
  if $end eq 0
    let trial = low
    let latch_trial = latch_low
  else
    let trial = high
    let latch_trial = latch_high
  end
  let a = 0.6 + trial / 2
  let b = 0.6 - trial / 2
  alter @vinp[pwl] = [ 0 $&a 330n $&a 331n 0.6 1 0.6 ]
  alter @vinn[pwl] = [ 0 $&b 330n $&b 331n 0.6 1 0.6 ]
  let la = cm + latch_trial / 2
  let lb = cm - latch_trial / 2
  alter vlatch_p dc = $&la
  alter vlatch_n dc = $&lb
  tran 0.5n 430n
  meas tran supply avg v(avdd) from=10n to=290n
  meas tran level find v(outp) at=425n
  meas tran level_alone find v(alone_p) at=425n
  meas tran top_p find v(topp) at=370n
  meas tran top_n find v(topn) at=370n
  if $end eq 0
    let level_low = level gt supply / 2
    let alone_low = level_alone gt supply / 2
    let top_low = top_n - top_p
  else
    let decided = (level gt supply / 2) ne level_low
    let alone = (level_alone gt supply / 2) ne alone_low
    let attenuation = ((top_n - top_p) - top_low) / (high - low)
  end
  destroy all
end

* bisection, both comparators in the same runs
let count = 0
while count lt 10
  let middle = (low + high) / 2
  let latch_middle = (latch_low + latch_high) / 2
  let a = 0.6 + middle / 2
  let b = 0.6 - middle / 2
  alter @vinp[pwl] = [ 0 $&a 330n $&a 331n 0.6 1 0.6 ]
  alter @vinn[pwl] = [ 0 $&b 330n $&b 331n 0.6 1 0.6 ]
  let la = cm + latch_middle / 2
  let lb = cm - latch_middle / 2
  alter vlatch_p dc = $&la
  alter vlatch_n dc = $&lb
  tran 0.5n 430n
  meas tran supply avg v(avdd) from=10n to=290n
  meas tran level find v(outp) at=425n
  meas tran level_alone find v(alone_p) at=425n
  if (level gt supply / 2) eq level_low
    let low = middle
  else
    let high = middle
  end
  if (level_alone gt supply / 2) eq alone_low
    let latch_low = latch_middle
  else
    let latch_high = latch_middle
  end
  destroy all
  let count = count + 1
end
let offset_mv = 1000 * (low + high) / 2
let latch_offset_mv = 1000 * (latch_low + latch_high) / 2

* resolution 0.1 mV either side of the threshold at the converter input
let resolve = 0
foreach side -1 1
  let trial = (low + high) / 2 + $side * 0.1m
  let a = 0.6 + trial / 2
  let b = 0.6 - trial / 2
  alter @vinp[pwl] = [ 0 $&a 330n $&a 331n 0.6 1 0.6 ]
  alter @vinn[pwl] = [ 0 $&b 330n $&b 331n 0.6 1 0.6 ]
  tran 0.5n 430n
  meas tran supply avg v(avdd) from=10n to=290n
  let half = supply / 2
  let split_level = (0.8 * supply) ^ 2
  meas tran t_clk when v(clk) = $&half rise=1
  meas tran t_split when v(split) = $&split_level rise=1
  let delay = t_split - t_clk
  if delay gt resolve
    let resolve = delay
  end
  destroy all
end
let resolve_ns = resolve * 1e9
let sign_ok = decided * alone

echo "offset_mv = $&offset_mv"
echo "latch_offset_mv = $&latch_offset_mv"
echo "attenuation = $&attenuation"
echo "latch_cm_v = $&cm"
echo "resolve_ns = $&resolve_ns"
echo "sign_ok = $&sign_ok"
.endc
.end
