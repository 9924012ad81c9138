v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, 9x the bias unit from vbp (about 12 uA)
long channel for output resistance} 140 -460 0 0 0.2 0.2 {}
T {lvt pair, n-well on tail so the tail stays
in saturation at ss_cold with the input at vcm
near weak inversion, 40 um2 for matching} 380 -330 0 0 0.2 0.2 {}
T {poly loads, 6 uA x 83 kohm puts the output
common mode near 0.5 V for the PMOS-input latch} 380 -130 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -140 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -140 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=vbp}
C {iopin.sym} -140 -250 0 0 {name=p6 lab=avdd}
C {iopin.sym} -140 -220 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=M1 W=36 L=2 nf=9 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -470 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 80 -440 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -440 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 120 -410 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=M2 W=40 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 -300 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 -270 0 1 {name=l8 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 W=40 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -300 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -270 0 1 {name=l12 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 120 -150 0 0 {name=R1 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -180 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 120 -120 0 1 {name=l14 lab=avss}
C {lab_pin.sym} 100 -150 0 0 {name=l15 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 320 -150 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=outp}
C {lab_pin.sym} 320 -120 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 300 -150 0 0 {name=l18 lab=avss}
