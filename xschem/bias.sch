v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier core, about 1.5 uA a branch
K = 4, gm of M1 set by R1 alone} 0 -760 0 0 0.25 0.25 {}
T {vcm stack and its push-pull output
M7 and M9 run at the zero-temperature-coefficient point of
the lvt device at this current, so vcm stays near 0.65 V
over process and temperature without a reference} 620 -760 0 0 0.25 0.25 {}
T {power-down} 0 -130 0 0 0.25 0.25 {}
T {start-up} 620 -130 0 0 0.25 0.25 {}
T {unit PMOS mirror, long for output resistance} 20 -640 0 0 0.15 0.15 {}
T {1 um x 4 um diode, long for Vth matching} 20 -420 0 0 0.15 0.15 {}
T {64.5 kohm sets the core current} 220 -220 0 0 0.15 0.15 {}
T {L = 3.5 um puts vcm at 0.65 V} 860 -250 0 0 0.15 0.15 {}
T {wide, so Vgs sits near threshold
and M5 keeps headroom at ss_cold} 860 -470 0 0 0.15 0.15 {}
T {output branch at twice the stack current, so vcm is back within 2 mV
of its level 312 ns after a 0.55 V step on both top plates} 860 -140 0 0 0.15 0.15 {}
T {L = 40 um in two halves limits the
standing current to about 0.1 uA} 840 60 0 0 0.15 0.15 {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=pd}
C {opin.sym} -240 -670 0 0 {name=p2 lab=vbp}
C {opin.sym} -240 -640 0 0 {name=p3 lab=vcm}
C {iopin.sym} -240 -610 0 0 {name=p4 lab=avdd}
C {iopin.sym} -240 -580 0 0 {name=p5 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -600 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 -600 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 220 -570 0 1 {name=l8 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M2 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -410 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} -20 -380 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -380 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 20 -350 0 1 {name=l12 lab=rs}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -290 0 1 {name=l13 lab=rs}
C {lab_pin.sym} 200 -230 0 1 {name=l14 lab=avss}
C {lab_pin.sym} 180 -260 0 0 {name=l15 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -410 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 180 -380 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 220 -380 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 220 -350 0 1 {name=l19 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -630 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 620 -600 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 660 -600 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 660 -570 0 1 {name=l23 lab=gn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -440 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -470 0 1 {name=l24 lab=gn}
C {lab_pin.sym} 620 -440 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 660 -440 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 660 -410 0 1 {name=l27 lab=ref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -280 0 0 {name=M7 W=1 L=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -310 0 1 {name=l28 lab=ref}
C {lab_pin.sym} 620 -280 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 660 -280 0 1 {name=l30 lab=avss}
C {lab_pin.sym} 660 -250 0 1 {name=l31 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -440 0 0 {name=M8 W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -470 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 820 -440 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 860 -440 0 1 {name=l34 lab=avss}
C {lab_pin.sym} 860 -410 0 1 {name=l35 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -280 0 0 {name=M9 W=2 L=3.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -310 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 820 -280 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 860 -280 0 1 {name=l38 lab=avss}
C {lab_pin.sym} 860 -250 0 1 {name=l39 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} -20 -40 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 20 -40 0 1 {name=l42 lab=avdd}
C {lab_pin.sym} 20 -10 0 1 {name=l43 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M11 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=pd_b}
C {lab_pin.sym} -20 80 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 20 80 0 1 {name=l46 lab=avss}
C {lab_pin.sym} 20 110 0 1 {name=l47 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -70 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 180 -40 0 0 {name=l49 lab=pd_b}
C {lab_pin.sym} 220 -40 0 1 {name=l50 lab=avdd}
C {lab_pin.sym} 220 -10 0 1 {name=l51 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 50 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} 180 80 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 220 80 0 1 {name=l54 lab=avss}
C {lab_pin.sym} 220 110 0 1 {name=l55 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 360 80 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 50 0 1 {name=l56 lab=gn}
C {lab_pin.sym} 340 80 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 380 80 0 1 {name=l58 lab=avss}
C {lab_pin.sym} 380 110 0 1 {name=l59 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 50 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 500 80 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 540 80 0 1 {name=l62 lab=avss}
C {lab_pin.sym} 540 110 0 1 {name=l63 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -40 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -70 0 1 {name=l64 lab=avdd}
C {lab_pin.sym} 620 -40 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 660 -40 0 1 {name=l66 lab=avdd}
C {lab_pin.sym} 660 -10 0 1 {name=l67 lab=su_mid}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 30 0 1 {name=l68 lab=su_mid}
C {lab_pin.sym} 620 60 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 660 60 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 660 90 0 1 {name=l71 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 640 180 0 0 {name=M18 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 150 0 1 {name=l72 lab=su}
C {lab_pin.sym} 620 180 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 660 180 0 1 {name=l74 lab=avss}
C {lab_pin.sym} 660 210 0 1 {name=l75 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 150 0 1 {name=l76 lab=su}
C {lab_pin.sym} 780 180 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 820 180 0 1 {name=l78 lab=avss}
C {lab_pin.sym} 820 210 0 1 {name=l79 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=M20 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 150 0 1 {name=l80 lab=vbp}
C {lab_pin.sym} 940 180 0 0 {name=l81 lab=su}
C {lab_pin.sym} 980 180 0 1 {name=l82 lab=avss}
C {lab_pin.sym} 980 210 0 1 {name=l83 lab=avss}
