v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 0 -760 0 0 0.25 0.25 {}
T {PMOS-input StrongARM, evaluates while clk is high} 400 -760 0 0 0.25 0.25 {}
T {reset to avss, so nothing flows while clk is low} 400 60 0 0 0.25 0.25 {}
T {inverters keep the load on oa and ob the same whatever the latch holds} 1100 -860 0 0 0.25 0.25 {}
T {NAND set-reset latch, holds the decision through reset} 1500 -760 0 0 0.25 0.25 {}
T {pmos at L = 0.5: one off min-length pfet leaks about 0.1 uA at ff_hot} 1500 -720 0 0 0.15 0.15 {}
T {L = 0.5 to cut its leakage at ff_hot, 8 um keeps the evaluate current} 560 -720 0 0 0.15 0.15 {}
T {1.2 um2 each, offset about 5 mV before the preamp's gain} 360 -420 0 0 0.15 0.15 {}
T {ob rises when inp > inn} 900 -180 0 0 0.15 0.15 {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=clk}
C {opin.sym} -240 -610 0 0 {name=p4 lab=outp}
C {opin.sym} -240 -580 0 0 {name=p5 lab=outn}
C {iopin.sym} -240 -550 0 0 {name=p6 lab=avdd}
C {iopin.sym} -240 -520 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -640 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -610 0 1 {name=l4 lab=clk_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -550 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -520 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -520 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -490 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -640 0 0 {name=M3 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -670 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 580 -640 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 620 -640 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 620 -610 0 1 {name=l12 lab=ts}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=M4 W=4 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -510 0 1 {name=l13 lab=ts}
C {lab_pin.sym} 480 -480 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 520 -480 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 520 -450 0 1 {name=l16 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 740 -480 0 0 {name=M5 W=4 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -510 0 1 {name=l17 lab=ts}
C {lab_pin.sym} 720 -480 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 760 -480 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 760 -450 0 1 {name=l20 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -370 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 480 -340 0 0 {name=l22 lab=ob}
C {lab_pin.sym} 520 -340 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 520 -310 0 1 {name=l24 lab=oa}
C {sky130_fd_pr/pfet_01v8.sym} 740 -340 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -370 0 1 {name=l25 lab=xb}
C {lab_pin.sym} 720 -340 0 0 {name=l26 lab=oa}
C {lab_pin.sym} 760 -340 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 760 -310 0 1 {name=l28 lab=ob}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l29 lab=oa}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=ob}
C {lab_pin.sym} 520 -200 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 520 -170 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -230 0 1 {name=l33 lab=ob}
C {lab_pin.sym} 720 -200 0 0 {name=l34 lab=oa}
C {lab_pin.sym} 760 -200 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 760 -170 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 420 0 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 420 30 0 1 {name=l40 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 1 {name=l41 lab=oa}
C {lab_pin.sym} 540 0 0 0 {name=l42 lab=clk_b}
C {lab_pin.sym} 580 0 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 580 30 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l45 lab=ob}
C {lab_pin.sym} 700 0 0 0 {name=l46 lab=clk_b}
C {lab_pin.sym} 740 0 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 740 30 0 1 {name=l48 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -30 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 860 0 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 900 0 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 900 30 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -670 0 1 {name=l100 lab=avdd}
C {lab_pin.sym} 1480 -640 0 0 {name=l101 lab=s_b}
C {lab_pin.sym} 1520 -640 0 1 {name=l102 lab=avdd}
C {lab_pin.sym} 1520 -610 0 1 {name=l103 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -640 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1660 -670 0 1 {name=l104 lab=avdd}
C {lab_pin.sym} 1620 -640 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 1660 -640 0 1 {name=l106 lab=avdd}
C {lab_pin.sym} 1660 -610 0 1 {name=l107 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -530 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 1480 -500 0 0 {name=l109 lab=s_b}
C {lab_pin.sym} 1520 -500 0 1 {name=l110 lab=avss}
C {lab_pin.sym} 1520 -470 0 1 {name=l111 lab=nand_p}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -410 0 1 {name=l112 lab=nand_p}
C {lab_pin.sym} 1480 -380 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1520 -380 0 1 {name=l114 lab=avss}
C {lab_pin.sym} 1520 -350 0 1 {name=l115 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -640 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -670 0 1 {name=l116 lab=avdd}
C {lab_pin.sym} 1880 -640 0 0 {name=l117 lab=r_b}
C {lab_pin.sym} 1920 -640 0 1 {name=l118 lab=avdd}
C {lab_pin.sym} 1920 -610 0 1 {name=l119 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -640 0 0 {name=M19 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 -670 0 1 {name=l120 lab=avdd}
C {lab_pin.sym} 2020 -640 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 2060 -640 0 1 {name=l122 lab=avdd}
C {lab_pin.sym} 2060 -610 0 1 {name=l123 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -530 0 1 {name=l124 lab=outn}
C {lab_pin.sym} 1880 -500 0 0 {name=l125 lab=r_b}
C {lab_pin.sym} 1920 -500 0 1 {name=l126 lab=avss}
C {lab_pin.sym} 1920 -470 0 1 {name=l127 lab=nand_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -410 0 1 {name=l128 lab=nand_n}
C {lab_pin.sym} 1880 -380 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1920 -380 0 1 {name=l130 lab=avss}
C {lab_pin.sym} 1920 -350 0 1 {name=l131 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -670 0 1 {name=l132 lab=avdd}
C {lab_pin.sym} 1080 -640 0 0 {name=l133 lab=ob}
C {lab_pin.sym} 1120 -640 0 1 {name=l134 lab=avdd}
C {lab_pin.sym} 1120 -610 0 1 {name=l135 lab=s_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -530 0 1 {name=l136 lab=s_b}
C {lab_pin.sym} 1080 -500 0 0 {name=l137 lab=ob}
C {lab_pin.sym} 1120 -500 0 1 {name=l138 lab=avss}
C {lab_pin.sym} 1120 -470 0 1 {name=l139 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l140 lab=avdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l141 lab=oa}
C {lab_pin.sym} 1120 -300 0 1 {name=l142 lab=avdd}
C {lab_pin.sym} 1120 -270 0 1 {name=l143 lab=r_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -190 0 1 {name=l144 lab=r_b}
C {lab_pin.sym} 1080 -160 0 0 {name=l145 lab=oa}
C {lab_pin.sym} 1120 -160 0 1 {name=l146 lab=avss}
C {lab_pin.sym} 1120 -130 0 1 {name=l147 lab=avss}
