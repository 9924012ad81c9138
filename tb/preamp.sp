preamplifier operating point, gain, input capacitance and noise

* supplies through 1 ohm, the preamplifier on its own meter
vdd avdd_source 0 {vdd}
rdd avdd_source avdd 1
vmeter avdd_source avdd_meter 0
rpre avdd_meter avdd_pre 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* bias, powered up
vpd pd_source 0 0
rpd pd_source pd 50
xbias pd vref vbn vcm avdd 0 bias

* differential input about vcm, 100 ohm each side, with a meter on the positive input
vdiff diff 0 dc 0 ac 1
einp inp_source 0 poly(2) vcm 0 diff 0 0 1 0.5
einn inn_source 0 poly(2) vcm 0 diff 0 0 1 -0.5
rinp inp_source inp_meter 100
vinput inp_meter inp 0
rinn inn_source inn 100

xdut inp inn outp outn vbn avdd_pre 0 preamp

* next stage: the latch in reset, with the comparator's wire loads
vclk clk 0 0
xload outp outn clk latch_p latch_n avdd 0 latch
cwire_p outp 0 5f
cwire_n outn 0 5f

.control
save avdd_pre outp outn xdut.tail vcm i(vmeter) i(vinput)
tran 2n 1u
meas tran itail avg i(vmeter) from=0.8u to=1u
let cm = (v(outp) + v(outn)) / 2
meas tran out_cm avg cm from=0.8u to=1u
meas tran tail_v avg v(xdut.tail) from=0.8u to=1u
meas tran vcm_v avg v(vcm) from=0.8u to=1u
let itail_ua = itail * 1e6
echo "itail_ua = $&itail_ua"
echo "tail_vds_v = $&tail_v"
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&vcm_v"

ac dec 20 1k 10G
let gain = abs(v(outp) - v(outn))
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=1k
let corner_db = gain_db - 3
meas ac bw when gain_db_curve = $&corner_db fall=1
let bw_mhz = bw / 1e6
let settle_ns = ln(1000) / (2 * 3.14159265 * bw) * 1e9

* each input carries half of the differential drive
let cin = abs(imag(i(vinput))) / (2 * 3.14159265 * frequency * 0.5)
meas ac cin_f find cin at=1e6
let cin_ff = cin_f * 1e15
echo "gain_db = $&gain_db"
set gain_value = $&gain_db
echo "bw_mhz = $&bw_mhz"
echo "settle_ns = $&settle_ns"
echo "cin_ff = $&cin_ff"

save all
noise v(outp, outn) vdiff dec 20 1k 100G
setplot noise2
let noise_uv = onoise_total / (10 ^ ($gain_value / 20)) * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
