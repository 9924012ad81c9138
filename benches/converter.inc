* sparse direct solver, a third faster on this deck
.options klu

* supplies and reference
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* 16 MHz clock
vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
rpd pd_source pd 50
rinp inp_source vinp 100
rinn inn_source vinn 100

xadc vinp vinn vref avdd 0 dvdd 0 clk pd
+ data_9 data_8 data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 valid sar_adc

* output loads
cdata9 data_9 0 20f
cdata8 data_8 0 20f
cdata7 data_7 0 20f
cdata6 data_6 0 20f
cdata5 data_5 0 20f
cdata4 data_4 0 20f
cdata3 data_3 0 20f
cdata2 data_2 0 20f
cdata1 data_1 0 20f
cdata0 data_0 0 20f
cvalid valid 0 20f
