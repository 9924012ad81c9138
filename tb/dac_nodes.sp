capacitor DAC steps, settling and reference charge per node

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the sampler drives the bottom plates; a configuration that lists it simulates its own
.include ../build/cells/sampler.spice

* supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1
vavss avss 0 0
vdvss dvss 0 0
vvref vref_src 0 {vref}
rvref vref_src reference 10

* inputs at mid-scale, vcm standing in for the bias output at its 0.9 to 1.0 V
vinp vinp_src 0 {vref/2}
rinp vinp_src vinp 100
vinn vinn_src 0 {vref/2}
rinn vinn_src vinn 100
vvcm vcm_src 0 0.95
rvcm vcm_src vcm 100

* preamplifier input, estimated
cloadp topp avss 20f
cloadn topn avss 20f

* controls through kit buffers, as the logic drives them
vtsmp tsmp_src 0 pwl(0 {dvdd} 100n {dvdd} 101n {0})
rtsmp tsmp_src tsmp_in 50
xbuf_tsmp tsmp_in dvss dvss dvdd dvdd tsmp sky130_fd_sc_hd__buf_2
vsmp smp_src 0 pwl(0 {dvdd} 102n {dvdd} 103n {0})
rsmp smp_src smp_in 50
xbuf_smp smp_in dvss dvss dvdd dvdd smp sky130_fd_sc_hd__buf_2
vsmp_b smp_b_src 0 pwl(0 {0} 102n {0} 103n {dvdd})
rsmp_b smp_b_src smp_b_in 50
xbuf_smp_b smp_b_in dvss dvss dvdd dvdd smp_b sky130_fd_sc_hd__buf_2
vup_b_p_17 up_b_p_17_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_p_17 up_b_p_17_src up_b_p_17_in 50
xbuf_up_b_p_17 up_b_p_17_in dvss dvss dvdd dvdd up_b_p_17 sky130_fd_sc_hd__buf_2
vup_b_p_16 up_b_p_16_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 225n {0} 226n {dvdd})
rup_b_p_16 up_b_p_16_src up_b_p_16_in 50
xbuf_up_b_p_16 up_b_p_16_in dvss dvss dvdd dvdd up_b_p_16 sky130_fd_sc_hd__buf_2
vup_b_p_15 up_b_p_15_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_p_15 up_b_p_15_src up_b_p_15_in 50
xbuf_up_b_p_15 up_b_p_15_in dvss dvss dvdd dvdd up_b_p_15 sky130_fd_sc_hd__buf_2
vup_b_p_14 up_b_p_14_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 350n {0} 351n {dvdd})
rup_b_p_14 up_b_p_14_src up_b_p_14_in 50
xbuf_up_b_p_14 up_b_p_14_in dvss dvss dvdd dvdd up_b_p_14 sky130_fd_sc_hd__buf_2
vup_b_p_13 up_b_p_13_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_p_13 up_b_p_13_src up_b_p_13_in 50
xbuf_up_b_p_13 up_b_p_13_in dvss dvss dvdd dvdd up_b_p_13 sky130_fd_sc_hd__buf_2
vup_b_p_12 up_b_p_12_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 475n {0} 476n {dvdd})
rup_b_p_12 up_b_p_12_src up_b_p_12_in 50
xbuf_up_b_p_12 up_b_p_12_in dvss dvss dvdd dvdd up_b_p_12 sky130_fd_sc_hd__buf_2
vup_b_p_11 up_b_p_11_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_p_11 up_b_p_11_src up_b_p_11_in 50
xbuf_up_b_p_11 up_b_p_11_in dvss dvss dvdd dvdd up_b_p_11 sky130_fd_sc_hd__buf_2
vup_b_p_10 up_b_p_10_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 600n {0} 601n {dvdd})
rup_b_p_10 up_b_p_10_src up_b_p_10_in 50
xbuf_up_b_p_10 up_b_p_10_in dvss dvss dvdd dvdd up_b_p_10 sky130_fd_sc_hd__buf_2
vup_b_p_9 up_b_p_9_src 0 pwl(0 {dvdd} 162.5n {dvdd} 163.5n {0})
rup_b_p_9 up_b_p_9_src up_b_p_9_in 50
xbuf_up_b_p_9 up_b_p_9_in dvss dvss dvdd dvdd up_b_p_9 sky130_fd_sc_hd__buf_2
vup_b_p_8 up_b_p_8_src 0 dc {dvdd}
rup_b_p_8 up_b_p_8_src up_b_p_8_in 50
xbuf_up_b_p_8 up_b_p_8_in dvss dvss dvdd dvdd up_b_p_8 sky130_fd_sc_hd__buf_2
vup_b_p_7 up_b_p_7_src 0 pwl(0 {dvdd} 287.5n {dvdd} 288.5n {0})
rup_b_p_7 up_b_p_7_src up_b_p_7_in 50
xbuf_up_b_p_7 up_b_p_7_in dvss dvss dvdd dvdd up_b_p_7 sky130_fd_sc_hd__buf_2
vup_b_p_6 up_b_p_6_src 0 dc {dvdd}
rup_b_p_6 up_b_p_6_src up_b_p_6_in 50
xbuf_up_b_p_6 up_b_p_6_in dvss dvss dvdd dvdd up_b_p_6 sky130_fd_sc_hd__buf_2
vup_b_p_5 up_b_p_5_src 0 pwl(0 {dvdd} 412.5n {dvdd} 413.5n {0})
rup_b_p_5 up_b_p_5_src up_b_p_5_in 50
xbuf_up_b_p_5 up_b_p_5_in dvss dvss dvdd dvdd up_b_p_5 sky130_fd_sc_hd__buf_2
vup_b_p_4 up_b_p_4_src 0 dc {dvdd}
rup_b_p_4 up_b_p_4_src up_b_p_4_in 50
xbuf_up_b_p_4 up_b_p_4_in dvss dvss dvdd dvdd up_b_p_4 sky130_fd_sc_hd__buf_2
vup_b_p_3 up_b_p_3_src 0 pwl(0 {dvdd} 537.5n {dvdd} 538.5n {0})
rup_b_p_3 up_b_p_3_src up_b_p_3_in 50
xbuf_up_b_p_3 up_b_p_3_in dvss dvss dvdd dvdd up_b_p_3 sky130_fd_sc_hd__buf_2
vup_b_p_2 up_b_p_2_src 0 dc {dvdd}
rup_b_p_2 up_b_p_2_src up_b_p_2_in 50
xbuf_up_b_p_2 up_b_p_2_in dvss dvss dvdd dvdd up_b_p_2 sky130_fd_sc_hd__buf_2
vup_b_p_1 up_b_p_1_src 0 pwl(0 {dvdd} 662.5n {dvdd} 663.5n {0})
rup_b_p_1 up_b_p_1_src up_b_p_1_in 50
xbuf_up_b_p_1 up_b_p_1_in dvss dvss dvdd dvdd up_b_p_1 sky130_fd_sc_hd__buf_2
vup_b_p_0 up_b_p_0_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_p_0 up_b_p_0_src up_b_p_0_in 50
xbuf_up_b_p_0 up_b_p_0_in dvss dvss dvdd dvdd up_b_p_0 sky130_fd_sc_hd__buf_2
vdown_p_17 down_p_17_src 0 dc {0}
rdown_p_17 down_p_17_src down_p_17_in 50
xbuf_down_p_17 down_p_17_in dvss dvss dvdd dvdd down_p_17 sky130_fd_sc_hd__buf_2
vdown_p_16 down_p_16_src 0 pwl(0 {0} 225n {0} 226n {dvdd})
rdown_p_16 down_p_16_src down_p_16_in 50
xbuf_down_p_16 down_p_16_in dvss dvss dvdd dvdd down_p_16 sky130_fd_sc_hd__buf_2
vdown_p_15 down_p_15_src 0 dc {0}
rdown_p_15 down_p_15_src down_p_15_in 50
xbuf_down_p_15 down_p_15_in dvss dvss dvdd dvdd down_p_15 sky130_fd_sc_hd__buf_2
vdown_p_14 down_p_14_src 0 pwl(0 {0} 350n {0} 351n {dvdd})
rdown_p_14 down_p_14_src down_p_14_in 50
xbuf_down_p_14 down_p_14_in dvss dvss dvdd dvdd down_p_14 sky130_fd_sc_hd__buf_2
vdown_p_13 down_p_13_src 0 dc {0}
rdown_p_13 down_p_13_src down_p_13_in 50
xbuf_down_p_13 down_p_13_in dvss dvss dvdd dvdd down_p_13 sky130_fd_sc_hd__buf_2
vdown_p_12 down_p_12_src 0 pwl(0 {0} 475n {0} 476n {dvdd})
rdown_p_12 down_p_12_src down_p_12_in 50
xbuf_down_p_12 down_p_12_in dvss dvss dvdd dvdd down_p_12 sky130_fd_sc_hd__buf_2
vdown_p_11 down_p_11_src 0 dc {0}
rdown_p_11 down_p_11_src down_p_11_in 50
xbuf_down_p_11 down_p_11_in dvss dvss dvdd dvdd down_p_11 sky130_fd_sc_hd__buf_2
vdown_p_10 down_p_10_src 0 pwl(0 {0} 600n {0} 601n {dvdd})
rdown_p_10 down_p_10_src down_p_10_in 50
xbuf_down_p_10 down_p_10_in dvss dvss dvdd dvdd down_p_10 sky130_fd_sc_hd__buf_2
vdown_p_9 down_p_9_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 162.5n {dvdd} 163.5n {0})
rdown_p_9 down_p_9_src down_p_9_in 50
xbuf_down_p_9 down_p_9_in dvss dvss dvdd dvdd down_p_9 sky130_fd_sc_hd__buf_2
vdown_p_8 down_p_8_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_p_8 down_p_8_src down_p_8_in 50
xbuf_down_p_8 down_p_8_in dvss dvss dvdd dvdd down_p_8 sky130_fd_sc_hd__buf_2
vdown_p_7 down_p_7_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 287.5n {dvdd} 288.5n {0})
rdown_p_7 down_p_7_src down_p_7_in 50
xbuf_down_p_7 down_p_7_in dvss dvss dvdd dvdd down_p_7 sky130_fd_sc_hd__buf_2
vdown_p_6 down_p_6_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_p_6 down_p_6_src down_p_6_in 50
xbuf_down_p_6 down_p_6_in dvss dvss dvdd dvdd down_p_6 sky130_fd_sc_hd__buf_2
vdown_p_5 down_p_5_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 412.5n {dvdd} 413.5n {0})
rdown_p_5 down_p_5_src down_p_5_in 50
xbuf_down_p_5 down_p_5_in dvss dvss dvdd dvdd down_p_5 sky130_fd_sc_hd__buf_2
vdown_p_4 down_p_4_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_p_4 down_p_4_src down_p_4_in 50
xbuf_down_p_4 down_p_4_in dvss dvss dvdd dvdd down_p_4 sky130_fd_sc_hd__buf_2
vdown_p_3 down_p_3_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 537.5n {dvdd} 538.5n {0})
rdown_p_3 down_p_3_src down_p_3_in 50
xbuf_down_p_3 down_p_3_in dvss dvss dvdd dvdd down_p_3 sky130_fd_sc_hd__buf_2
vdown_p_2 down_p_2_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_p_2 down_p_2_src down_p_2_in 50
xbuf_down_p_2 down_p_2_in dvss dvss dvdd dvdd down_p_2 sky130_fd_sc_hd__buf_2
vdown_p_1 down_p_1_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 662.5n {dvdd} 663.5n {0})
rdown_p_1 down_p_1_src down_p_1_in 50
xbuf_down_p_1 down_p_1_in dvss dvss dvdd dvdd down_p_1 sky130_fd_sc_hd__buf_2
vdown_p_0 down_p_0_src 0 dc {0}
rdown_p_0 down_p_0_src down_p_0_in 50
xbuf_down_p_0 down_p_0_in dvss dvss dvdd dvdd down_p_0 sky130_fd_sc_hd__buf_2
vup_b_n_17 up_b_n_17_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 162.5n {0} 163.5n {dvdd})
rup_b_n_17 up_b_n_17_src up_b_n_17_in 50
xbuf_up_b_n_17 up_b_n_17_in dvss dvss dvdd dvdd up_b_n_17 sky130_fd_sc_hd__buf_2
vup_b_n_16 up_b_n_16_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_n_16 up_b_n_16_src up_b_n_16_in 50
xbuf_up_b_n_16 up_b_n_16_in dvss dvss dvdd dvdd up_b_n_16 sky130_fd_sc_hd__buf_2
vup_b_n_15 up_b_n_15_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 287.5n {0} 288.5n {dvdd})
rup_b_n_15 up_b_n_15_src up_b_n_15_in 50
xbuf_up_b_n_15 up_b_n_15_in dvss dvss dvdd dvdd up_b_n_15 sky130_fd_sc_hd__buf_2
vup_b_n_14 up_b_n_14_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_n_14 up_b_n_14_src up_b_n_14_in 50
xbuf_up_b_n_14 up_b_n_14_in dvss dvss dvdd dvdd up_b_n_14 sky130_fd_sc_hd__buf_2
vup_b_n_13 up_b_n_13_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 412.5n {0} 413.5n {dvdd})
rup_b_n_13 up_b_n_13_src up_b_n_13_in 50
xbuf_up_b_n_13 up_b_n_13_in dvss dvss dvdd dvdd up_b_n_13 sky130_fd_sc_hd__buf_2
vup_b_n_12 up_b_n_12_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_n_12 up_b_n_12_src up_b_n_12_in 50
xbuf_up_b_n_12 up_b_n_12_in dvss dvss dvdd dvdd up_b_n_12 sky130_fd_sc_hd__buf_2
vup_b_n_11 up_b_n_11_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0} 537.5n {0} 538.5n {dvdd})
rup_b_n_11 up_b_n_11_src up_b_n_11_in 50
xbuf_up_b_n_11 up_b_n_11_in dvss dvss dvdd dvdd up_b_n_11 sky130_fd_sc_hd__buf_2
vup_b_n_10 up_b_n_10_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_n_10 up_b_n_10_src up_b_n_10_in 50
xbuf_up_b_n_10 up_b_n_10_in dvss dvss dvdd dvdd up_b_n_10 sky130_fd_sc_hd__buf_2
vup_b_n_9 up_b_n_9_src 0 dc {dvdd}
rup_b_n_9 up_b_n_9_src up_b_n_9_in 50
xbuf_up_b_n_9 up_b_n_9_in dvss dvss dvdd dvdd up_b_n_9 sky130_fd_sc_hd__buf_2
vup_b_n_8 up_b_n_8_src 0 pwl(0 {dvdd} 225n {dvdd} 226n {0})
rup_b_n_8 up_b_n_8_src up_b_n_8_in 50
xbuf_up_b_n_8 up_b_n_8_in dvss dvss dvdd dvdd up_b_n_8 sky130_fd_sc_hd__buf_2
vup_b_n_7 up_b_n_7_src 0 dc {dvdd}
rup_b_n_7 up_b_n_7_src up_b_n_7_in 50
xbuf_up_b_n_7 up_b_n_7_in dvss dvss dvdd dvdd up_b_n_7 sky130_fd_sc_hd__buf_2
vup_b_n_6 up_b_n_6_src 0 pwl(0 {dvdd} 350n {dvdd} 351n {0})
rup_b_n_6 up_b_n_6_src up_b_n_6_in 50
xbuf_up_b_n_6 up_b_n_6_in dvss dvss dvdd dvdd up_b_n_6 sky130_fd_sc_hd__buf_2
vup_b_n_5 up_b_n_5_src 0 dc {dvdd}
rup_b_n_5 up_b_n_5_src up_b_n_5_in 50
xbuf_up_b_n_5 up_b_n_5_in dvss dvss dvdd dvdd up_b_n_5 sky130_fd_sc_hd__buf_2
vup_b_n_4 up_b_n_4_src 0 pwl(0 {dvdd} 475n {dvdd} 476n {0})
rup_b_n_4 up_b_n_4_src up_b_n_4_in 50
xbuf_up_b_n_4 up_b_n_4_in dvss dvss dvdd dvdd up_b_n_4 sky130_fd_sc_hd__buf_2
vup_b_n_3 up_b_n_3_src 0 dc {dvdd}
rup_b_n_3 up_b_n_3_src up_b_n_3_in 50
xbuf_up_b_n_3 up_b_n_3_in dvss dvss dvdd dvdd up_b_n_3 sky130_fd_sc_hd__buf_2
vup_b_n_2 up_b_n_2_src 0 pwl(0 {dvdd} 600n {dvdd} 601n {0})
rup_b_n_2 up_b_n_2_src up_b_n_2_in 50
xbuf_up_b_n_2 up_b_n_2_in dvss dvss dvdd dvdd up_b_n_2 sky130_fd_sc_hd__buf_2
vup_b_n_1 up_b_n_1_src 0 dc {dvdd}
rup_b_n_1 up_b_n_1_src up_b_n_1_in 50
xbuf_up_b_n_1 up_b_n_1_in dvss dvss dvdd dvdd up_b_n_1 sky130_fd_sc_hd__buf_2
vup_b_n_0 up_b_n_0_src 0 pwl(0 {dvdd} 104n {dvdd} 105n {0})
rup_b_n_0 up_b_n_0_src up_b_n_0_in 50
xbuf_up_b_n_0 up_b_n_0_in dvss dvss dvdd dvdd up_b_n_0 sky130_fd_sc_hd__buf_2
vdown_n_17 down_n_17_src 0 pwl(0 {0} 162.5n {0} 163.5n {dvdd})
rdown_n_17 down_n_17_src down_n_17_in 50
xbuf_down_n_17 down_n_17_in dvss dvss dvdd dvdd down_n_17 sky130_fd_sc_hd__buf_2
vdown_n_16 down_n_16_src 0 dc {0}
rdown_n_16 down_n_16_src down_n_16_in 50
xbuf_down_n_16 down_n_16_in dvss dvss dvdd dvdd down_n_16 sky130_fd_sc_hd__buf_2
vdown_n_15 down_n_15_src 0 pwl(0 {0} 287.5n {0} 288.5n {dvdd})
rdown_n_15 down_n_15_src down_n_15_in 50
xbuf_down_n_15 down_n_15_in dvss dvss dvdd dvdd down_n_15 sky130_fd_sc_hd__buf_2
vdown_n_14 down_n_14_src 0 dc {0}
rdown_n_14 down_n_14_src down_n_14_in 50
xbuf_down_n_14 down_n_14_in dvss dvss dvdd dvdd down_n_14 sky130_fd_sc_hd__buf_2
vdown_n_13 down_n_13_src 0 pwl(0 {0} 412.5n {0} 413.5n {dvdd})
rdown_n_13 down_n_13_src down_n_13_in 50
xbuf_down_n_13 down_n_13_in dvss dvss dvdd dvdd down_n_13 sky130_fd_sc_hd__buf_2
vdown_n_12 down_n_12_src 0 dc {0}
rdown_n_12 down_n_12_src down_n_12_in 50
xbuf_down_n_12 down_n_12_in dvss dvss dvdd dvdd down_n_12 sky130_fd_sc_hd__buf_2
vdown_n_11 down_n_11_src 0 pwl(0 {0} 537.5n {0} 538.5n {dvdd})
rdown_n_11 down_n_11_src down_n_11_in 50
xbuf_down_n_11 down_n_11_in dvss dvss dvdd dvdd down_n_11 sky130_fd_sc_hd__buf_2
vdown_n_10 down_n_10_src 0 dc {0}
rdown_n_10 down_n_10_src down_n_10_in 50
xbuf_down_n_10 down_n_10_in dvss dvss dvdd dvdd down_n_10 sky130_fd_sc_hd__buf_2
vdown_n_9 down_n_9_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_n_9 down_n_9_src down_n_9_in 50
xbuf_down_n_9 down_n_9_in dvss dvss dvdd dvdd down_n_9 sky130_fd_sc_hd__buf_2
vdown_n_8 down_n_8_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 225n {dvdd} 226n {0})
rdown_n_8 down_n_8_src down_n_8_in 50
xbuf_down_n_8 down_n_8_in dvss dvss dvdd dvdd down_n_8 sky130_fd_sc_hd__buf_2
vdown_n_7 down_n_7_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_n_7 down_n_7_src down_n_7_in 50
xbuf_down_n_7 down_n_7_in dvss dvss dvdd dvdd down_n_7 sky130_fd_sc_hd__buf_2
vdown_n_6 down_n_6_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 350n {dvdd} 351n {0})
rdown_n_6 down_n_6_src down_n_6_in 50
xbuf_down_n_6 down_n_6_in dvss dvss dvdd dvdd down_n_6 sky130_fd_sc_hd__buf_2
vdown_n_5 down_n_5_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_n_5 down_n_5_src down_n_5_in 50
xbuf_down_n_5 down_n_5_in dvss dvss dvdd dvdd down_n_5 sky130_fd_sc_hd__buf_2
vdown_n_4 down_n_4_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 475n {dvdd} 476n {0})
rdown_n_4 down_n_4_src down_n_4_in 50
xbuf_down_n_4 down_n_4_in dvss dvss dvdd dvdd down_n_4 sky130_fd_sc_hd__buf_2
vdown_n_3 down_n_3_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_n_3 down_n_3_src down_n_3_in 50
xbuf_down_n_3 down_n_3_in dvss dvss dvdd dvdd down_n_3 sky130_fd_sc_hd__buf_2
vdown_n_2 down_n_2_src 0 pwl(0 {0} 104n {0} 105n {dvdd} 600n {dvdd} 601n {0})
rdown_n_2 down_n_2_src down_n_2_in 50
xbuf_down_n_2 down_n_2_in dvss dvss dvdd dvdd down_n_2 sky130_fd_sc_hd__buf_2
vdown_n_1 down_n_1_src 0 pwl(0 {0} 104n {0} 105n {dvdd})
rdown_n_1 down_n_1_src down_n_1_in 50
xbuf_down_n_1 down_n_1_in dvss dvss dvdd dvdd down_n_1 sky130_fd_sc_hd__buf_2
vdown_n_0 down_n_0_src 0 dc {0}
rdown_n_0 down_n_0_src down_n_0_in 50
xbuf_down_n_0 down_n_0_in dvss dvss dvdd dvdd down_n_0 sky130_fd_sc_hd__buf_2

