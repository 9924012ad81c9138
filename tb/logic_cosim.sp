sar_logic co-simulation view with its port buffers, alone

.include build/logic/sar_logic_cosim.spice

.param dvdd=1.8

* supplies
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Vdvss dvss_source 0 0
Rdvss dvss_source dvss 1

* clock, power-down release at 300 ns, comparator pattern of period 3 cycles
Vclk clk_source 0 PULSE(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_source clk 50
Vpd pd_source 0 PWL(0 {dvdd} 300n {dvdd} 301n 0)
Rpd pd_source pd 50
Vcmp cmp_source 0 PULSE(0 {dvdd} 42.25n 1n 1n 61.5n 187.5n)
Rcmp cmp_source cmp 50

Xlogic clk pd cmp
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0
+ valid latch_clk tsmp smp smp_b
+ up_b_p_17 up_b_p_16 up_b_p_15 up_b_p_14 up_b_p_13 up_b_p_12 up_b_p_11 up_b_p_10 up_b_p_9 up_b_p_8 up_b_p_7 up_b_p_6 up_b_p_5 up_b_p_4 up_b_p_3 up_b_p_2 up_b_p_1 up_b_p_0
+ down_p_17 down_p_16 down_p_15 down_p_14 down_p_13 down_p_12 down_p_11 down_p_10 down_p_9 down_p_8 down_p_7 down_p_6 down_p_5 down_p_4 down_p_3 down_p_2 down_p_1 down_p_0
+ up_b_n_17 up_b_n_16 up_b_n_15 up_b_n_14 up_b_n_13 up_b_n_12 up_b_n_11 up_b_n_10 up_b_n_9 up_b_n_8 up_b_n_7 up_b_n_6 up_b_n_5 up_b_n_4 up_b_n_3 up_b_n_2 up_b_n_1 up_b_n_0
+ down_n_17 down_n_16 down_n_15 down_n_14 down_n_13 down_n_12 down_n_11 down_n_10 down_n_9 down_n_8 down_n_7 down_n_6 down_n_5 down_n_4 down_n_3 down_n_2 down_n_1 down_n_0
+ dvdd dvss sar_logic

* next stages
Cload0 data_9 0 20f
Cload1 data_8 0 20f
Cload2 data_7 0 20f
Cload3 data_6 0 20f
Cload4 data_5 0 20f
Cload5 data_4 0 20f
Cload6 data_3 0 20f
Cload7 data_2 0 20f
Cload8 data_1 0 20f
Cload9 data_0 0 20f
Cload10 valid 0 20f
Cload11 latch_clk 0 20f
Cload12 tsmp 0 20f
Cload13 smp 0 20f
Cload14 smp_b 0 20f
Cload15 up_b_p_17 0 20f
Cload16 up_b_p_16 0 20f
Cload17 up_b_p_15 0 20f
Cload18 up_b_p_14 0 20f
Cload19 up_b_p_13 0 20f
Cload20 up_b_p_12 0 20f
Cload21 up_b_p_11 0 20f
Cload22 up_b_p_10 0 20f
Cload23 up_b_p_9 0 20f
Cload24 up_b_p_8 0 20f
Cload25 up_b_p_7 0 20f
Cload26 up_b_p_6 0 20f
Cload27 up_b_p_5 0 20f
Cload28 up_b_p_4 0 20f
Cload29 up_b_p_3 0 20f
Cload30 up_b_p_2 0 20f
Cload31 up_b_p_1 0 20f
Cload32 up_b_p_0 0 20f
Cload33 down_p_17 0 20f
Cload34 down_p_16 0 20f
Cload35 down_p_15 0 20f
Cload36 down_p_14 0 20f
Cload37 down_p_13 0 20f
Cload38 down_p_12 0 20f
Cload39 down_p_11 0 20f
Cload40 down_p_10 0 20f
Cload41 down_p_9 0 20f
Cload42 down_p_8 0 20f
Cload43 down_p_7 0 20f
Cload44 down_p_6 0 20f
Cload45 down_p_5 0 20f
Cload46 down_p_4 0 20f
Cload47 down_p_3 0 20f
Cload48 down_p_2 0 20f
Cload49 down_p_1 0 20f
Cload50 down_p_0 0 20f
Cload51 up_b_n_17 0 20f
Cload52 up_b_n_16 0 20f
Cload53 up_b_n_15 0 20f
Cload54 up_b_n_14 0 20f
Cload55 up_b_n_13 0 20f
Cload56 up_b_n_12 0 20f
Cload57 up_b_n_11 0 20f
Cload58 up_b_n_10 0 20f
Cload59 up_b_n_9 0 20f
Cload60 up_b_n_8 0 20f
Cload61 up_b_n_7 0 20f
Cload62 up_b_n_6 0 20f
Cload63 up_b_n_5 0 20f
Cload64 up_b_n_4 0 20f
Cload65 up_b_n_3 0 20f
Cload66 up_b_n_2 0 20f
Cload67 up_b_n_1 0 20f
Cload68 up_b_n_0 0 20f
Cload69 down_n_17 0 20f
Cload70 down_n_16 0 20f
Cload71 down_n_15 0 20f
Cload72 down_n_14 0 20f
Cload73 down_n_13 0 20f
Cload74 down_n_12 0 20f
Cload75 down_n_11 0 20f
Cload76 down_n_10 0 20f
Cload77 down_n_9 0 20f
Cload78 down_n_8 0 20f
Cload79 down_n_7 0 20f
Cload80 down_n_6 0 20f
Cload81 down_n_5 0 20f
Cload82 down_n_4 0 20f
Cload83 down_n_3 0 20f
Cload84 down_n_2 0 20f
Cload85 down_n_1 0 20f
Cload86 down_n_0 0 20f

.options klu

.control
save v(dvdd) v(pd) v(valid) v(xlogic.unknowns) v(data_9) v(data_8) v(data_7) v(data_6) v(data_5) v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
tran 1n 5.5u

meas tran supply avg v(dvdd) from=100n to=5.4u
let half = supply / 2
meas tran unknowns_peak max v(xlogic.unknowns)
let cosim_unknowns = unknowns_peak gt half

* rising edges of valid
let high = v(valid) gt half
let valid_pulses = 0
let i = 1
while i lt length(high)
  if high[i] gt high[i - 1]
    let valid_pulses = valid_pulses + 1
  end
  let i = i + 1
end

* codes of the first two conversions, 20 ns into valid
let code_first = 0
let code_second = 0
let bit = 9
foreach node v(data_9) v(data_8) v(data_7) v(data_6) v(data_5) v(data_4) v(data_3) v(data_2) v(data_1) v(data_0)
  meas tran level_first find $node at=2.345u
  meas tran level_second find $node at=3.345u
  let code_first = code_first + (level_first gt half) * 2 ^ bit
  let code_second = code_second + (level_second gt half) * 2 ^ bit
  let bit = bit - 1
end

meas tran wake_s trig v(pd) val=half fall=1 targ v(valid) val=half rise=1
print cosim_unknowns valid_pulses code_first code_second
rusage all
.endc

.end
