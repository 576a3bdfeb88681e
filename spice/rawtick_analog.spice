* Rawtick analog level: every analog leaf, wired as in the block diagram

.subckt rawtick_analog AVDD DVDD VSS VREF AEN GATE_EN CLK_RAW CLK
xregulator AVDD DVDD VSS VREF ENL VREG ENA ENA_B rawtick_regulator
xctat AVDD VREG VSS ENA ENA_B VTHRM VR rawtick_ctat
xopamp VREG VSS VPS VR VCTRL ENL_B RUN OPAMP_OUT OPAMP_OUT rawtick_opamp
xcore VREG VTHRM VPS VCTRL VSS RING RUN rawtick_core
xshifter VREG DVDD VSS RING RUN AEN ENL ENL_B CLK_RAW rawtick_shifter
xgate DVDD VSS CLK_RAW GATE_EN CLK rawtick_gate

* wire estimates between blocks, 0.1 fF/um of met1 to ground
cwire_vreg VREG VSS 80f
cwire_vthrm VTHRM VSS 30f
cwire_vr VR VSS 30f
cwire_enl ENL VSS 20f
cwire_clk_raw CLK_RAW VSS 20f
.ends