xsampler vinp vinn vcm topp topn smp smp_b tsmp botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9 botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0 botn_17 botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9 botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0 avdd avss sampler
xcdac topp topn reference avdd avss botp_17 botp_16 botp_15 botp_14 botp_13 botp_12 botp_11 botp_10 botp_9 botp_8 botp_7 botp_6 botp_5 botp_4 botp_3 botp_2 botp_1 botp_0 botn_17 botn_16 botn_15 botn_14 botn_13 botn_12 botn_11 botn_10 botn_9 botn_8 botn_7 botn_6 botn_5 botn_4 botn_3 botn_2 botn_1 botn_0 up_b_p_17 up_b_p_16 up_b_p_15 up_b_p_14 up_b_p_13 up_b_p_12 up_b_p_11 up_b_p_10 up_b_p_9 up_b_p_8 up_b_p_7 up_b_p_6 up_b_p_5 up_b_p_4 up_b_p_3 up_b_p_2 up_b_p_1 up_b_p_0 down_p_17 down_p_16 down_p_15 down_p_14 down_p_13 down_p_12 down_p_11 down_p_10 down_p_9 down_p_8 down_p_7 down_p_6 down_p_5 down_p_4 down_p_3 down_p_2 down_p_1 down_p_0 up_b_n_17 up_b_n_16 up_b_n_15 up_b_n_14 up_b_n_13 up_b_n_12 up_b_n_11 up_b_n_10 up_b_n_9 up_b_n_8 up_b_n_7 up_b_n_6 up_b_n_5 up_b_n_4 up_b_n_3 up_b_n_2 up_b_n_1 up_b_n_0 down_n_17 down_n_16 down_n_15 down_n_14 down_n_13 down_n_12 down_n_11 down_n_10 down_n_9 down_n_8 down_n_7 down_n_6 down_n_5 down_n_4 down_n_3 down_n_2 down_n_1 down_n_0 cdac

