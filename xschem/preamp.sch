v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -440 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -410 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 120 -420 0 0 {name=R1 W=0.5 L=145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -450 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 120 -390 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 100 -420 0 0 {name=l3 lab=avss}
T {loads, about 100 kohm: 6 uA each puts the outputs 0.58 V
below avdd at tt; W = 0.5 um for 0.26% matching} 160 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 -420 0 0 {name=R2 W=0.5 L=145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -450 0 1 {name=l4 lab=avdd}
C {lab_pin.sym} 420 -390 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 400 -420 0 0 {name=l6 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=M2 W=30 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -290 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 80 -260 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 120 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 120 -260 0 1 {name=l10 lab=avss}
T {60 um2 a device, 0.61 mV of offset sigma for the pair;
a larger pair loads the top plates, which attenuates the DAC steps} 160 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M3 W=30 L=2 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -290 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 380 -260 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 420 -260 0 1 {name=l14 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M1 W=9 L=4 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -110 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 80 -80 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 120 -50 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 120 -80 0 1 {name=l18 lab=avss}
T {nine units of the bias diode, about 12 uA at tt;
keeps 0.25 V across it at ss_cold with the inputs at vcm} 160 -90 0 0 0.15 0.15 {}
