v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Glitch-free clock gate} -300 -160 0 0 0.4 0.4 {}
T {Every pfet_01v8 on DVDD is at least 0.25 um long, because at 0.15 um it leaks about 0.2 uA per um of width at ff 125 C.} -300 -100 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CLK_RAW}
C {ipin.sym} -300 120 0 0 {name=p4 lab=GATE_EN}
C {opin.sym} -300 160 0 0 {name=p5 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCIP W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clk_raw_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK_RAW}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {W 0.84 um: latch clock, L 0.25 um for leakage} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MCIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=clk_raw_b}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=CLK_RAW}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {minimum: half of MCIP} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MGLN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=gate_hold}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=clk_raw_b}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=GATE_EN}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=VSS}
T {pass gate open while CLK_RAW is low} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MGLP W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=gate_hold}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=CLK_RAW}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=GATE_EN}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=DVDD}
T {on CLK_RAW itself, so it closes before GATE_EN moves, L 0.25 um for leakage} 1810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MGKP1 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=keep_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=gate_hold_b}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=DVDD}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=DVDD}
T {minimum: keeper, L 0.25 um for leakage} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MGKP2 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l21 lab=gate_hold}
C {lab_pin.sym} 540 200 0 0 {name=l22 lab=clk_raw_b}
C {lab_pin.sym} 580 170 0 1 {name=l23 lab=keep_p}
C {lab_pin.sym} 580 200 0 1 {name=l24 lab=DVDD}
T {minimum: keeper, L 0.25 um for leakage} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MGKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l25 lab=gate_hold}
C {lab_pin.sym} 1100 200 0 0 {name=l26 lab=CLK_RAW}
C {lab_pin.sym} 1140 230 0 1 {name=l27 lab=keep_n}
C {lab_pin.sym} 1140 200 0 1 {name=l28 lab=VSS}
T {minimum: keeper} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MGKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l29 lab=keep_n}
C {lab_pin.sym} 1660 200 0 0 {name=l30 lab=gate_hold_b}
C {lab_pin.sym} 1700 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l32 lab=VSS}
T {minimum: keeper} 1810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MGIP W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=gate_hold_b}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=gate_hold}
C {lab_pin.sym} 20 370 0 1 {name=l35 lab=DVDD}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=DVDD}
T {W 0.84 um: keeper and MGOP, L 0.25 um for leakage} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MGIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l37 lab=gate_hold_b}
C {lab_pin.sym} 540 400 0 0 {name=l38 lab=gate_hold}
C {lab_pin.sym} 580 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l40 lab=VSS}
T {minimum: half of MGIP} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 400 0 0 {name=MGOP W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l41 lab=gate_open}
C {lab_pin.sym} 1100 400 0 0 {name=l42 lab=gate_hold_b}
C {lab_pin.sym} 1140 370 0 1 {name=l43 lab=DVDD}
C {lab_pin.sym} 1140 400 0 1 {name=l44 lab=DVDD}
T {W 0.84 um: one AND input, L 0.25 um for leakage} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MGON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l45 lab=gate_open}
C {lab_pin.sym} 1660 400 0 0 {name=l46 lab=gate_hold_b}
C {lab_pin.sym} 1700 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l48 lab=VSS}
T {minimum: half of MGOP} 1810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MANP1 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=clk_gated_b}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=gate_open}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=DVDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=DVDD}
T {W 1.5 um: one of a parallel pair, L 0.25 um for leakage} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MANP2 W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l53 lab=clk_gated_b}
C {lab_pin.sym} 540 600 0 0 {name=l54 lab=CLK_RAW}
C {lab_pin.sym} 580 570 0 1 {name=l55 lab=DVDD}
C {lab_pin.sym} 580 600 0 1 {name=l56 lab=DVDD}
T {W 1.5 um: one of a parallel pair, L 0.25 um for leakage} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MANN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l57 lab=clk_gated_b}
C {lab_pin.sym} 1100 600 0 0 {name=l58 lab=CLK_RAW}
C {lab_pin.sym} 1140 630 0 1 {name=l59 lab=and_stack}
C {lab_pin.sym} 1140 600 0 1 {name=l60 lab=VSS}
T {W 1.5 um: series pair, CLK_RAW at the output side} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MANN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l61 lab=and_stack}
C {lab_pin.sym} 1660 600 0 0 {name=l62 lab=gate_open}
C {lab_pin.sym} 1700 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l64 lab=VSS}
T {W 1.5 um: series pair} 1810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MDRP W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 lab=CLK}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=clk_gated_b}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=DVDD}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=DVDD}
T {W 5 um: clkbuf_4 input and 50 fF, L 0.25 um for leakage} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MDRN W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l69 lab=CLK}
C {lab_pin.sym} 540 800 0 0 {name=l70 lab=clk_gated_b}
C {lab_pin.sym} 580 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l72 lab=VSS}
T {W 2.5 um: clkbuf_4 input and 50 fF} 690 780 0 0 0.2 0.2 {}
