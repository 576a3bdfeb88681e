Rawtick 25 MHz clock macro
==========================

Rawtick is an on-chip 25 MHz clock for SKY130 that needs no crystal and no
trim. A five-stage current-starved ring runs from an internal 1.5 V rail, and
an open-loop chain bends its control voltage over process and temperature, so
that the clock stays within ±10 % over process, supply, mismatch and −40 to
125 °C. The macro powers down to leakage. On EN it wakes, counts the ring's
cycles while the chain settles, and then opens a glitch-free gate onto CLK
and raises READY. The compensation is the quasi-orthogonal PMOS threshold
sensor of *Study and Implementation of a PVT Insensitive CMOS Oscillator*
(MSc dissertation, University of Porto, 2014), section 4.2.

Every figure below names the run that made it and the netlist it came from.
Unless a row says otherwise, the figures are from the sign-off run of
``signoff/rawtick.toml`` in CI (``.ci/run`` on a clean clone), in which the
core (ring, bias leg and sensor) is simulated from its extracted layout
(Magic, capacitance only) and the other analog leaves from their schematics.
The sequencer runs as RTL in d_cosim, or as sky130_fd_sc_hd cells for the
current rows.

Block diagram
-------------

::

   VREF ─► regulator ─VREG 1.5 V─┬─► ctat ─VTHRM─┬─► sensor ─VPS─► op-amp
            (AVDD)               │               └─► VR ────────► op-amp
                                 └─► ring supply        op-amp ─VCTRL─► ring ─► shifter ─CLK_RAW─┬─► gate ─► CLK
   EN, RST_N ───────────────────────────────────────────────► sequencer ◄───────────────────────┘
                                                   ANALOG_EN ─► analog blocks, GATE_EN ─► gate, READY

Pins
----

========  =========  ==============  =====================================================
Pin       Direction  Domain          Function
========  =========  ==============  =====================================================
AVDD      supply     3.0 to 3.6 V    Regulator and ctat buffer
DVDD      supply     1.62 to 1.98 V  Shifter output, gate and sequencer
VSS       ground                     Common ground
VREF      input      1.2 V           Regulator reference
EN        input      DVDD            Asynchronous enable, active high
RST_N     input      DVDD            Asynchronous reset, active low
CLK       output     DVDD            Gated clock
READY     output     DVDD            High while CLK runs
========  =========  ==============  =====================================================

Operating conditions
--------------------

==============================  ===================================================
Condition                       Range
==============================  ===================================================
AVDD                            3.0 to 3.6 V
DVDD                            1.62 to 1.98 V
VREF                            1.2 V, from a source of up to 10 kΩ
Junction temperature            −40 to 125 °C
CLK load                        one sky130_fd_sc_hd__clkbuf_4 and 50 fF
READY load                      20 fF
EN and RST_N edges              driven from DVDD through 1 kΩ, 1 ns edges in the benches
==============================  ===================================================

The corners of the sign-off are tt (27 °C, AVDD 3.3 V, DVDD 1.8 V), slow (ss,
−40 °C, 3.0 V, 1.62 V, high R and C), fast (ff, 125 °C, 3.6 V, 1.98 V, low R
and C), sf (slow PMOS and fast NMOS, 125 °C, 3.0 V, 1.62 V) and fs (−40 °C,
3.6 V, 1.98 V). The frequency rows add −40, 27 and 125 °C and AVDD 3.0 and
3.6 V at each corner.

@CHARACTERISTICS@

Start-up and power-down
-----------------------

Rules for the integrator:

* Pulse RST_N low once after AVDD and DVDD have ramped. The sequencer's flops
  start unknown, and until they are reset ANALOG_EN may hold the analog on.
  The Icarus reset test shows every output known after the pulse, with EN
  high or low and CLK_RAW idle or running.
* Raise EN only while VREF is valid. Without VREF the ring never runs, the
  sequencer never counts, and the analog stays on after EN falls until RST_N
  is pulsed (design review R10).
* EN and RST_N are asynchronous. EN passes a two-flop synchroniser on the
  ring's own clock, so no setup to any other clock is needed.

Wake. EN raises ANALOG_EN at once, without a clock. The regulator brings VREG
up, and the op-amp's start timer holds VCTRL at VREG and CLK_RAW low while the
chain settles. At the timer's release one lone CLK_RAW pulse passes, and the
running ring starts about 1 us later, overshoots and settles to its frequency.
READY and GATE_EN rise together on the 66th CLK_RAW rising edge after EN
(two synchroniser stages, one hold stage and 63 Gray-code steps), and the
gate opens in the following low phase, so the first CLK pulse is whole.

@WAKE_TABLE@

Power-down. When EN falls, READY and GATE_EN fall on the second CLK_RAW
rising edge, the gate closes in the next low phase, and CLK stays low.
ANALOG_EN falls two edges after READY. The analog is switched off only once
CLK_RAW is low, by a latch in the shifter, so no CLK_RAW or CLK pulse is cut
short. The start timer is emptied whenever the analog is off, so every wake
from off takes the full time. An EN pulse that returns before ANALOG_EN falls
keeps the analog on; READY then returns after the count. RST_N asserted while
CLK is high lets that pulse finish, and the analog goes off with CLK low (rows
reset_clk_low and reset_analog_off).

Curves
------

The plots are generated by ``scripts/datasheet_plots.py`` from the sign-off
run's ``spec/values.csv`` and from the waveforms that the model bench's
transistor wake writes at tt.

.. image:: plot_frequency_temperature.png

Frequency against temperature at the five corners, AVDD 3.0 and 3.6 V
(frequency_corners, extracted core).

.. image:: plot_wake.png

The wake from EN to READY and CLK at tt, 27 °C: the macro with the sequencer
in d_cosim, extracted core (model bench, transistor wake).

.. image:: plot_mismatch.png

Frequency over the 16 fixed mismatch seeds at tt and −40, 27 and 125 °C
(frequency_mismatch, extracted core).

.. image:: rawtick_core_layout.png

The drawn core, 3213 um², clean in DRC (the kit's KLayout deck and Magic's
full rules) and LVS (``signoff run signoff/rawtick_core.toml``).

Real-number model
-----------------

``rtl/rawtick_model.sv`` is a timed real-number SystemVerilog model of the
analog part, and ``rawtick_model`` wraps it with the sequencer's RTL as the
whole macro. VREG rises with one time constant, the start timer releases
after a fixed time, one lone CLK_RAW pulse passes at release, and the ring
starts later and settles exponentially to its frequency. The period follows
from the frequency of the moment. The shifter's clamp latch and the gate's
latch are open only while CLK_RAW is low, as in the transistors, and the
supply current is a parameter for on and for off.

The model bench (``benches/model/model.tcl``) takes the parameters at each
corner from block simulations: the chain of regulator, ctat, op-amp and
sensor at its operating point with the ring parked, the op-amp, core,
shifter and gate running on the chain's rails, the analog part woken by
ANALOG_EN, and the analog part and the sequencer's cells off. It then runs
the model in Icarus and compares it with the freq bench, a wake of the whole
macro and a power-down of the whole macro at the same corner.

@MODEL_TABLE@

Not verified
------------

@NOT_VERIFIED@
