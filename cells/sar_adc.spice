* sar_adc top level

.subckt sar_adc vinp vinn vref avdd avss dvdd dvss clk pd
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 valid

xbias pd vref vbn vcm avdd avss bias

xsampler vinp vinn vcm topp topn smp smp_b tsmp
+ botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9
+ botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0
+ botn_17 botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9
+ botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0
+ avdd avss sampler

xdac topp topn vref avdd avss
+ botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9
+ botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0
+ botn_17 botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9
+ botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0
+ up_b_p_17 up_b_p_16 up_b_p_15 up_b_p_14 up_b_p_13 up_b_p_12 up_b_p_11 up_b_p_10 up_b_p_9
+ up_b_p_8 up_b_p_7 up_b_p_6 up_b_p_5 up_b_p_4 up_b_p_3 up_b_p_2 up_b_p_1 up_b_p_0
+ down_p_17 down_p_16 down_p_15 down_p_14 down_p_13 down_p_12 down_p_11 down_p_10 down_p_9
+ down_p_8 down_p_7 down_p_6 down_p_5 down_p_4 down_p_3 down_p_2 down_p_1 down_p_0
+ up_b_n_17 up_b_n_16 up_b_n_15 up_b_n_14 up_b_n_13 up_b_n_12 up_b_n_11 up_b_n_10 up_b_n_9
+ up_b_n_8 up_b_n_7 up_b_n_6 up_b_n_5 up_b_n_4 up_b_n_3 up_b_n_2 up_b_n_1 up_b_n_0
+ down_n_17 down_n_16 down_n_15 down_n_14 down_n_13 down_n_12 down_n_11 down_n_10 down_n_9
+ down_n_8 down_n_7 down_n_6 down_n_5 down_n_4 down_n_3 down_n_2 down_n_1 down_n_0 cdac

* topn on the positive input, so cmp high means a positive residue
xcomparator topn topp latch_clk vbn cmp cmp_b avdd avss comparator

xlogic clk pd cmp
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 valid
+ latch_clk tsmp smp smp_b
+ up_b_p_17 up_b_p_16 up_b_p_15 up_b_p_14 up_b_p_13 up_b_p_12 up_b_p_11 up_b_p_10 up_b_p_9
+ up_b_p_8 up_b_p_7 up_b_p_6 up_b_p_5 up_b_p_4 up_b_p_3 up_b_p_2 up_b_p_1 up_b_p_0
+ down_p_17 down_p_16 down_p_15 down_p_14 down_p_13 down_p_12 down_p_11 down_p_10 down_p_9
+ down_p_8 down_p_7 down_p_6 down_p_5 down_p_4 down_p_3 down_p_2 down_p_1 down_p_0
+ up_b_n_17 up_b_n_16 up_b_n_15 up_b_n_14 up_b_n_13 up_b_n_12 up_b_n_11 up_b_n_10 up_b_n_9
+ up_b_n_8 up_b_n_7 up_b_n_6 up_b_n_5 up_b_n_4 up_b_n_3 up_b_n_2 up_b_n_1 up_b_n_0
+ down_n_17 down_n_16 down_n_15 down_n_14 down_n_13 down_n_12 down_n_11 down_n_10 down_n_9
+ down_n_8 down_n_7 down_n_6 down_n_5 down_n_4 down_n_3 down_n_2 down_n_1 down_n_0
+ dvdd dvss sar_logic

* wire loads, estimated from a 150 um x 120 um floorplan
cwire_vcm vcm avss 30f
cwire_vbn vbn avss 10f
cwire_cmp cmp dvss 8f
cwire_latch_clk latch_clk dvss 15f
cwire_tsmp tsmp dvss 40f
cwire_smp smp dvss 40f
cwire_smp_b smp_b dvss 40f
.ends
