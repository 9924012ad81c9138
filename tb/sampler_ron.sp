sampler on-resistance against input voltage, and its top-plate switches at vcm

* supplies and gate drive
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vavss avss 0 0
vsmp smp_src 0 {dvdd}
rsmp smp_src smp 50
vsmpb smpb_src 0 0
rsmpb smpb_src smp_b 50
vtsmp tsmp_src 0 {dvdd}
rtsmp tsmp_src tsmp 50

* vcm at its nominal level, standing in for the bias output, and both top plates on meters
.param common=0.955
vvcm vcm 0 {common}
vtopp topp 0 {common}
vtopn topn 0 {common}

* inputs
vin vinp_src 0 {vref/2}
rin vinp_src vinp 100
vinn vinn_src 0 {vref/2}
rinn vinn_src vinn 100

* 1 mV across the 128-unit gate and the one-leg gate
ebig big_src 0 vinp 0 1
vbig big_src botp_17 1m
eleg leg_src 0 vinp 0 1
vleg leg_src botp_0 1m

xsampler vinp vinn vcm topp topn smp smp_b tsmp
+ botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9
+ botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0
+ botn_17 botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9
+ botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0
+ avdd avss sampler

.control
dc vin 0 1.2 0.01
let ron = -1m / i(vbig)
let ronleg = -1m / i(vleg)
wrdata ron.txt ron ronleg

* even part about mid-range, index 60 is 0.6 V
let middle = 60
let worst = 0
let worstleg = 0
let k = 0
while k <= middle
  let even = abs((ron[middle + k] + ron[middle - k]) / 2 - ron[middle])
  let evenleg = abs((ronleg[middle + k] + ronleg[middle - k]) / 2 - ronleg[middle])
  if even > worst
    let worst = even
  end
  if evenleg > worstleg
    let worstleg = evenleg
  end
  let k = k + 1
end

let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_even_ohm = worst
let ron_leg_max_ohm = vecmax(ronleg)
let ron_leg_min_ohm = vecmin(ronleg)
let ron_leg_even_ohm = worstleg
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_even_ohm = $&ron_even_ohm"
echo "ron_leg_max_ohm = $&ron_leg_max_ohm"
echo "ron_leg_min_ohm = $&ron_leg_min_ohm"
echo "ron_leg_even_ohm = $&ron_leg_even_ohm"

* top-plate switches closed: both plates 1 mV above vcm, then 1 mV apart about it
alter vtopp dc = 0.956
alter vtopn dc = 0.956
op
let ron_top_vcm_ohm = 1m / abs(i(vtopp))
set ron_vcm_value = $&ron_top_vcm_ohm
echo "ron_top_vcm_ohm = $&ron_top_vcm_ohm"
alter vtopp dc = 0.9555
alter vtopn dc = 0.9545
op
let short_current = abs(i(vtopp)) - 0.5m / $ron_vcm_value
let ron_top_short_ohm = 1m / short_current
echo "ron_top_short_ohm = $&ron_top_short_ohm"

* top-plate switches open, the plates 0.55 V either side of vcm as after the reset at full scale
alter vtsmp dc = 0
alter vtopp dc = 1.505
alter vtopn dc = 0.405
op
let leak_top_p_na = abs(i(vtopp)) * 1e9
let leak_top_n_na = abs(i(vtopn)) * 1e9
echo "leak_top_p_na = $&leak_top_p_na"
echo "leak_top_n_na = $&leak_top_n_na"
.endc
.end