.control
save v(topp) v(topn) v(vref_src) i(vvref)
tran 1n 725n
let vd = v(topp) - v(topn)
meas tran reference find v(vref_src) at=1n
let lsb = reference / 512

* reset charge, from sampling to the bit-8 edge
meas tran qreset integ i(vvref) from=100n to=162.5n
let charge_reset_fc = -qreset * 1e15
echo "charge_reset_fc = $&charge_reset_fc"

* b8
meas tran before_b8 find vd at=162n
meas tran final_b8 find vd at=222.5n
let step_b8_mv = (final_b8 - before_b8) * 1e3
let gain_b8 = step_b8_mv / (256 * lsb * 1e3)
let error_b8 = abs(vd - final_b8)
meas tran crossing_b8 when error_b8 = {0.25 * lsb} cross=last from=162.5n to=222.5n
let settle_b8_ns = (crossing_b8 - 162.5n) * 1e9
meas tran q_b8 integ i(vvref) from=162.5n to=225n
let charge_b8_fc = -q_b8 * 1e15
echo "step_b8_mv = $&step_b8_mv"
echo "gain_b8 = $&gain_b8"
echo "settle_b8_ns = $&settle_b8_ns"
echo "charge_b8_fc = $&charge_b8_fc"

* b7
meas tran before_b7 find vd at=224.5n
meas tran final_b7 find vd at=285n
let step_b7_mv = (final_b7 - before_b7) * 1e3
let gain_b7 = step_b7_mv / (-128 * lsb * 1e3)
let error_b7 = abs(vd - final_b7)
meas tran crossing_b7 when error_b7 = {0.25 * lsb} cross=last from=225n to=285n
let settle_b7_ns = (crossing_b7 - 225n) * 1e9
meas tran q_b7 integ i(vvref) from=225n to=287.5n
let charge_b7_fc = -q_b7 * 1e15
echo "step_b7_mv = $&step_b7_mv"
echo "gain_b7 = $&gain_b7"
echo "settle_b7_ns = $&settle_b7_ns"
echo "charge_b7_fc = $&charge_b7_fc"

