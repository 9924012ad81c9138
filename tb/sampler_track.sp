sampler at the start of a track, after an input swing from one end of full scale to the other

.include $ROOT/cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* bias, powered up, for vcm and the preamplifier
vpd pd_source 0 0
rpd pd_source pd 50
xbias pd vref vbn vcm avdd 0 bias

* inputs at the centre of code 1019; the last conversion left each side's bottom plates at the
* other end of full scale, all on avss on side P and all on vref on side N
.param lsb={2*vref/1024} swing={(1019.5-512)*lsb}
vinp inp_source 0 {vref/2 + swing/2}
rinp inp_source vinp 100
vinn inn_source 0 {vref/2 - swing/2}
rinn inn_source vinn 100

* controls through kit buffers, as the logic drives them: the previous sampling instant at 250 ns,
* the track from 300 ns, the next sampling instant 281 ns later
vtsmp tsmp_source 0 pwl(0 {dvdd} 250n {dvdd} 251n 0 300n 0 301n {dvdd} 581n {dvdd} 582n 0)
rtsmp tsmp_source tsmp_in 50
xbuffer_tsmp tsmp_in 0 0 dvdd dvdd tsmp sky130_fd_sc_hd__buf_2
vsmp smp_source 0 pwl(0 0 300.5n 0 301.5n {dvdd} 581.5n {dvdd} 582.5n 0)
rsmp smp_source smp_in 50
xbuffer_smp smp_in 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
vsmp_b smp_b_source 0 pwl(0 {dvdd} 300.5n {dvdd} 301.5n 0 581.5n 0 582.5n {dvdd})
rsmp_b smp_b_source smp_b_in 50
xbuffer_smp_b smp_b_in 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__buf_2
cwire_tsmp tsmp 0 40f
cwire_smp smp 0 40f
cwire_smp_b smp_b 0 40f

* DAC drivers: side P pulled down and side N pulled up until the track starts, then all off
vdown_p down_p_source 0 pwl(0 {dvdd} 300n {dvdd} 301n 0)
rdown_p down_p_source down_p_in 50
xbuffer_down_p down_p_in 0 0 dvdd dvdd down_p sky130_fd_sc_hd__buf_2
vup_b_n up_b_n_source 0 pwl(0 0 300n 0 301n {dvdd})
rup_b_n up_b_n_source up_b_n_in 50
xbuffer_up_b_n up_b_n_in 0 0 dvdd dvdd up_b_n sky130_fd_sc_hd__buf_2
voff_b off_b 0 {dvdd}
voff off 0 0

xsampler vinp vinn vcm topp topn smp smp_b tsmp botp_17 botp_16 botp_15 botp_14 botp_13 botp_12
+ botp_11 botp_10 botp_9 botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0 botn_17
+ botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9 botn_8 botn_7 botn_6 botn_5 botn_4
+ botn_3 botn_2 botn_1 botn_0 avdd 0 sampler
xdac topp topn vref avdd 0 botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9
+ botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0 botn_17 botn_16 botn_15 botn_14
+ botn_13 botn_12 botn_11 botn_10 botn_9 botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1
+ botn_0 off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b off_b
+ off_b off_b off_b down_p down_p down_p down_p down_p down_p down_p down_p down_p down_p down_p
+ down_p down_p down_p down_p down_p down_p down_p up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n
+ up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n up_b_n off off off off off
+ off off off off off off off off off off off off off cdac

* next stage: the comparator with its latch in precharge
vlatch_clk latch_clk 0 0
xcomparator topn topp latch_clk vbn cmp cmp_b avdd 0 comparator

.control
save v(avdd) v(vcm) v(tsmp) v(topp) v(topn) v(vinp) v(vinn) v(xsampler.gate_n) v(xsampler.gate_p)
+ v(botp_17) v(botp_9) v(botp_1) v(botn_17) v(botn_9) v(botn_1) v(vref_source)
tran 0.1n 620n 0 0.2n

* edges of tsmp at the start of the track and at the sampling instant
meas tran supply avg v(avdd) from=290n to=580n
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
meas tran tracked when v(tsmp) = $&half rise=1 td=290n
meas tran sampled when v(tsmp) = $&half fall=1 td=500n
let settled = sampled - 1n

* highest and lowest plate through the track
meas tran topp_max max v(topp) from=290n to=$&sampled
meas tran topn_max max v(topn) from=290n to=$&sampled
meas tran topp_min min v(topp) from=290n to=$&sampled
meas tran topn_min min v(topn) from=290n to=$&sampled
let top_max_v = topp_max
if topn_max > topp_max
  let top_max_v = topn_max
end
let top_min_v = topp_min
if topn_min < topp_min
  let top_min_v = topn_min
end
let top_headroom_v = supply - top_max_v
print top_max_v top_min_v top_headroom_v

* input gates: slow to turn on, fast to turn off
meas tran gate_n_on when v(xsampler.gate_n) = $&high rise=1 td=290n
meas tran gate_p_on when v(xsampler.gate_p) = $&low fall=1 td=290n
meas tran gate_n_off when v(xsampler.gate_n) = $&low fall=1 td=$&sampled
meas tran gate_p_off when v(xsampler.gate_p) = $&high rise=1 td=$&sampled
meas tran gate_n_level find v(xsampler.gate_n) at=$&settled
meas tran gate_p_level find v(xsampler.gate_p) at=$&settled
let gate_n_on_ns = (gate_n_on - tracked) * 1e9
let gate_p_on_ns = (gate_p_on - tracked) * 1e9
let gate_n_off_ns = (gate_n_off - sampled) * 1e9
let gate_p_off_ns = (gate_p_off - sampled) * 1e9
let gate_n_drop_mv = (supply - gate_n_level) * 1000
let gate_p_rise_mv = gate_p_level * 1000
print gate_n_on_ns gate_p_on_ns gate_n_off_ns gate_p_off_ns gate_n_drop_mv gate_p_rise_mv

* tracking error 1 ns before the sampling instant, ahead of the charge of the opening switches, on
* the largest nodes and the LSB unit, and the top plates against each other and against vcm
meas tran reference_v find v(vref_source) at=$&settled
meas tran input_p find v(vinp) at=$&settled
meas tran input_n find v(vinn) at=$&settled
meas tran bottom_p17 find v(botp_17) at=$&settled
meas tran bottom_p9 find v(botp_9) at=$&settled
meas tran bottom_p1 find v(botp_1) at=$&settled
meas tran bottom_n17 find v(botn_17) at=$&settled
meas tran bottom_n9 find v(botn_9) at=$&settled
meas tran bottom_n1 find v(botn_1) at=$&settled
meas tran plate_p find v(topp) at=$&settled
meas tran plate_n find v(topn) at=$&settled
meas tran common find v(vcm) at=$&settled
let lsb_v = 2 * reference_v / 1024
let track_errors = vector(6)
let track_errors[0] = abs(bottom_p17 - input_p)
let track_errors[1] = abs(bottom_p9 - input_p)
let track_errors[2] = abs(bottom_p1 - input_p)
let track_errors[3] = abs(bottom_n17 - input_n)
let track_errors[4] = abs(bottom_n9 - input_n)
let track_errors[5] = abs(bottom_n1 - input_n)
let track_error_lsb = maximum(track_errors) / lsb_v
let top_difference_lsb = (plate_p - plate_n) / lsb_v
let top_common_lsb = ((plate_p + plate_n) / 2 - common) / lsb_v
print track_error_lsb top_difference_lsb top_common_lsb
.endc
.end
