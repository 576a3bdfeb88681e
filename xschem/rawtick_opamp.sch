v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VPS}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VR}
C {opin.sym} -300 160 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ENB}
C {opin.sym} -300 240 0 0 {name=p7 lab=RUN}
C {opin.sym} -300 280 0 0 {name=p8 lab=OUT}
C {ipin.sym} -300 320 0 0 {name=p9 lab=FB}
T {OUT and FB are tied at the level above. They are apart only so that opamp_loop can open the loop.} -300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB W=0.5 L=660 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {L 660 um: about 2 uA through MB} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l4 lab=bias}
C {lab_pin.sym} 540 0 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 580 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=VSS}
T {bias diode, unit for MT and MK} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MT W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 1100 0 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 1140 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1140 0 0 1 {name=l11 lab=VSS}
T {twice MB: 4 uA tail} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MK W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSS}
T {ten times MB: 20 uA, so that in triode near 30 mV it still sinks the 8 uA of the feedback divider and the replica (at 10 uA VCTRL stopped at 50 mV, -40 C)} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MIP W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l16 lab=first}
C {lab_pin.sym} 540 200 0 0 {name=l17 lab=VPS}
C {lab_pin.sym} 580 230 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 580 200 0 1 {name=l19 lab=VSS}
T {400 um2: mismatch floor of the pair} 690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MIN W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l20 lab=mirror}
C {lab_pin.sym} 1100 200 0 0 {name=l21 lab=inverting}
C {lab_pin.sym} 1140 230 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1140 200 0 1 {name=l23 lab=VSS}
T {400 um2: mismatch floor of the pair} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MLD W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l24 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=VREG}
C {lab_pin.sym} 20 400 0 1 {name=l27 lab=VREG}
T {lvt at W/L 10 for a low drop, 640 um2 for offset} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 400 0 0 {name=MLO W=80 L=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l28 lab=first}
C {lab_pin.sym} 540 400 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 580 370 0 1 {name=l30 lab=VREG}
C {lab_pin.sym} 580 400 0 1 {name=l31 lab=VREG}
T {lvt at W/L 10 for a low drop, 640 um2 for offset} 690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 400 0 0 {name=MO W=100 L=4 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l32 lab=OUT}
C {lab_pin.sym} 1100 400 0 0 {name=l33 lab=first}
C {lab_pin.sym} 1140 370 0 1 {name=l34 lab=VREG}
C {lab_pin.sym} 1140 400 0 1 {name=l35 lab=VREG}
T {load density, 2.5 times: about 5 uA at the worked point} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RZ W=0.5 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=first}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=zero}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=VSS}
T {about 14 kOhm: Miller zero into the left half-plane} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=CC W=26 L=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 540 600 0 0 {name=l40 lab=zero}
C {lab_pin.sym} 580 570 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 580 600 0 1 {name=l42 lab=OUT}
T {about 3 pF in accumulation, well at OUT} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=RIN W=2 L=\{l_opamp_input\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l43 lab=VR}
C {lab_pin.sym} 1120 630 0 0 {name=l44 lab=inverting}
C {lab_pin.sym} 1100 600 0 0 {name=l45 lab=VSS}
T {picked length, W 2 um: G = R_fb / R_in with a ratio sigma near 0.05 %} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RFB W=2 L=\{l_opamp_feedback\} mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l46 lab=inverting}
C {lab_pin.sym} 0 830 0 0 {name=l47 lab=FB}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=VSS}
T {picked length, W 2 um like R_in} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=CF W=10 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l49 lab=FB}
C {lab_pin.sym} 540 800 0 0 {name=l50 lab=inverting}
C {lab_pin.sym} 580 770 0 1 {name=l51 lab=FB}
C {lab_pin.sym} 580 800 0 1 {name=l52 lab=FB}
T {about 1 pF across R_fb: cancels the pole of the input gate} 690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 800 0 0 {name=MH W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 830 0 1 {name=l53 lab=VCTRL}
C {lab_pin.sym} 1100 800 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 1140 770 0 1 {name=l55 lab=VREG}
C {lab_pin.sym} 1140 800 0 1 {name=l56 lab=VREG}
T {holds the starving gates at VREG while the timer runs} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=VCTRL}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=pass}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=VSS}
T {twice MSR: VCTRL leaves VREG in about 0.3 us at release, well inside the wake budget} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MSR W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l61 lab=pass}
C {lab_pin.sym} 540 1000 0 0 {name=l62 lab=pass}
C {lab_pin.sym} 580 1030 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 580 1000 0 1 {name=l64 lab=VSS}
T {replica, sets the gate of MS one Vgs above OUT} 690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1000 0 0 {name=RS W=0.5 L=500 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l65 lab=pass_supply}
C {lab_pin.sym} 1120 1030 0 0 {name=l66 lab=pass}
C {lab_pin.sym} 1100 1000 0 0 {name=l67 lab=VSS}
T {about 1 uA into MSR} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSE W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l68 lab=pass_supply}
C {lab_pin.sym} -20 1200 0 0 {name=l69 lab=waiting}
C {lab_pin.sym} 20 1170 0 1 {name=l70 lab=VREG}
C {lab_pin.sym} 20 1200 0 1 {name=l71 lab=VREG}
T {no replica current during the wait} 130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1200 0 0 {name=MSD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l72 lab=pass}
C {lab_pin.sym} 540 1200 0 0 {name=l73 lab=waiting}
C {lab_pin.sym} 580 1230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 580 1200 0 1 {name=l75 lab=VSS}
T {holds MS off during the wait} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1200 0 0 {name=RT W=0.5 L=1300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l76 lab=VREG}
C {lab_pin.sym} 1120 1230 0 0 {name=l77 lab=timer}
C {lab_pin.sym} 1100 1200 0 0 {name=l78 lab=VSS}
T {about 1 MOhm: 2 us wait with CT; at tt VPS is then about 12 mV low and settles during the 64 counted cycles, by 5 us from EN against READY at 6.2 us} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=CT W=36 L=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l80 lab=timer}
C {lab_pin.sym} 20 1370 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l82 lab=VSS}
T {about 6 pF in accumulation, well at VSS} 130 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MDIS W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l83 lab=timer}
C {lab_pin.sym} 540 1400 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 580 1430 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 580 1400 0 1 {name=l86 lab=VSS}
T {W 8 um: empties CT in a few ns from ENB at 1.62 V} 690 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1400 0 0 {name=MWP W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 1 {name=l87 lab=waiting}
C {lab_pin.sym} 1100 1400 0 0 {name=l88 lab=timer}
C {lab_pin.sym} 1140 1370 0 1 {name=l89 lab=VREG}
C {lab_pin.sym} 1140 1400 0 1 {name=l90 lab=VREG}
T {with MWN, trips near 0.6 V} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MWN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l91 lab=waiting}
C {lab_pin.sym} -20 1600 0 0 {name=l92 lab=timer}
C {lab_pin.sym} 20 1630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l94 lab=VSS}
T {L 4 um: small crowbar current on the slow ramp} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=MLT W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l95 lab=timer}
C {lab_pin.sym} 540 1600 0 0 {name=l96 lab=waiting}
C {lab_pin.sym} 580 1570 0 1 {name=l97 lab=VREG}
C {lab_pin.sym} 580 1600 0 1 {name=l98 lab=VREG}
T {snaps the timer up once it trips, weak against MDIS} 690 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1600 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1630 0 1 {name=l99 lab=RUN}
C {lab_pin.sym} 1100 1600 0 0 {name=l100 lab=waiting}
C {lab_pin.sym} 1140 1570 0 1 {name=l101 lab=VREG}
C {lab_pin.sym} 1140 1600 0 1 {name=l102 lab=VREG}
T {drives RUN, MH and the shifter gate} 1250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MRN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l103 lab=RUN}
C {lab_pin.sym} -20 1800 0 0 {name=l104 lab=waiting}
C {lab_pin.sym} 20 1830 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l106 lab=VSS}
T {drives RUN, MH and the shifter gate} 130 1780 0 0 0.2 0.2 {}