* b6
meas tran before_b6 find vd at=287n
meas tran final_b6 find vd at=347.5n
let step_b6_mv = (final_b6 - before_b6) * 1e3
let gain_b6 = step_b6_mv / (64 * lsb * 1e3)
let error_b6 = abs(vd - final_b6)
meas tran crossing_b6 when error_b6 = {0.25 * lsb} cross=last from=287.5n to=347.5n
let settle_b6_ns = (crossing_b6 - 287.5n) * 1e9
meas tran q_b6 integ i(vvref) from=287.5n to=350n
let charge_b6_fc = -q_b6 * 1e15
echo "step_b6_mv = $&step_b6_mv"
echo "gain_b6 = $&gain_b6"
echo "settle_b6_ns = $&settle_b6_ns"
echo "charge_b6_fc = $&charge_b6_fc"

* b5
meas tran before_b5 find vd at=349.5n
meas tran final_b5 find vd at=410n
let step_b5_mv = (final_b5 - before_b5) * 1e3
let gain_b5 = step_b5_mv / (-32 * lsb * 1e3)
let error_b5 = abs(vd - final_b5)
meas tran crossing_b5 when error_b5 = {0.25 * lsb} cross=last from=350n to=410n
let settle_b5_ns = (crossing_b5 - 350n) * 1e9
meas tran q_b5 integ i(vvref) from=350n to=412.5n
let charge_b5_fc = -q_b5 * 1e15
echo "step_b5_mv = $&step_b5_mv"
echo "gain_b5 = $&gain_b5"
echo "settle_b5_ns = $&settle_b5_ns"
echo "charge_b5_fc = $&charge_b5_fc"

