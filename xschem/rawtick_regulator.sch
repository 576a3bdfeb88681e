v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -300 160 0 0 {name=p5 lab=EN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VREG}
C {opin.sym} -300 240 0 0 {name=p7 lab=ENA}
C {opin.sym} -300 280 0 0 {name=p8 lab=ENA_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=en_inverted}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {L 0.5 um: low leakage at 125 C} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MI2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=en_inverted}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {L 0.5 um: low leakage at 125 C} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 0 0 0 {name=ML1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=shifted_inverted}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=VSS}
T {W 4 um: wins over the latch at 1.62 V, -40 C} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=ML2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=shifted}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=en_inverted}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=VSS}
T {W 4 um: wins over the latch at 1.62 V, -40 C} 1810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=ML3 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=shifted}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=shifted_inverted}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=AVDD}
T {L 2 um: weak latch, easy to flip} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 200 0 0 {name=ML4 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 540 200 0 0 {name=l22 lab=shifted_inverted}
C {lab_pin.sym} 580 230 0 1 {name=l23 lab=shifted}
C {lab_pin.sym} 580 200 0 1 {name=l24 lab=AVDD}
T {L 2 um: weak latch, easy to flip} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 200 0 0 {name=MO1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1100 200 0 0 {name=l26 lab=shifted}
C {lab_pin.sym} 1140 230 0 1 {name=l27 lab=ENA_B}
C {lab_pin.sym} 1140 200 0 1 {name=l28 lab=AVDD}
T {W 2 um: drives the off switches} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 200 0 0 {name=MO2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l29 lab=ENA_B}
C {lab_pin.sym} 1660 200 0 0 {name=l30 lab=shifted}
C {lab_pin.sym} 1700 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l32 lab=VSS}
T {W 1 um: drives the off switches} 1810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MO3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=shifted_inverted}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=ENA}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=AVDD}
T {W 2 um: drives the ctat switches too} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 400 0 0 {name=MO4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l37 lab=ENA}
C {lab_pin.sym} 540 400 0 0 {name=l38 lab=shifted_inverted}
C {lab_pin.sym} 580 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l40 lab=VSS}
T {W 1 um: drives the ctat switches too} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 400 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1100 400 0 0 {name=l42 lab=ENA_B}
C {lab_pin.sym} 1140 430 0 1 {name=l43 lab=bias_supply}
C {lab_pin.sym} 1140 400 0 1 {name=l44 lab=AVDD}
T {W 1 um: switch, drop small at 2 uA} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 400 0 0 {name=RB W=0.35 L=1300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l45 lab=bias_supply}
C {lab_pin.sym} 1680 430 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 1660 400 0 0 {name=l47 lab=VSS}
T {L 1300 um: about 2 uA from AVDD} 1810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MB W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=bias}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=bias}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=VSS}
T {L 4 um: matches the tail} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 600 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l52 lab=bias}
C {lab_pin.sym} 540 600 0 0 {name=l53 lab=ENA_B}
C {lab_pin.sym} 580 630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l55 lab=VSS}
T {W 1 um: holds the tail off} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 600 0 0 {name=MT W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l56 lab=tail}
C {lab_pin.sym} 1100 600 0 0 {name=l57 lab=bias}
C {lab_pin.sym} 1140 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1140 600 0 1 {name=l59 lab=VSS}
T {W 8 um: four times the bias, sets slew} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 600 0 0 {name=M1 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l60 lab=gate_drive}
C {lab_pin.sym} 1660 600 0 0 {name=l61 lab=VREF}
C {lab_pin.sym} 1700 630 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 1700 600 0 1 {name=l63 lab=VSS}
T {L 4 um: low gm/Id keeps the loop slow} 1810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M2 W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l64 lab=mirror}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=feedback}
C {lab_pin.sym} 20 830 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l67 lab=VSS}
T {L 4 um: low gm/Id keeps the loop slow} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 800 0 0 {name=M3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l68 lab=AVDD}
C {lab_pin.sym} 540 800 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} 580 830 0 1 {name=l70 lab=mirror}
C {lab_pin.sym} 580 800 0 1 {name=l71 lab=AVDD}
T {L 4 um: output resistance for gain} 690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 800 0 0 {name=M4 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l72 lab=AVDD}
C {lab_pin.sym} 1100 800 0 0 {name=l73 lab=mirror}
C {lab_pin.sym} 1140 830 0 1 {name=l74 lab=gate_drive}
C {lab_pin.sym} 1140 800 0 1 {name=l75 lab=AVDD}
T {L 4 um: output resistance for gain} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 800 0 0 {name=MP W=60 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l76 lab=AVDD}
C {lab_pin.sym} 1660 800 0 0 {name=l77 lab=gate_drive}
C {lab_pin.sym} 1700 830 0 1 {name=l78 lab=VREG}
C {lab_pin.sym} 1700 800 0 1 {name=l79 lab=AVDD}
T {W 60 um: weak inversion at 50 uA for gm} 1810 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CC W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l80 lab=compensation}
C {lab_pin.sym} 0 1030 0 0 {name=l81 lab=VREG}
T {4 pF: Miller, keeps the margin over 45 degrees with the running ring as load at every corner} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1000 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l82 lab=AVDD}
C {lab_pin.sym} 540 1000 0 0 {name=l83 lab=ENA}
C {lab_pin.sym} 580 1030 0 1 {name=l84 lab=gate_drive}
C {lab_pin.sym} 580 1000 0 1 {name=l85 lab=AVDD}
T {W 1 um: holds the pass device off} 690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1000 0 0 {name=MS4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l86 lab=VREG}
C {lab_pin.sym} 1100 1000 0 0 {name=l87 lab=ENA_B}
C {lab_pin.sym} 1140 1030 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1140 1000 0 1 {name=l89 lab=VSS}
T {W 2 um: empties the decap in a few us} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1000 0 0 {name=MK W=12 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l90 lab=boost_sink}
C {lab_pin.sym} 1660 1000 0 0 {name=l91 lab=bias}
C {lab_pin.sym} 1700 1030 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l93 lab=VSS}
T {W 12 um: six times the bias, pulls the gate down fast} 1810 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MKS W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l94 lab=gate_drive}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=boost}
C {lab_pin.sym} 20 1230 0 1 {name=l96 lab=boost_sink}
C {lab_pin.sym} 20 1200 0 1 {name=l97 lab=VSS}
T {W 2 um: switch, off once VREG is up} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1200 0 0 {name=MDN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l98 lab=boost}
C {lab_pin.sym} 540 1200 0 0 {name=l99 lab=VREG}
C {lab_pin.sym} 580 1230 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l101 lab=VSS}
T {W 1 um: trips near one Vtn on VREG} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1200 0 0 {name=MDP W=0.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l102 lab=ENA}
C {lab_pin.sym} 1100 1200 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1140 1230 0 1 {name=l104 lab=boost}
C {lab_pin.sym} 1140 1200 0 1 {name=l105 lab=AVDD}
T {L 10 um: weak pull-up, a fraction of a uA} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1200 0 0 {name=MS5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l106 lab=boost}
C {lab_pin.sym} 1660 1200 0 0 {name=l107 lab=ENA_B}
C {lab_pin.sym} 1700 1230 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l109 lab=VSS}
T {W 1 um: boost off while disabled} 1810 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RT W=0.5 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l110 lab=VREG}
C {lab_pin.sym} 0 1430 0 0 {name=l111 lab=feedback}
C {lab_pin.sym} -20 1400 0 0 {name=l112 lab=VSS}
T {one unit of five: 1.5 V from 1.2 V} 130 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1400 0 0 {name=RD1 W=0.5 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l113 lab=feedback}
C {lab_pin.sym} 560 1430 0 0 {name=l114 lab=divider_1}
C {lab_pin.sym} 540 1400 0 0 {name=l115 lab=VSS}
T {unit 200 um: about 2 uA down the divider} 690 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1400 0 0 {name=RD2 W=0.5 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l116 lab=divider_1}
C {lab_pin.sym} 1120 1430 0 0 {name=l117 lab=divider_2}
C {lab_pin.sym} 1100 1400 0 0 {name=l118 lab=VSS}
T {unit 200 um} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1400 0 0 {name=RD3 W=0.5 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 0 {name=l119 lab=divider_2}
C {lab_pin.sym} 1680 1430 0 0 {name=l120 lab=divider_3}
C {lab_pin.sym} 1660 1400 0 0 {name=l121 lab=VSS}
T {unit 200 um} 1810 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RD4 W=0.5 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l122 lab=divider_3}
C {lab_pin.sym} 0 1630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l124 lab=VSS}
T {unit 200 um} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1600 0 0 {name=MD W=30 L=10 mult=10 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 540 1600 0 0 {name=l126 lab=VREG}
C {lab_pin.sym} 580 1630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 580 1600 0 1 {name=l128 lab=VSS}
T {23 pF of thin oxide: takes the ring pulses, VREG stays under 1.8 V} 690 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1600 0 0 {name=RZ W=0.5 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l129 lab=gate_drive}
C {lab_pin.sym} 1120 1630 0 0 {name=l130 lab=compensation}
C {lab_pin.sym} 1100 1600 0 0 {name=l131 lab=VSS}
T {L 40 um, 29 kOhm: zero near crossover lifts the margin with the ring silent} 1250 1580 0 0 0.2 0.2 {}
