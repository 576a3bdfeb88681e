v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VTHRM}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VPS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VCTRL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {opin.sym} -400 200 0 0 {name=p6 lab=RING}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RUN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSP1 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1a lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l1b lab=VCTRL}
C {lab_pin.sym} 20 30 0 1 {name=l1c lab=ps1}
C {lab_pin.sym} 20 0 0 1 {name=l1d lab=VREG}
T {W 3.75 L 14: 52 um^2 for mismatch; narrower puts the extracted ring's VCTRL at tt and -40 C under the op-amp's floor, wider leaves VPS no headroom under VREG} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP1 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l2a lab=ps1}
C {lab_pin.sym} -20 200 0 0 {name=l2b lab=n5}
C {lab_pin.sym} 20 230 0 1 {name=l2c lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=l2d lab=VREG}
T {W 6 L 0.35: standard Vt, so the ring stays in one mode up to 125 C where lvt switches jump between two; W 6 bends the ring's VCTRL(T) towards the sensor's curvature} 130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MIN1 W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l3a lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l3b lab=n5}
C {lab_pin.sym} 20 430 0 1 {name=l3c lab=ns1}
C {lab_pin.sym} 20 400 0 1 {name=l3d lab=VSS}
T {W 3 L 0.35: half of MIP1, trip point near the middle of the swing} 130 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSN1 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l4a lab=ns1}
C {lab_pin.sym} -20 600 0 0 {name=l4b lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l4c lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l4d lab=VSS}
T {W 3.75 L 14: half the diode MBN, so each stage sinks what its PMOS sources} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MSP2 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5a lab=VREG}
C {lab_pin.sym} 680 0 0 0 {name=l5b lab=VCTRL}
C {lab_pin.sym} 720 30 0 1 {name=l5c lab=ps2}
C {lab_pin.sym} 720 0 0 1 {name=l5d lab=VREG}
T {starving, as stage 1} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MIP2 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l6a lab=ps2}
C {lab_pin.sym} 680 200 0 0 {name=l6b lab=n1}
C {lab_pin.sym} 720 230 0 1 {name=l6c lab=n2}
C {lab_pin.sym} 720 200 0 1 {name=l6d lab=VREG}
T {as stage 1} 830 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MIN2 W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l7a lab=n2}
C {lab_pin.sym} 680 400 0 0 {name=l7b lab=n1}
C {lab_pin.sym} 720 430 0 1 {name=l7c lab=ns2}
C {lab_pin.sym} 720 400 0 1 {name=l7d lab=VSS}
T {as stage 1} 830 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MSN2 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l8a lab=ns2}
C {lab_pin.sym} 680 600 0 0 {name=l8b lab=VBN}
C {lab_pin.sym} 720 630 0 1 {name=l8c lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l8d lab=VSS}
T {as stage 1} 830 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MSP3 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9a lab=VREG}
C {lab_pin.sym} 1380 0 0 0 {name=l9b lab=VCTRL}
C {lab_pin.sym} 1420 30 0 1 {name=l9c lab=ps3}
C {lab_pin.sym} 1420 0 0 1 {name=l9d lab=VREG}
T {starving, as stage 1} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MIP3 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l10a lab=ps3}
C {lab_pin.sym} 1380 200 0 0 {name=l10b lab=n2}
C {lab_pin.sym} 1420 230 0 1 {name=l10c lab=n3}
C {lab_pin.sym} 1420 200 0 1 {name=l10d lab=VREG}
T {as stage 1} 1530 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MIN3 W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l11a lab=n3}
C {lab_pin.sym} 1380 400 0 0 {name=l11b lab=n2}
C {lab_pin.sym} 1420 430 0 1 {name=l11c lab=ns3}
C {lab_pin.sym} 1420 400 0 1 {name=l11d lab=VSS}
T {as stage 1} 1530 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MSN3 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l12a lab=ns3}
C {lab_pin.sym} 1380 600 0 0 {name=l12b lab=VBN}
C {lab_pin.sym} 1420 630 0 1 {name=l12c lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l12d lab=VSS}
T {as stage 1} 1530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSP4 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13a lab=VREG}
C {lab_pin.sym} 2080 0 0 0 {name=l13b lab=VCTRL}
C {lab_pin.sym} 2120 30 0 1 {name=l13c lab=ps4}
C {lab_pin.sym} 2120 0 0 1 {name=l13d lab=VREG}
T {starving, as stage 1} 2230 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MIP4 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l14a lab=ps4}
C {lab_pin.sym} 2080 200 0 0 {name=l14b lab=n3}
C {lab_pin.sym} 2120 230 0 1 {name=l14c lab=n4}
C {lab_pin.sym} 2120 200 0 1 {name=l14d lab=VREG}
T {as stage 1} 2230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MIN4 W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l15a lab=n4}
C {lab_pin.sym} 2080 400 0 0 {name=l15b lab=n3}
C {lab_pin.sym} 2120 430 0 1 {name=l15c lab=ns4}
C {lab_pin.sym} 2120 400 0 1 {name=l15d lab=VSS}
T {as stage 1} 2230 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSN4 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l16a lab=ns4}
C {lab_pin.sym} 2080 600 0 0 {name=l16b lab=VBN}
C {lab_pin.sym} 2120 630 0 1 {name=l16c lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l16d lab=VSS}
T {as stage 1} 2230 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MSP5 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17a lab=VREG}
C {lab_pin.sym} 2780 0 0 0 {name=l17b lab=VCTRL}
C {lab_pin.sym} 2820 30 0 1 {name=l17c lab=ps5}
C {lab_pin.sym} 2820 0 0 1 {name=l17d lab=VREG}
T {starving, as stage 1} 2930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MIP5 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l18a lab=ps5}
C {lab_pin.sym} 2780 200 0 0 {name=l18b lab=n4}
C {lab_pin.sym} 2820 230 0 1 {name=l18c lab=n5}
C {lab_pin.sym} 2820 200 0 1 {name=l18d lab=VREG}
T {as stage 1} 2930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MIN5 W=3 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l19a lab=n5}
C {lab_pin.sym} 2780 400 0 0 {name=l19b lab=n4}
C {lab_pin.sym} 2820 430 0 1 {name=l19c lab=ns5}
C {lab_pin.sym} 2820 400 0 1 {name=l19d lab=VSS}
T {as stage 1} 2930 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MSN5 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l20a lab=ns5}
C {lab_pin.sym} 2780 600 0 0 {name=l20b lab=VBN}
C {lab_pin.sym} 2820 630 0 1 {name=l20c lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l20d lab=VSS}
T {as stage 1} 2930 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MBP W=7.5 L=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l21a lab=VREG}
C {lab_pin.sym} 3480 0 0 0 {name=l21b lab=VCTRL}
C {lab_pin.sym} 3520 30 0 1 {name=l21c lab=VBN}
C {lab_pin.sym} 3520 0 0 1 {name=l21d lab=VREG}
T {bias leg, two starving PMOS fingers: same current density, half the impedance at VBN} 3630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MBN W=7.5 L=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l22a lab=VBN}
C {lab_pin.sym} 3480 600 0 0 {name=l22b lab=VBN}
C {lab_pin.sym} 3520 630 0 1 {name=l22c lab=VSS}
C {lab_pin.sym} 3520 600 0 1 {name=l22d lab=VSS}
T {diode for the NMOS starving gates, as two starving devices: VBN recovers from the ring's kickback within a cycle} 3630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M1 W=45 L=10 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l23a lab=VTHRM}
C {lab_pin.sym} -20 1000 0 0 {name=l23b lab=VPS}
C {lab_pin.sym} 20 1030 0 1 {name=l23c lab=VPS}
C {lab_pin.sym} 20 1000 0 1 {name=l23d lab=VTHRM}
T {W 45 L 10 in 12 fingers of 3.75 um: 450 um^2 over the 400 um^2 mismatch floor, the starving row's finger width for matching, and about 1.3 pF at VPS so VPS settles within the start timer; own well at VTHRM} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=M2 W=0.42 L=19.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l24a lab=VPS}
C {lab_pin.sym} 680 1000 0 0 {name=l24b lab=VSS}
C {lab_pin.sym} 720 1030 0 1 {name=l24c lab=vx}
C {lab_pin.sym} 720 1000 0 1 {name=l24d lab=VPS}
T {L 19.9: longest that loads at ss (20 gives Pclm <= 0), triode under VPS, well at VPS} 830 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=M3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l25a lab=vx}
C {lab_pin.sym} 1380 1000 0 0 {name=l25b lab=VSS}
C {lab_pin.sym} 1420 1030 0 1 {name=l25c lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l25d lab=VPS}
T {narrow diode, strong inversion, holds vx above Vtp} 1530 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MSP6 W=3.75 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l6r1 lab=VREG}
C {lab_pin.sym} 4180 0 0 0 {name=l6r2 lab=VCTRL}
C {lab_pin.sym} 4220 30 0 1 {name=l6r3 lab=ps6}
C {lab_pin.sym} 4220 0 0 1 {name=l6r4 lab=VREG}
T {output stage: the ring's starving pair and a 2:1 inverter, so its trip point is the ring's own; W 4 / 2 loads n5 less than a ring stage} 4330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MIP6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l6r5 lab=ps6}
C {lab_pin.sym} 4180 200 0 0 {name=l6r6 lab=n5}
C {lab_pin.sym} 4220 230 0 1 {name=l6r7 lab=RING}
C {lab_pin.sym} 4220 200 0 1 {name=l6r8 lab=VREG}
T {light load, so its edges are sharp} 4330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=MIN6 W=2 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l6r9 lab=RING}
C {lab_pin.sym} 4180 400 0 0 {name=l6r10 lab=n5}
C {lab_pin.sym} 4220 430 0 1 {name=l6r11 lab=ns6}
C {lab_pin.sym} 4220 400 0 1 {name=l6r12 lab=VSS}
T {as the ring} 4330 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MSN6 W=3.75 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l6r13 lab=ns6}
C {lab_pin.sym} 4180 600 0 0 {name=l6r14 lab=VBN}
C {lab_pin.sym} 4220 630 0 1 {name=l6r15 lab=VSS}
C {lab_pin.sym} 4220 600 0 1 {name=l6r16 lab=VSS}
T {as the ring} 4330 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 200 0 0 {name=MKP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=lk1 lab=VREG}
C {lab_pin.sym} 4880 200 0 0 {name=lk2 lab=RUN}
C {lab_pin.sym} 4920 230 0 1 {name=lk3 lab=n1}
C {lab_pin.sym} 4920 200 0 1 {name=lk4 lab=VREG}
T {start kick: holds n1 high while RUN is low, so the ring leaves its balanced point at release; smallest device, least load on n1} 5030 180 0 0 0.2 0.2 {}