* b4
meas tran before_b4 find vd at=412n
meas tran final_b4 find vd at=472.5n
let step_b4_mv = (final_b4 - before_b4) * 1e3
let gain_b4 = step_b4_mv / (16 * lsb * 1e3)
let error_b4 = abs(vd - final_b4)
meas tran crossing_b4 when error_b4 = {0.25 * lsb} cross=last from=412.5n to=472.5n
let settle_b4_ns = (crossing_b4 - 412.5n) * 1e9
meas tran q_b4 integ i(vvref) from=412.5n to=475n
let charge_b4_fc = -q_b4 * 1e15
echo "step_b4_mv = $&step_b4_mv"
echo "gain_b4 = $&gain_b4"
echo "settle_b4_ns = $&settle_b4_ns"
echo "charge_b4_fc = $&charge_b4_fc"

* b3
meas tran before_b3 find vd at=474.5n
meas tran final_b3 find vd at=535n
let step_b3_mv = (final_b3 - before_b3) * 1e3
let gain_b3 = step_b3_mv / (-8 * lsb * 1e3)
let error_b3 = abs(vd - final_b3)
meas tran crossing_b3 when error_b3 = {0.25 * lsb} cross=last from=475n to=535n
let settle_b3_ns = (crossing_b3 - 475n) * 1e9
meas tran q_b3 integ i(vvref) from=475n to=537.5n
let charge_b3_fc = -q_b3 * 1e15
echo "step_b3_mv = $&step_b3_mv"
echo "gain_b3 = $&gain_b3"
echo "settle_b3_ns = $&settle_b3_ns"
echo "charge_b3_fc = $&charge_b3_fc"

