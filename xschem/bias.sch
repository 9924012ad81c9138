v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier core, about 1.4 uA a branch at tt
K = 4, gm of M2 set by R1 alone} 0 -900 0 0 0.25 0.25 {}
T {vcm follows a tap at 4/5 of vref through a replica-biased pfet follower,
so it sits within a few mV of 0.96 V at every corner and crossing} 900 -900 0 0 0.25 0.25 {}
T {power-down} 0 140 0 0 0.25 0.25 {}
T {start-up} 900 140 0 0 0.25 0.25 {}
C {ipin.sym} -300 -820 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 -790 0 0 {name=p2 lab=vref}
C {opin.sym} -300 -760 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -730 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 -700 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -670 0 0 {name=p6 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -790 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=avdd}
T {mirror unit, long for output resistance} 60 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} -20 -620 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -650 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 20 -620 0 1 {name=l8 lab=avdd}
T {mirror unit} 60 -630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -490 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -20 -460 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 20 -460 0 1 {name=l12 lab=avss}
T {unit diode, long for threshold matching;
the preamplifier tail is nine of it} 60 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=avss}
T {K = 4} 60 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 0 -130 0 1 {name=l18 lab=avss}
C {lab_pin.sym} -20 -160 0 0 {name=l19 lab=avss}
T {64.5 kohm sets the core current} 40 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M10 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=pd_b}
C {lab_pin.sym} -20 240 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 20 210 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 20 240 0 1 {name=l23 lab=avdd}
T {pd inverter} 60 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M11 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 350 0 1 {name=l24 lab=pd_b}
C {lab_pin.sym} -20 380 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 20 410 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 280 240 0 0 {name=l29 lab=pd_b}
C {lab_pin.sym} 320 210 0 1 {name=l30 lab=avdd}
C {lab_pin.sym} 320 240 0 1 {name=l31 lab=avdd}
T {core off} 360 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 350 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} 280 380 0 0 {name=l33 lab=pd}
C {lab_pin.sym} 320 410 0 1 {name=l34 lab=avss}
C {lab_pin.sym} 320 380 0 1 {name=l35 lab=avss}
T {core and tail off} 360 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 280 520 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 320 550 0 1 {name=l38 lab=avss}
C {lab_pin.sym} 320 520 0 1 {name=l39 lab=avss}
T {vcm, and through the top-plate
switches both top plates, to avss} 360 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M21 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 490 0 1 {name=l40 lab=div_b}
C {lab_pin.sym} 580 520 0 0 {name=l41 lab=pd_b}
C {lab_pin.sym} 620 550 0 1 {name=l42 lab=avss}
C {lab_pin.sym} 620 520 0 1 {name=l43 lab=avss}
T {divider off, so vref draws no current;
4 um keeps its on-resistance near 0.2% of the leg} 660 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 1 {name=l44 lab=su_mid}
C {lab_pin.sym} 880 240 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 920 210 0 1 {name=l46 lab=avdd}
C {lab_pin.sym} 920 240 0 1 {name=l47 lab=avdd}
T {L = 40 um in two halves limits the
standing current to about 0.1 uA} 960 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 380 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 410 0 1 {name=l48 lab=su}
C {lab_pin.sym} 880 380 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 920 350 0 1 {name=l50 lab=su_mid}
C {lab_pin.sym} 920 380 0 1 {name=l51 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M18 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 490 0 1 {name=l52 lab=su}
C {lab_pin.sym} 880 520 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 920 550 0 1 {name=l54 lab=avss}
C {lab_pin.sym} 920 520 0 1 {name=l55 lab=avss}
T {pulls su low once the core runs} 960 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 490 0 1 {name=l56 lab=su}
C {lab_pin.sym} 1180 520 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 1220 550 0 1 {name=l58 lab=avss}
C {lab_pin.sym} 1220 520 0 1 {name=l59 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=M20 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 350 0 1 {name=l60 lab=vbp}
C {lab_pin.sym} 1180 380 0 0 {name=l61 lab=su}
C {lab_pin.sym} 1220 410 0 1 {name=l62 lab=avss}
C {lab_pin.sym} 1220 380 0 1 {name=l63 lab=avss}
T {kicks the core while su is high} 1260 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -760 0 0 {name=R2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -790 0 1 {name=l64 lab=vref}
C {lab_pin.sym} 900 -730 0 1 {name=l65 lab=tap}
C {lab_pin.sym} 880 -760 0 0 {name=l66 lab=avss}
T {five equal units, 120 kohm each;
the tap sits at 4/5 of vref} 940 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=R3 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -630 0 1 {name=l67 lab=tap}
C {lab_pin.sym} 900 -570 0 1 {name=l68 lab=div_1}
C {lab_pin.sym} 880 -600 0 0 {name=l69 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1100 -600 0 0 {name=R4 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -630 0 1 {name=l70 lab=div_1}
C {lab_pin.sym} 1100 -570 0 1 {name=l71 lab=div_2}
C {lab_pin.sym} 1080 -600 0 0 {name=l72 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=R5 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -630 0 1 {name=l73 lab=div_2}
C {lab_pin.sym} 1300 -570 0 1 {name=l74 lab=div_3}
C {lab_pin.sym} 1280 -600 0 0 {name=l75 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1500 -600 0 0 {name=R6 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -630 0 1 {name=l76 lab=div_3}
C {lab_pin.sym} 1500 -570 0 1 {name=l77 lab=div_b}
C {lab_pin.sym} 1480 -600 0 0 {name=l78 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -390 0 1 {name=l79 lab=tap}
C {lab_pin.sym} 880 -420 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 920 -450 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 920 -420 0 1 {name=l82 lab=avdd}
T {supplies the replica's current, so the divider
carries only the mismatch of M5 and M7} 960 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -280 0 0 {name=M6 W=7 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -250 0 1 {name=l83 lab=gp}
C {lab_pin.sym} 880 -280 0 0 {name=l84 lab=gp}
C {lab_pin.sym} 920 -310 0 1 {name=l85 lab=tap}
C {lab_pin.sym} 920 -280 0 1 {name=l86 lab=tap}
T {replica, well on its source, so no body effect;
lvt for headroom of M7 at ss_cold} 960 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=M7 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -170 0 1 {name=l87 lab=gp}
C {lab_pin.sym} 880 -140 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 920 -110 0 1 {name=l89 lab=avss}
C {lab_pin.sym} 920 -140 0 1 {name=l90 lab=avss}
T {replica current, one unit} 960 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=M8 W=24 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -390 0 1 {name=l91 lab=vcm}
C {lab_pin.sym} 1480 -420 0 0 {name=l92 lab=vbp}
C {lab_pin.sym} 1520 -450 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 1520 -420 0 1 {name=l94 lab=avdd}
T {six units into vcm: charges the top plates, about 3.6 pF,
to vcm within 0.6 us of the release at ss_cold} 1560 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -280 0 0 {name=M9 W=42 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -250 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1480 -280 0 0 {name=l96 lab=gp}
C {lab_pin.sym} 1520 -310 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 1520 -280 0 1 {name=l98 lab=vcm}
T {follower at the replica's density (six fingers of M6):
sinks the top plates' kick at the first track} 1560 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M22 W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 1180 -140 0 0 {name=l100 lab=tap}
C {lab_pin.sym} 1220 -110 0 1 {name=l101 lab=avss}
C {lab_pin.sym} 1220 -140 0 1 {name=l102 lab=avss}
T {gate capacitors, about 0.8 pF each, so a kick on vcm
couples little into the follower's gate and the tap} 1260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=M23 W=10 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -110 0 1 {name=l103 lab=avdd}
C {lab_pin.sym} 1480 -140 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 1520 -170 0 1 {name=l105 lab=avdd}
C {lab_pin.sym} 1520 -140 0 1 {name=l106 lab=avdd}
