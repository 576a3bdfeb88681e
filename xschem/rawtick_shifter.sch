v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring to CLK_RAW shifter with enable latch and clamp} -300 -160 0 0 0.4 0.4 {}
T {Every pfet_01v8 on DVDD is at least 0.25 um long, because at 0.15 um it leaks about 0.2 uA per um of width at ff 125 C.} -300 -100 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -300 40 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RING}
C {ipin.sym} -300 160 0 0 {name=p5 lab=RUN}
C {ipin.sym} -300 200 0 0 {name=p6 lab=AEN}
C {opin.sym} -300 240 0 0 {name=p7 lab=ENL}
C {opin.sym} -300 280 0 0 {name=p8 lab=ENL_B}
C {opin.sym} -300 320 0 0 {name=p9 lab=CLK_RAW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSQP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ring_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RING}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
T {lvt: a 1 V |Vtp| would barely conduct at the 0.5 V low level} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MSQN W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=ring_b}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=RING}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {W/L against MSQP sets the trip point, tuned for 50 % at CLK_RAW} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MRGP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=ring_gated}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ring_b}
C {lab_pin.sym} 1140 -30 0 1 {name=l11 lab=VREG}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=VREG}
T {lvt, as every PMOS on VREG} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MRGP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=ring_gated}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=RUN}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=VREG}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=VREG}
T {RUN low holds ring_gated high} 1810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRGN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=ring_gated}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ring_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=run_stack}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {W 1 um: series pair} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MRGN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l21 lab=run_stack}
C {lab_pin.sym} 540 200 0 0 {name=l22 lab=RUN}
C {lab_pin.sym} 580 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l24 lab=VSS}
T {W 1 um: series pair} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 200 0 0 {name=MRIP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l25 lab=ring_gated_b}
C {lab_pin.sym} 1100 200 0 0 {name=l26 lab=ring_gated}
C {lab_pin.sym} 1140 170 0 1 {name=l27 lab=VREG}
C {lab_pin.sym} 1140 200 0 1 {name=l28 lab=VREG}
T {lvt, as every PMOS on VREG} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MRIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l29 lab=ring_gated_b}
C {lab_pin.sym} 1660 200 0 0 {name=l30 lab=ring_gated}
C {lab_pin.sym} 1700 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l32 lab=VSS}
T {W 0.5 um: one shifter gate} 1810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MLSN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=shifted}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ring_gated_b}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {W 1.5 um: beats MLSP1 with 1.5 V of gate drive at DVDD 1.98 V} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MLSN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l37 lab=shifted_b}
C {lab_pin.sym} 540 400 0 0 {name=l38 lab=ring_gated}
C {lab_pin.sym} 580 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l40 lab=VSS}
T {W 1.5 um: beats MLSP2 with 1.5 V of gate drive at DVDD 1.98 V} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MLSP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l41 lab=shifted}
C {lab_pin.sym} 1100 400 0 0 {name=l42 lab=shifted_b}
C {lab_pin.sym} 1140 370 0 1 {name=l43 lab=DVDD}
C {lab_pin.sym} 1140 400 0 1 {name=l44 lab=DVDD}
T {L 0.5 um: weak load, easy to flip} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MLSP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l45 lab=shifted_b}
C {lab_pin.sym} 1660 400 0 0 {name=l46 lab=shifted}
C {lab_pin.sym} 1700 370 0 1 {name=l47 lab=DVDD}
C {lab_pin.sym} 1700 400 0 1 {name=l48 lab=DVDD}
T {L 0.5 um: weak load, easy to flip} 1810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLSU W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=shifted}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ring_gated_b}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=DVDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=DVDD}
T {holds shifted high with VREG at 0, off at 0.3 V VSG while running} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MLSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l53 lab=shifted_b}
C {lab_pin.sym} 540 600 0 0 {name=l54 lab=ENL_B}
C {lab_pin.sym} 580 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l56 lab=VSS}
T {holds shifted_b low while ENL is low} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 600 0 0 {name=MCLP1 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 1 {name=l57 lab=clamp_stack}
C {lab_pin.sym} 1100 600 0 0 {name=l58 lab=ENL_B}
C {lab_pin.sym} 1140 570 0 1 {name=l59 lab=DVDD}
C {lab_pin.sym} 1140 600 0 1 {name=l60 lab=DVDD}
T {W 2 um: series pair, L 0.25 um for leakage} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MCLP2 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l61 lab=clk_early}
C {lab_pin.sym} 1660 600 0 0 {name=l62 lab=shifted}
C {lab_pin.sym} 1700 570 0 1 {name=l63 lab=clamp_stack}
C {lab_pin.sym} 1700 600 0 1 {name=l64 lab=DVDD}
T {W 2 um: series pair, L 0.25 um for leakage} 1810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCLN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=clk_early}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=shifted}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {W 0.5 um: pulls clk_early down as shifted rises} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MCLN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l69 lab=clk_early}
C {lab_pin.sym} 540 800 0 0 {name=l70 lab=ENL_B}
C {lab_pin.sym} 580 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l72 lab=VSS}
T {minimum: only holds the clamp} 690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 800 0 0 {name=MB1P W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 830 0 1 {name=l73 lab=clk_early_b}
C {lab_pin.sym} 1100 800 0 0 {name=l74 lab=clk_early}
C {lab_pin.sym} 1140 770 0 1 {name=l75 lab=DVDD}
C {lab_pin.sym} 1140 800 0 1 {name=l76 lab=DVDD}
T {W 1 um: first buffer stage, L 0.25 um for leakage} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MB1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l77 lab=clk_early_b}
C {lab_pin.sym} 1660 800 0 0 {name=l78 lab=clk_early}
C {lab_pin.sym} 1700 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1700 800 0 1 {name=l80 lab=VSS}
T {W 0.5 um: half of MB1P} 1810 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MB2P W=3 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l81 lab=CLK_RAW}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=clk_early_b}
C {lab_pin.sym} 20 970 0 1 {name=l83 lab=DVDD}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=DVDD}
T {W 3 um: gate block and sequencer clock pins, L 0.25 um for leakage} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MB2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l85 lab=CLK_RAW}
C {lab_pin.sym} 540 1000 0 0 {name=l86 lab=clk_early_b}
C {lab_pin.sym} 580 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l88 lab=VSS}
T {W 1.5 um: gate block and sequencer clock pins} 690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MELN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l89 lab=enable_hold}
C {lab_pin.sym} 1100 1000 0 0 {name=l90 lab=clk_early_b}
C {lab_pin.sym} 1140 1030 0 1 {name=l91 lab=AEN}
C {lab_pin.sym} 1140 1000 0 1 {name=l92 lab=VSS}
T {clocked from clk_early, so it closes before AEN moves} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1000 0 0 {name=MELP W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l93 lab=enable_hold}
C {lab_pin.sym} 1660 1000 0 0 {name=l94 lab=clk_early}
C {lab_pin.sym} 1700 970 0 1 {name=l95 lab=AEN}
C {lab_pin.sym} 1700 1000 0 1 {name=l96 lab=DVDD}
T {clocked from clk_early, so it closes before AEN moves, L 0.25 um for leakage} 1810 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MEKP1 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=keep_p}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=ENL_B}
C {lab_pin.sym} 20 1170 0 1 {name=l99 lab=DVDD}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=DVDD}
T {minimum: keeper, L 0.25 um for leakage} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MEKP2 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1230 0 1 {name=l101 lab=enable_hold}
C {lab_pin.sym} 540 1200 0 0 {name=l102 lab=clk_early_b}
C {lab_pin.sym} 580 1170 0 1 {name=l103 lab=keep_p}
C {lab_pin.sym} 580 1200 0 1 {name=l104 lab=DVDD}
T {minimum: keeper, L 0.25 um for leakage} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=MEKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l105 lab=enable_hold}
C {lab_pin.sym} 1100 1200 0 0 {name=l106 lab=clk_early}
C {lab_pin.sym} 1140 1230 0 1 {name=l107 lab=keep_n}
C {lab_pin.sym} 1140 1200 0 1 {name=l108 lab=VSS}
T {minimum: keeper} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MEKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l109 lab=keep_n}
C {lab_pin.sym} 1660 1200 0 0 {name=l110 lab=ENL_B}
C {lab_pin.sym} 1700 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l112 lab=VSS}
T {minimum: keeper} 1810 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MEIP W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l113 lab=ENL_B}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=enable_hold}
C {lab_pin.sym} 20 1370 0 1 {name=l115 lab=DVDD}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=DVDD}
T {W 1 um: timer switch, clamp and keeper, L 0.25 um for leakage} 130 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MEIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l117 lab=ENL_B}
C {lab_pin.sym} 540 1400 0 0 {name=l118 lab=enable_hold}
C {lab_pin.sym} 580 1430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 580 1400 0 1 {name=l120 lab=VSS}
T {W 0.5 um: half of MEIP} 690 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1400 0 0 {name=MEOP W=1 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 1 {name=l121 lab=ENL}
C {lab_pin.sym} 1100 1400 0 0 {name=l122 lab=ENL_B}
C {lab_pin.sym} 1140 1370 0 1 {name=l123 lab=DVDD}
C {lab_pin.sym} 1140 1400 0 1 {name=l124 lab=DVDD}
T {W 1 um: regulator EN, about 20 fF, L 0.25 um for leakage} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MEON W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l125 lab=ENL}
C {lab_pin.sym} 1660 1400 0 0 {name=l126 lab=ENL_B}
C {lab_pin.sym} 1700 1430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 1400 0 1 {name=l128 lab=VSS}
T {W 0.5 um: half of MEOP} 1810 1380 0 0 0.2 0.2 {}