* b2
meas tran before_b2 find vd at=537n
meas tran final_b2 find vd at=597.5n
let step_b2_mv = (final_b2 - before_b2) * 1e3
let gain_b2 = step_b2_mv / (4 * lsb * 1e3)
let error_b2 = abs(vd - final_b2)
meas tran crossing_b2 when error_b2 = {0.25 * lsb} cross=last from=537.5n to=597.5n
let settle_b2_ns = (crossing_b2 - 537.5n) * 1e9
meas tran q_b2 integ i(vvref) from=537.5n to=600n
let charge_b2_fc = -q_b2 * 1e15
echo "step_b2_mv = $&step_b2_mv"
echo "gain_b2 = $&gain_b2"
echo "settle_b2_ns = $&settle_b2_ns"
echo "charge_b2_fc = $&charge_b2_fc"

* b1
meas tran before_b1 find vd at=599.5n
meas tran final_b1 find vd at=660n
let step_b1_mv = (final_b1 - before_b1) * 1e3
let gain_b1 = step_b1_mv / (-2 * lsb * 1e3)
let error_b1 = abs(vd - final_b1)
meas tran crossing_b1 when error_b1 = {0.25 * lsb} cross=last from=600n to=660n
let settle_b1_ns = (crossing_b1 - 600n) * 1e9
meas tran q_b1 integ i(vvref) from=600n to=662.5n
let charge_b1_fc = -q_b1 * 1e15
echo "step_b1_mv = $&step_b1_mv"
echo "gain_b1 = $&gain_b1"
echo "settle_b1_ns = $&settle_b1_ns"
echo "charge_b1_fc = $&charge_b1_fc"

