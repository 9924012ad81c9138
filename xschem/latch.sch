v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input StrongARM, evaluates while clk is high and precharges to avdd while it is low} 0 -900 0 0 0.25 0.25 {}
T {inverters give oa and ob the same load whatever the set-reset latch holds} 1100 -900 0 0 0.25 0.25 {}
T {NOR set-reset latch, holds the decision through the precharge} 1700 -900 0 0 0.25 0.25 {}
C {ipin.sym} -300 -820 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -790 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -760 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -730 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -700 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 -670 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -640 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=oa}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -790 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=avdd}
T {precharge} 60 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -760 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -730 0 1 {name=l5 lab=ob}
C {lab_pin.sym} 230 -760 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 270 -790 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 270 -760 0 1 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -730 0 1 {name=l9 lab=xa}
C {lab_pin.sym} 480 -760 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 520 -790 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 520 -760 0 1 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -760 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -730 0 1 {name=l13 lab=xb}
C {lab_pin.sym} 730 -760 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 770 -790 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 770 -760 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -570 0 1 {name=l17 lab=oa}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=ob}
C {lab_pin.sym} 20 -630 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 20 -600 0 1 {name=l20 lab=avdd}
T {cross-coupled pfets, 4/0.3: at 2/0.15 they set most of the latch's
offset at ff_hot; longer nfets would slow the regeneration} 60 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=M6 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -570 0 1 {name=l21 lab=ob}
C {lab_pin.sym} 230 -600 0 0 {name=l22 lab=oa}
C {lab_pin.sym} 270 -630 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 270 -600 0 1 {name=l24 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=M3 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l25 lab=oa}
C {lab_pin.sym} -20 -440 0 0 {name=l26 lab=ob}
C {lab_pin.sym} 20 -410 0 1 {name=l27 lab=xa}
C {lab_pin.sym} 20 -440 0 1 {name=l28 lab=avss}
T {cross-coupled nfets, 1.2 um2 each} 60 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -440 0 0 {name=M4 W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -470 0 1 {name=l29 lab=ob}
C {lab_pin.sym} 230 -440 0 0 {name=l30 lab=oa}
C {lab_pin.sym} 270 -410 0 1 {name=l31 lab=xb}
C {lab_pin.sym} 270 -440 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -310 0 1 {name=l33 lab=xa}
C {lab_pin.sym} -20 -280 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 -250 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 -280 0 1 {name=l36 lab=avss}
T {input pair, 8 um2 each: about 2.6 mV of offset
sigma for the latch, before the preamplifier's gain} 60 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -280 0 0 {name=M2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -310 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 230 -280 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 270 -250 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 270 -280 0 1 {name=l40 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -120 0 0 {name=M0 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -150 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 100 -120 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 140 -90 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 140 -120 0 1 {name=l44 lab=avss}
T {L = 0.5 cuts its leakage in power-down} 180 -130 0 0 0.15 0.15 {}
T {oa falls when inp > inn} 0 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -760 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -730 0 1 {name=l45 lab=sa}
C {lab_pin.sym} 1080 -760 0 0 {name=l46 lab=oa}
C {lab_pin.sym} 1120 -790 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 1120 -760 0 1 {name=l48 lab=avdd}
T {pmos at L = 0.5: one off min-length pfet
leaks about 0.1 uA at ff_hot} 1160 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -620 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -650 0 1 {name=l49 lab=sa}
C {lab_pin.sym} 1080 -620 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 1120 -590 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 1120 -620 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -410 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 1080 -440 0 0 {name=l54 lab=ob}
C {lab_pin.sym} 1120 -470 0 1 {name=l55 lab=avdd}
C {lab_pin.sym} 1120 -440 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1080 -300 0 0 {name=l58 lab=ob}
C {lab_pin.sym} 1120 -270 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 1120 -300 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -760 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -730 0 1 {name=l61 lab=nor_p}
C {lab_pin.sym} 1680 -760 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1720 -790 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 1720 -760 0 1 {name=l64 lab=avdd}
T {outp = nor(sb, outn)} 1760 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -620 0 0 {name=M16 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -590 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1680 -620 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 1720 -650 0 1 {name=l67 lab=nor_p}
C {lab_pin.sym} 1720 -620 0 1 {name=l68 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -480 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -510 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 1680 -480 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 1720 -450 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 1720 -480 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -480 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 -510 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1930 -480 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 1970 -450 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 1970 -480 0 1 {name=l76 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -320 0 0 {name=M19 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -290 0 1 {name=l77 lab=nor_n}
C {lab_pin.sym} 1680 -320 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1720 -350 0 1 {name=l79 lab=avdd}
C {lab_pin.sym} 1720 -320 0 1 {name=l80 lab=avdd}
T {outn = nor(sa, outp)} 1760 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -150 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1680 -180 0 0 {name=l82 lab=sa}
C {lab_pin.sym} 1720 -210 0 1 {name=l83 lab=nor_n}
C {lab_pin.sym} 1720 -180 0 1 {name=l84 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -70 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1680 -40 0 0 {name=l86 lab=sa}
C {lab_pin.sym} 1720 -10 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 1720 -40 0 1 {name=l88 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -40 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 -70 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 1930 -40 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1970 -10 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1970 -40 0 1 {name=l92 lab=avss}
