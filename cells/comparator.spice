* comparator: preamplifier ahead of the StrongARM latch

.subckt comparator inp inn clk vbn outp outn avdd avss
xpreamp inp inn mid_p mid_n vbn avdd avss preamp
xlatch mid_p mid_n clk outp outn avdd avss latch

* wire loads, preamplifier to latch and latch to the logic's port buffer
cwire_mid_p mid_p avss 5f
cwire_mid_n mid_n avss 5f
cwire_out_p outp avss 3f
cwire_out_n outn avss 3f
.ends