* lsb
meas tran before_lsb find vd at=662n
meas tran final_lsb find vd at=722.5n
let step_lsb_mv = (final_lsb - before_lsb) * 1e3
let gain_lsb = step_lsb_mv / (1 * lsb * 1e3)
let error_lsb = abs(vd - final_lsb)
meas tran crossing_lsb when error_lsb = {0.25 * lsb} cross=last from=662.5n to=722.5n
let settle_lsb_ns = (crossing_lsb - 662.5n) * 1e9
meas tran q_lsb integ i(vvref) from=662.5n to=725n
let charge_lsb_fc = -q_lsb * 1e15
echo "step_lsb_mv = $&step_lsb_mv"
echo "gain_lsb = $&gain_lsb"
echo "settle_lsb_ns = $&settle_lsb_ns"
echo "charge_lsb_fc = $&charge_lsb_fc"

* bit-8 halves per side, half of the band each
meas tran final_b8_p find v(topp) at=222.5n
let error_b8_p = abs(v(topp) - final_b8_p)
meas tran crossing_b8_p when error_b8_p = {0.125 * lsb} cross=last from=162.5n to=222.5n
let settle_b8_p_ns = (crossing_b8_p - 162.5n) * 1e9
echo "settle_b8_p_ns = $&settle_b8_p_ns"
meas tran final_b8_n find v(topn) at=222.5n
let error_b8_n = abs(v(topn) - final_b8_n)
meas tran crossing_b8_n when error_b8_n = {0.125 * lsb} cross=last from=162.5n to=222.5n
let settle_b8_n_ns = (crossing_b8_n - 162.5n) * 1e9
echo "settle_b8_n_ns = $&settle_b8_n_ns"
.endc
.end
