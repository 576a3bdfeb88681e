v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VREG}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ENA}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ENA_B}
C {opin.sym} -300 200 0 0 {name=p6 lab=VTHRM}
C {opin.sym} -300 240 0 0 {name=p7 lab=VR}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT W=2 L=\{l_ctat_top\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {picked length, W 2 um: ratio sigma near 0.08 % for mismatch} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RB W=2 L=\{l_ctat_bottom\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l4 lab=VCT}
C {lab_pin.sym} 560 30 0 0 {name=l5 lab=emitter}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=VSS}
T {picked length: about 3 uA through the pnp} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1120 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 1100 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=VSS}
T {kit pnp, base and collector on the substrate} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MSB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l10 lab=bias_supply}
C {lab_pin.sym} 1660 0 0 0 {name=l11 lab=ENA_B}
C {lab_pin.sym} 1700 -30 0 1 {name=l12 lab=AVDD}
C {lab_pin.sym} 1700 0 0 1 {name=l13 lab=AVDD}
T {W 1 um: switch, small drop at 2 uA} 1810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RBIAS W=0.35 L=1300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l14 lab=bias_supply}
C {lab_pin.sym} 0 230 0 0 {name=l15 lab=bias}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=VSS}
T {L 1300 um at W 0.35 um: about 1.6 uA from AVDD} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=MNB W=8 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l17 lab=bias}
C {lab_pin.sym} 540 200 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 580 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l20 lab=VSS}
T {W/L 2: moderate inversion, low Vdsat in the copies} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 200 0 0 {name=MSBO W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l21 lab=bias}
C {lab_pin.sym} 1100 200 0 0 {name=l22 lab=ENA_B}
C {lab_pin.sym} 1140 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l24 lab=VSS}
T {W 1 um: holds every copy off} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 200 0 0 {name=MNT W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1660 200 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 1700 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l28 lab=VSS}
T {half the bias: 0.8 uA, saturated at 0.15 V under a 1 V input} 1810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN1 W=60 L=15 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=pair_first}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=VCT}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=VSS}
T {900 um2: offset floor, weak inversion fits a 0.9 V input} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 400 0 0 {name=MN2 W=60 L=15 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l33 lab=pair_mirror}
C {lab_pin.sym} 540 400 0 0 {name=l34 lab=FB}
C {lab_pin.sym} 580 430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 580 400 0 1 {name=l36 lab=VSS}
T {900 um2: matches MN1} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 400 0 0 {name=MCA1 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l37 lab=first}
C {lab_pin.sym} 1100 400 0 0 {name=l38 lab=VREG}
C {lab_pin.sym} 1140 430 0 1 {name=l39 lab=pair_first}
C {lab_pin.sym} 1140 400 0 1 {name=l40 lab=VSS}
T {cascode on VREG, matches MCA2} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 400 0 0 {name=MCA2 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 1660 400 0 0 {name=l42 lab=VREG}
C {lab_pin.sym} 1700 430 0 1 {name=l43 lab=pair_mirror}
C {lab_pin.sym} 1700 400 0 1 {name=l44 lab=VSS}
T {cascode on VREG: keeps the large gate-drain charge of MN2 off the mirror while FB slews} 1810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MCL1 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=pair_first}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=pair_first}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {L 4 um: a few nA at 125 C, matched by MCL2} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 600 0 0 {name=MCL2 W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l49 lab=pair_mirror}
C {lab_pin.sym} 540 600 0 0 {name=l50 lab=pair_mirror}
C {lab_pin.sym} 580 630 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 580 600 0 1 {name=l52 lab=VSS}
T {clamp: takes the charge MN2 pushes into pair_mirror at wake, while the cascode is cut off} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 600 0 0 {name=MPM1 W=2 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 1100 600 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 1140 570 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 1140 600 0 1 {name=l56 lab=AVDD}
T {long and narrow: strong inversion keeps its share of the offset small} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 600 0 0 {name=MPM2 W=2 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l57 lab=first}
C {lab_pin.sym} 1660 600 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 1700 570 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 1700 600 0 1 {name=l60 lab=AVDD}
T {matches MPM1} 1810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MPO W=40 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=VTHRM}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=first}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=AVDD}
T {W 40 um: 0.3 V drop at 12 uA, so VTHRM reaches 2.7 V at AVDD 3.0 V} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=CC W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l65 lab=compensation}
C {lab_pin.sym} 560 830 0 0 {name=l66 lab=VTHRM}
T {1.35 pF: Miller, crossover near 0.35 MHz} 690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 800 0 0 {name=RZ W=0.5 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l67 lab=first}
C {lab_pin.sym} 1120 830 0 0 {name=l68 lab=compensation}
C {lab_pin.sym} 1100 800 0 0 {name=l69 lab=VSS}
T {L 40 um, 29 kOhm: zero near crossover} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 800 0 0 {name=CFF W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l70 lab=VR}
C {lab_pin.sym} 1680 830 0 0 {name=l71 lab=FB}
T {1.35 pF: cancels most of the FB pole, the input pair gate on 113 kOhm} 1810 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MCP1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l72 lab=compare_mirror}
C {lab_pin.sym} -20 1000 0 0 {name=l73 lab=VCT}
C {lab_pin.sym} 20 1030 0 1 {name=l74 lab=compare_tail}
C {lab_pin.sym} 20 1000 0 1 {name=l75 lab=VSS}
T {comparator, an eighth of MCP2: releases the boost 75 mV before FB reaches VCT} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1000 0 0 {name=MCP2 W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l76 lab=boost}
C {lab_pin.sym} 540 1000 0 0 {name=l77 lab=FB}
C {lab_pin.sym} 580 1030 0 1 {name=l78 lab=compare_tail}
C {lab_pin.sym} 580 1000 0 1 {name=l79 lab=VSS}
T {eight times MCP1} 690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1000 0 0 {name=MCT W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l80 lab=compare_tail}
C {lab_pin.sym} 1100 1000 0 0 {name=l81 lab=bias}
C {lab_pin.sym} 1140 1030 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1140 1000 0 1 {name=l83 lab=VSS}
T {W 2 um: 0.4 uA} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1000 0 0 {name=MCM1 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l84 lab=compare_mirror}
C {lab_pin.sym} 1660 1000 0 0 {name=l85 lab=compare_mirror}
C {lab_pin.sym} 1700 970 0 1 {name=l86 lab=AVDD}
C {lab_pin.sym} 1700 1000 0 1 {name=l87 lab=AVDD}
T {small: fast, need not be exact} 1810 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MCM2 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l88 lab=boost}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=compare_mirror}
C {lab_pin.sym} 20 1170 0 1 {name=l90 lab=AVDD}
C {lab_pin.sym} 20 1200 0 1 {name=l91 lab=AVDD}
T {matches MCM1} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1200 0 0 {name=MSC W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l92 lab=boost}
C {lab_pin.sym} 540 1200 0 0 {name=l93 lab=ENA_B}
C {lab_pin.sym} 580 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l95 lab=VSS}
T {W 1 um: boost off while disabled} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1200 0 0 {name=MKB W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l96 lab=boost_sink}
C {lab_pin.sym} 1100 1200 0 0 {name=l97 lab=bias}
C {lab_pin.sym} 1140 1230 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1140 1200 0 1 {name=l99 lab=VSS}
T {W 20 um: 4 uA, VTHRM slews about 3 V/us} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1200 0 0 {name=MKS W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l100 lab=first}
C {lab_pin.sym} 1660 1200 0 0 {name=l101 lab=boost}
C {lab_pin.sym} 1700 1230 0 1 {name=l102 lab=boost_sink}
C {lab_pin.sym} 1700 1200 0 1 {name=l103 lab=VSS}
T {L 1 um: little leakage into the first stage} 1810 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=MBP W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l104 lab=pair_mirror}
C {lab_pin.sym} -20 1400 0 0 {name=l105 lab=boost}
C {lab_pin.sym} 20 1430 0 1 {name=l106 lab=pair_first}
C {lab_pin.sym} 20 1400 0 1 {name=l107 lab=VSS}
T {ties the pair drains during the boost, so MN2 takes over at its operating point} 130 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1400 0 0 {name=MBM W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l108 lab=mirror}
C {lab_pin.sym} 540 1400 0 0 {name=l109 lab=boost}
C {lab_pin.sym} 580 1430 0 1 {name=l110 lab=first}
C {lab_pin.sym} 580 1400 0 1 {name=l111 lab=VSS}
T {keeps the mirror near its bias during the boost} 690 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1400 0 0 {name=MPR W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 1 {name=l112 lab=release}
C {lab_pin.sym} 1100 1400 0 0 {name=l113 lab=first}
C {lab_pin.sym} 1140 1370 0 1 {name=l114 lab=AVDD}
C {lab_pin.sym} 1140 1400 0 1 {name=l115 lab=AVDD}
T {replica of MPO: conducts once MPO does} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1400 0 0 {name=MNR W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l116 lab=release}
C {lab_pin.sym} 1660 1400 0 0 {name=l117 lab=bias}
C {lab_pin.sym} 1700 1430 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1700 1400 0 1 {name=l119 lab=VSS}
T {L 8 um: about 0.1 uA against MPR} 1810 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MSR W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l120 lab=release}
C {lab_pin.sym} -20 1600 0 0 {name=l121 lab=ENA_B}
C {lab_pin.sym} 20 1630 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l123 lab=VSS}
T {W 1 um: release low while disabled} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1600 0 0 {name=MHP W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l124 lab=hold}
C {lab_pin.sym} 540 1600 0 0 {name=l125 lab=release}
C {lab_pin.sym} 580 1570 0 1 {name=l126 lab=AVDD}
C {lab_pin.sym} 580 1600 0 1 {name=l127 lab=AVDD}
T {inverter, no current at rest} 690 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1600 0 0 {name=MHN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l128 lab=hold}
C {lab_pin.sym} 1100 1600 0 0 {name=l129 lab=release}
C {lab_pin.sym} 1140 1630 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1140 1600 0 1 {name=l131 lab=VSS}
T {inverter, no current at rest} 1250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1600 0 0 {name=MKH W=40 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l132 lab=hold_sink}
C {lab_pin.sym} 1660 1600 0 0 {name=l133 lab=bias}
C {lab_pin.sym} 1700 1630 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l135 lab=VSS}
T {W 40 um: 8 uA more while VTHRM is held} 1810 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MKHS W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l136 lab=first}
C {lab_pin.sym} -20 1800 0 0 {name=l137 lab=hold}
C {lab_pin.sym} 20 1830 0 1 {name=l138 lab=hold_sink}
C {lab_pin.sym} 20 1800 0 1 {name=l139 lab=VSS}
T {brings MPO to its threshold sooner} 130 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1800 0 0 {name=MSH W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1770 0 1 {name=l140 lab=VTHRM}
C {lab_pin.sym} 540 1800 0 0 {name=l141 lab=hold}
C {lab_pin.sym} 580 1830 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 580 1800 0 1 {name=l143 lab=VSS}
T {holds VTHRM while the boost pulls the first stage down, so CC cannot drive it negative} 690 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1800 0 0 {name=RTAP W=2 L=\{l_buffer_tap\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l144 lab=VTHRM}
C {lab_pin.sym} 1120 1830 0 0 {name=l145 lab=VR}
C {lab_pin.sym} 1100 1800 0 0 {name=l146 lab=VSS}
T {picked length: VR tap} 1250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1800 0 0 {name=RFB W=2 L=\{l_buffer_feedback\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l147 lab=VR}
C {lab_pin.sym} 1680 1830 0 0 {name=l148 lab=FB}
C {lab_pin.sym} 1660 1800 0 0 {name=l149 lab=VSS}
T {picked length, W 2 um like the rest of the string: ratio sigma near 0.05 %} 1810 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RGND W=2 L=\{l_buffer_ground\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l150 lab=FB}
C {lab_pin.sym} 0 2030 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l152 lab=VSS}
T {picked length} 130 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 2000 0 0 {name=MSF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 2030 0 1 {name=l153 lab=first}
C {lab_pin.sym} 540 2000 0 0 {name=l154 lab=ENA}
C {lab_pin.sym} 580 1970 0 1 {name=l155 lab=AVDD}
C {lab_pin.sym} 580 2000 0 1 {name=l156 lab=AVDD}
T {W 1 um: holds MPO off} 690 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 2000 0 0 {name=MSO W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 1 {name=l157 lab=VTHRM}
C {lab_pin.sym} 1100 2000 0 0 {name=l158 lab=ENA_B}
C {lab_pin.sym} 1140 2030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1140 2000 0 1 {name=l160 lab=VSS}
T {W 1 um: empties VTHRM and the sensor} 1250 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 2000 0 0 {name=MSM W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 2030 0 1 {name=l161 lab=mirror}
C {lab_pin.sym} 1660 2000 0 0 {name=l162 lab=ENA}
C {lab_pin.sym} 1700 1970 0 1 {name=l163 lab=AVDD}
C {lab_pin.sym} 1700 2000 0 1 {name=l164 lab=AVDD}
T {W 1 um: mirror off, not slowly leaking off} 1810 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MSCM W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l165 lab=compare_mirror}
C {lab_pin.sym} -20 2200 0 0 {name=l166 lab=ENA}
C {lab_pin.sym} 20 2170 0 1 {name=l167 lab=AVDD}
C {lab_pin.sym} 20 2200 0 1 {name=l168 lab=AVDD}
T {W 1 um: comparator mirror off} 130 2180 0 0 0.2 0.2 {}
