v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vinp}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=vinn}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=topp}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=topn}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=smp}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=smp_b}
C {devices/iopin.sym} -400 140 0 0 {name=p7 lab=tsmp}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=botp_17}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=botp_16}
C {devices/iopin.sym} -400 200 0 0 {name=p10 lab=botp_15}
C {devices/iopin.sym} -400 220 0 0 {name=p11 lab=botp_14}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=botp_13}
C {devices/iopin.sym} -400 260 0 0 {name=p13 lab=botp_12}
C {devices/iopin.sym} -400 280 0 0 {name=p14 lab=botp_11}
C {devices/iopin.sym} -400 300 0 0 {name=p15 lab=botp_10}
C {devices/iopin.sym} -400 320 0 0 {name=p16 lab=botp_9}
C {devices/iopin.sym} -400 340 0 0 {name=p17 lab=botp_8}
C {devices/iopin.sym} -400 360 0 0 {name=p18 lab=botp_7}
C {devices/iopin.sym} -400 380 0 0 {name=p19 lab=botp_6}
C {devices/iopin.sym} -400 400 0 0 {name=p20 lab=botp_5}
C {devices/iopin.sym} -400 420 0 0 {name=p21 lab=botp_4}
C {devices/iopin.sym} -400 440 0 0 {name=p22 lab=botp_3}
C {devices/iopin.sym} -400 460 0 0 {name=p23 lab=botp_2}
C {devices/iopin.sym} -400 480 0 0 {name=p24 lab=botp_1}
C {devices/iopin.sym} -400 500 0 0 {name=p25 lab=botp_0}
C {devices/iopin.sym} -400 520 0 0 {name=p26 lab=botn_17}
C {devices/iopin.sym} -400 540 0 0 {name=p27 lab=botn_16}
C {devices/iopin.sym} -400 560 0 0 {name=p28 lab=botn_15}
C {devices/iopin.sym} -400 580 0 0 {name=p29 lab=botn_14}
C {devices/iopin.sym} -400 600 0 0 {name=p30 lab=botn_13}
C {devices/iopin.sym} -400 620 0 0 {name=p31 lab=botn_12}
C {devices/iopin.sym} -400 640 0 0 {name=p32 lab=botn_11}
C {devices/iopin.sym} -400 660 0 0 {name=p33 lab=botn_10}
C {devices/iopin.sym} -400 680 0 0 {name=p34 lab=botn_9}
C {devices/iopin.sym} -400 700 0 0 {name=p35 lab=botn_8}
C {devices/iopin.sym} -400 720 0 0 {name=p36 lab=botn_7}
C {devices/iopin.sym} -400 740 0 0 {name=p37 lab=botn_6}
C {devices/iopin.sym} -400 760 0 0 {name=p38 lab=botn_5}
C {devices/iopin.sym} -400 780 0 0 {name=p39 lab=botn_4}
C {devices/iopin.sym} -400 800 0 0 {name=p40 lab=botn_3}
C {devices/iopin.sym} -400 820 0 0 {name=p41 lab=botn_2}
C {devices/iopin.sym} -400 840 0 0 {name=p42 lab=botn_1}
C {devices/iopin.sym} -400 860 0 0 {name=p43 lab=botn_0}
C {devices/iopin.sym} -400 880 0 0 {name=p44 lab=avdd}
C {devices/iopin.sym} -400 900 0 0 {name=p45 lab=avss}
T {input transmission gates, one 2/4 um leg per 16 unit capacitors} 0 -300 0 0 0.3 0.3 {}
T {unit leg: even part of ron 149 ohm on the 128-unit node at ss_cold} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNp17
L=0.5
W=16
nf=8
mult=1
ad="2.32" as="2.9" pd="18.32" ps="22.9"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vinp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=smp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=botp_17}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MPp17
L=0.35
W=32
nf=8
mult=1
ad="4.64" as="5.8" pd="34.32" ps="42.9"
nrd="0.009062" nrs="0.009062"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 lab=vinp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=smp_b}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=botp_17}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNp16
L=0.5
W=8
nf=4
mult=1
ad="1.16" as="1.74" pd="9.16" ps="13.74"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=vinp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=smp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=botp_16}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=MPp16
L=0.35
W=16
nf=4
mult=1
ad="2.32" as="3.48" pd="17.16" ps="25.74"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 180 0 1 {name=l13 lab=vinp}
C {devices/lab_pin.sym} 180 150 0 0 {name=l14 lab=smp_b}
C {devices/lab_pin.sym} 220 120 0 1 {name=l15 lab=botp_16}
C {devices/lab_pin.sym} 220 150 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNp15
L=0.5
W=4
nf=2
mult=1
ad="0.58" as="1.16" pd="4.58" ps="9.16"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=vinp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=smp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=botp_15}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=MPp15
L=0.35
W=8
nf=2
mult=1
ad="1.16" as="2.32" pd="8.58" ps="17.16"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 180 0 1 {name=l21 lab=vinp}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=smp_b}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=botp_15}
C {devices/lab_pin.sym} 420 150 0 1 {name=l24 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNp14
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=vinp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=smp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=botp_14}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MPp14
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 180 0 1 {name=l29 lab=vinp}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=smp_b}
C {devices/lab_pin.sym} 620 120 0 1 {name=l31 lab=botp_14}
C {devices/lab_pin.sym} 620 150 0 1 {name=l32 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNp13
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=vinp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=smp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=botp_13}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MPp13
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 180 0 1 {name=l37 lab=vinp}
C {devices/lab_pin.sym} 780 150 0 0 {name=l38 lab=smp_b}
C {devices/lab_pin.sym} 820 120 0 1 {name=l39 lab=botp_13}
C {devices/lab_pin.sym} 820 150 0 1 {name=l40 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNp12
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l41 lab=vinp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=smp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l43 lab=botp_12}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=MPp12
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l45 lab=vinp}
C {devices/lab_pin.sym} 980 150 0 0 {name=l46 lab=smp_b}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l47 lab=botp_12}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l48 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNp11
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 lab=vinp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=smp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=botp_11}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MPp11
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l53 lab=vinp}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l54 lab=smp_b}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l55 lab=botp_11}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNp10
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 lab=vinp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=smp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l59 lab=botp_10}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=MPp10
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l61 lab=vinp}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l62 lab=smp_b}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l63 lab=botp_10}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l64 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNp9
L=0.5
W=16
nf=8
mult=1
ad="2.32" as="2.9" pd="18.32" ps="22.9"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l65 lab=vinp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=smp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l67 lab=botp_9}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=MPp9
L=0.35
W=32
nf=8
mult=1
ad="4.64" as="5.8" pd="34.32" ps="42.9"
nrd="0.009062" nrs="0.009062"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l69 lab=vinp}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l70 lab=smp_b}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l71 lab=botp_9}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l72 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNp8
L=0.5
W=8
nf=4
mult=1
ad="1.16" as="1.74" pd="9.16" ps="13.74"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 lab=vinp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=smp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 lab=botp_8}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MPp8
L=0.35
W=16
nf=4
mult=1
ad="2.32" as="3.48" pd="17.16" ps="25.74"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l77 lab=vinp}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l78 lab=smp_b}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l79 lab=botp_8}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l80 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MNp7
L=0.5
W=4
nf=2
mult=1
ad="0.58" as="1.16" pd="4.58" ps="9.16"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l81 lab=vinp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 lab=smp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l83 lab=botp_7}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l84 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 150 0 0 {name=MPp7
L=0.35
W=8
nf=2
mult=1
ad="1.16" as="2.32" pd="8.58" ps="17.16"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l85 lab=vinp}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l86 lab=smp_b}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l87 lab=botp_7}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MNp6
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l89 lab=vinp}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l90 lab=smp}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l91 lab=botp_6}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 150 0 0 {name=MPp6
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l93 lab=vinp}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l94 lab=smp_b}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l95 lab=botp_6}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l96 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MNp5
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l97 lab=vinp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l98 lab=smp}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l99 lab=botp_5}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l100 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 150 0 0 {name=MPp5
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l101 lab=vinp}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l102 lab=smp_b}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l103 lab=botp_5}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l104 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MNp4
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l105 lab=vinp}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l106 lab=smp}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l107 lab=botp_4}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l108 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 150 0 0 {name=MPp4
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 180 0 1 {name=l109 lab=vinp}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l110 lab=smp_b}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l111 lab=botp_4}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l112 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MNp3
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l113 lab=vinp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l114 lab=smp}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l115 lab=botp_3}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l116 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 150 0 0 {name=MPp3
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l117 lab=vinp}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l118 lab=smp_b}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l119 lab=botp_3}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l120 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MNp2
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l121 lab=vinp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l122 lab=smp}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l123 lab=botp_2}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l124 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MPp2
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l125 lab=vinp}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l126 lab=smp_b}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l127 lab=botp_2}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l128 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MNp1
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l129 lab=vinp}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l130 lab=smp}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l131 lab=botp_1}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l132 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 150 0 0 {name=MPp1
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 180 0 1 {name=l133 lab=vinp}
C {devices/lab_pin.sym} 3180 150 0 0 {name=l134 lab=smp_b}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l135 lab=botp_1}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l136 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=MNp0
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l137 lab=vinp}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l138 lab=smp}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l139 lab=botp_0}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l140 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 150 0 0 {name=MPp0
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 180 0 1 {name=l141 lab=vinp}
C {devices/lab_pin.sym} 3380 150 0 0 {name=l142 lab=smp_b}
C {devices/lab_pin.sym} 3420 120 0 1 {name=l143 lab=botp_0}
C {devices/lab_pin.sym} 3420 150 0 1 {name=l144 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNn17
L=0.5
W=16
nf=8
mult=1
ad="2.32" as="2.9" pd="18.32" ps="22.9"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l145 lab=vinn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l146 lab=smp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l147 lab=botn_17}
C {devices/lab_pin.sym} 20 400 0 1 {name=l148 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 550 0 0 {name=MPn17
L=0.35
W=32
nf=8
mult=1
ad="4.64" as="5.8" pd="34.32" ps="42.9"
nrd="0.009062" nrs="0.009062"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 580 0 1 {name=l149 lab=vinn}
C {devices/lab_pin.sym} -20 550 0 0 {name=l150 lab=smp_b}
C {devices/lab_pin.sym} 20 520 0 1 {name=l151 lab=botn_17}
C {devices/lab_pin.sym} 20 550 0 1 {name=l152 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MNn16
L=0.5
W=8
nf=4
mult=1
ad="1.16" as="1.74" pd="9.16" ps="13.74"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l153 lab=vinn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l154 lab=smp}
C {devices/lab_pin.sym} 220 430 0 1 {name=l155 lab=botn_16}
C {devices/lab_pin.sym} 220 400 0 1 {name=l156 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 550 0 0 {name=MPn16
L=0.35
W=16
nf=4
mult=1
ad="2.32" as="3.48" pd="17.16" ps="25.74"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 580 0 1 {name=l157 lab=vinn}
C {devices/lab_pin.sym} 180 550 0 0 {name=l158 lab=smp_b}
C {devices/lab_pin.sym} 220 520 0 1 {name=l159 lab=botn_16}
C {devices/lab_pin.sym} 220 550 0 1 {name=l160 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNn15
L=0.5
W=4
nf=2
mult=1
ad="0.58" as="1.16" pd="4.58" ps="9.16"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l161 lab=vinn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l162 lab=smp}
C {devices/lab_pin.sym} 420 430 0 1 {name=l163 lab=botn_15}
C {devices/lab_pin.sym} 420 400 0 1 {name=l164 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 550 0 0 {name=MPn15
L=0.35
W=8
nf=2
mult=1
ad="1.16" as="2.32" pd="8.58" ps="17.16"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 580 0 1 {name=l165 lab=vinn}
C {devices/lab_pin.sym} 380 550 0 0 {name=l166 lab=smp_b}
C {devices/lab_pin.sym} 420 520 0 1 {name=l167 lab=botn_15}
C {devices/lab_pin.sym} 420 550 0 1 {name=l168 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNn14
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l169 lab=vinn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l170 lab=smp}
C {devices/lab_pin.sym} 620 430 0 1 {name=l171 lab=botn_14}
C {devices/lab_pin.sym} 620 400 0 1 {name=l172 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 550 0 0 {name=MPn14
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 580 0 1 {name=l173 lab=vinn}
C {devices/lab_pin.sym} 580 550 0 0 {name=l174 lab=smp_b}
C {devices/lab_pin.sym} 620 520 0 1 {name=l175 lab=botn_14}
C {devices/lab_pin.sym} 620 550 0 1 {name=l176 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MNn13
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 1 {name=l177 lab=vinn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l178 lab=smp}
C {devices/lab_pin.sym} 820 430 0 1 {name=l179 lab=botn_13}
C {devices/lab_pin.sym} 820 400 0 1 {name=l180 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 550 0 0 {name=MPn13
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 580 0 1 {name=l181 lab=vinn}
C {devices/lab_pin.sym} 780 550 0 0 {name=l182 lab=smp_b}
C {devices/lab_pin.sym} 820 520 0 1 {name=l183 lab=botn_13}
C {devices/lab_pin.sym} 820 550 0 1 {name=l184 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MNn12
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l185 lab=vinn}
C {devices/lab_pin.sym} 980 400 0 0 {name=l186 lab=smp}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l187 lab=botn_12}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l188 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 550 0 0 {name=MPn12
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l189 lab=vinn}
C {devices/lab_pin.sym} 980 550 0 0 {name=l190 lab=smp_b}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l191 lab=botn_12}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l192 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MNn11
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l193 lab=vinn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l194 lab=smp}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l195 lab=botn_11}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l196 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 550 0 0 {name=MPn11
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l197 lab=vinn}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l198 lab=smp_b}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l199 lab=botn_11}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l200 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MNn10
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l201 lab=vinn}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l202 lab=smp}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l203 lab=botn_10}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l204 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 550 0 0 {name=MPn10
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l205 lab=vinn}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l206 lab=smp_b}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l207 lab=botn_10}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l208 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MNn9
L=0.5
W=16
nf=8
mult=1
ad="2.32" as="2.9" pd="18.32" ps="22.9"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l209 lab=vinn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l210 lab=smp}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l211 lab=botn_9}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l212 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 550 0 0 {name=MPn9
L=0.35
W=32
nf=8
mult=1
ad="4.64" as="5.8" pd="34.32" ps="42.9"
nrd="0.009062" nrs="0.009062"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l213 lab=vinn}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l214 lab=smp_b}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l215 lab=botn_9}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l216 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MNn8
L=0.5
W=8
nf=4
mult=1
ad="1.16" as="1.74" pd="9.16" ps="13.74"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l217 lab=vinn}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l218 lab=smp}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l219 lab=botn_8}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l220 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 550 0 0 {name=MPn8
L=0.35
W=16
nf=4
mult=1
ad="2.32" as="3.48" pd="17.16" ps="25.74"
nrd="0.01812" nrs="0.01812"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l221 lab=vinn}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l222 lab=smp_b}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l223 lab=botn_8}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l224 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=MNn7
L=0.5
W=4
nf=2
mult=1
ad="0.58" as="1.16" pd="4.58" ps="9.16"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l225 lab=vinn}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l226 lab=smp}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l227 lab=botn_7}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l228 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 550 0 0 {name=MPn7
L=0.35
W=8
nf=2
mult=1
ad="1.16" as="2.32" pd="8.58" ps="17.16"
nrd="0.03625" nrs="0.03625"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 580 0 1 {name=l229 lab=vinn}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l230 lab=smp_b}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l231 lab=botn_7}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l232 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=MNn6
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l233 lab=vinn}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l234 lab=smp}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l235 lab=botn_6}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l236 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 550 0 0 {name=MPn6
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 580 0 1 {name=l237 lab=vinn}
C {devices/lab_pin.sym} 2180 550 0 0 {name=l238 lab=smp_b}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l239 lab=botn_6}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l240 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MNn5
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l241 lab=vinn}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l242 lab=smp}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l243 lab=botn_5}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l244 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 550 0 0 {name=MPn5
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l245 lab=vinn}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l246 lab=smp_b}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l247 lab=botn_5}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l248 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=MNn4
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l249 lab=vinn}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l250 lab=smp}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l251 lab=botn_4}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l252 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 550 0 0 {name=MPn4
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 580 0 1 {name=l253 lab=vinn}
C {devices/lab_pin.sym} 2580 550 0 0 {name=l254 lab=smp_b}
C {devices/lab_pin.sym} 2620 520 0 1 {name=l255 lab=botn_4}
C {devices/lab_pin.sym} 2620 550 0 1 {name=l256 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 400 0 0 {name=MNn3
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l257 lab=vinn}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l258 lab=smp}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l259 lab=botn_3}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l260 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 550 0 0 {name=MPn3
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 580 0 1 {name=l261 lab=vinn}
C {devices/lab_pin.sym} 2780 550 0 0 {name=l262 lab=smp_b}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l263 lab=botn_3}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l264 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=MNn2
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l265 lab=vinn}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l266 lab=smp}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l267 lab=botn_2}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l268 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 550 0 0 {name=MPn2
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 580 0 1 {name=l269 lab=vinn}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l270 lab=smp_b}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l271 lab=botn_2}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l272 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MNn1
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l273 lab=vinn}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l274 lab=smp}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l275 lab=botn_1}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l276 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 550 0 0 {name=MPn1
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 580 0 1 {name=l277 lab=vinn}
C {devices/lab_pin.sym} 3180 550 0 0 {name=l278 lab=smp_b}
C {devices/lab_pin.sym} 3220 520 0 1 {name=l279 lab=botn_1}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l280 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 400 0 0 {name=MNn0
L=0.5
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l281 lab=vinn}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l282 lab=smp}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l283 lab=botn_0}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l284 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 550 0 0 {name=MPn0
L=0.35
W=4
nf=1
mult=1
ad="1.16" as="1.16" pd="8.58" ps="8.58"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 580 0 1 {name=l285 lab=vinn}
C {devices/lab_pin.sym} 3380 550 0 0 {name=l286 lab=smp_b}
C {devices/lab_pin.sym} 3420 520 0 1 {name=l287 lab=botn_0}
C {devices/lab_pin.sym} 3420 550 0 1 {name=l288 lab=avdd}
T {top-plate switches, standard vt to keep the plates from leaking} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTP
L=0.15
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l289 lab=topp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l290 lab=tsmp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l291 lab=vcm}
C {devices/lab_pin.sym} 20 900 0 1 {name=l292 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MTN
L=0.15
W=2
nf=1
mult=1
ad="0.58" as="0.58" pd="4.58" ps="4.58"
nrd="0.145" nrs="0.145"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 870 0 1 {name=l293 lab=topn}
C {devices/lab_pin.sym} 180 900 0 0 {name=l294 lab=tsmp}
C {devices/lab_pin.sym} 220 930 0 1 {name=l295 lab=vcm}
C {devices/lab_pin.sym} 220 900 0 1 {name=l296 lab=avss}
T {short carries the differential sampling current} 400 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MTS
L=0.15
W=4
nf=2
mult=1
ad="0.58" as="1.16" pd="4.58" ps="9.16"
nrd="0.0725" nrs="0.0725"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l297 lab=topp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l298 lab=tsmp}
C {devices/lab_pin.sym} 420 930 0 1 {name=l299 lab=topn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l300 lab=avss}
T {wire loads} 0 1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=CWvinp m=1 value=20f footprint=1206 device=wire}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l301 lab=vinp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l302 lab=avss}
C {devices/capa.sym} 200 1200 0 0 {name=CWvinn m=1 value=20f footprint=1206 device=wire}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l303 lab=vinn}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l304 lab=avss}
C {devices/capa.sym} 400 1200 0 0 {name=CWvcm m=1 value=5f footprint=1206 device=wire}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l305 lab=vcm}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l306 lab=avss}
T {wire loads: input routing past 18 gates per side, vcm to the top switches} 0 1260 0 0 0.3 0.3 {}
