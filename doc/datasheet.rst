Rawtick 25 MHz clock macro
==========================

Rawtick is an on-chip 25 MHz clock for SKY130 that needs no crystal and no
trim. A five-stage current-starved ring runs from an internal 1.5 V rail, and
an open-loop chain bends its control voltage over process and temperature to
hold the clock at 25 MHz. The target is ±10 % over process, supply, mismatch
and −40 to 125 °C, and the table below shows the corners where it is not met
yet. The macro powers down to leakage. On EN it wakes, counts the ring's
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

====================  ==============================================================================
Condition             Range
====================  ==============================================================================
AVDD                  3.0 to 3.6 V, steady while CLK is used; the frequency rows do not hold through
                      AVDD steps
DVDD                  1.62 to 1.98 V
VREF                  1.2 V from an accurate reference (through 10 kΩ in every bench). The frequency
                      rows hold at 1.2 V, and an error in VREF moves the clock by several times as
                      much, in per cent.
Junction temperature  −40 to 125 °C
CLK load              one sky130_fd_sc_hd__clkbuf_4 and 50 fF
READY load            20 fF
EN and RST_N edges    driven from DVDD through 1 kΩ, 1 ns edges in the benches
====================  ==============================================================================

The corners of the sign-off are tt (27 °C, AVDD 3.3 V, DVDD 1.8 V), slow (ss,
−40 °C, 3.0 V, 1.62 V, high R and C), fast (ff, 125 °C, 3.6 V, 1.98 V, low R
and C), sf (slow PMOS and fast NMOS, 125 °C, 3.0 V, 1.62 V) and fs (−40 °C,
3.6 V, 1.98 V). The frequency rows add −40, 27 and 125 °C and AVDD 3.0 and
3.6 V at each corner.

Electrical characteristics
--------------------------

Each row of the specification, and the project's own rows below them, with
the worst figure over the row's points. "Extracted core" means the analog
leaves as transistors with the core extracted; "cells" means the sequencer
as sky130_fd_sc_hd transistors. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 20 18

   * - Row
     - Condition
     - Limit
     - Figure (worst, where)
     - Run and netlist
   * - Frequency, typical
     - tt, 27 °C, AVDD 3.3 V, DVDD 1.8 V
     - 24.25 to 25.75 MHz
     - 25.48 MHz, met
     - freq, extracted core
   * - Frequency over corners
     - five corners, −40, 27, 125 °C, AVDD 3.0 and 3.6 V
     - 22.5 to 27.5 MHz
     - 20.78 MHz (sf, −40 °C) to 29.60 MHz (fast, 125 °C), 10 of 30 points outside, **missed**
     - freq, extracted core
   * - Frequency over mismatch
     - tt, 16 fixed seeds at −40, 27, 125 °C
     - 22.5 to 27.5 MHz
     - 24.97 to 27.49 MHz, met
     - freq, extracted core
   * - Drift
     - tt, −40 to 125 °C
     - ±3 %
     - 3.81 %, **missed**
     - drift, extracted core
   * - EN to READY
     - every corner
     - ≤ 10 us
     - 7.13 us (slow), met
     - chip, extracted core, sequencer in d_cosim
   * - Gated edges after READY
     - every corner, every gated cycle
     - within ±10 % of 25 MHz
     - 18.94 % (fast), 13.06 % (fs), **missed** at fast and fs, and at tt at
       −40 °C in the first cycles after READY
     - chip, extracted core
   * - Duty cycle at CLK
     - every corner, into clkbuf_4 and 50 fF
     - 45 to 55 %
     - 3.68 % from 50 % (fast), met
     - chip, extracted core
   * - Active current, AVDD plus DVDD
     - tt, CLK running
     - ≤ 200 uA
     - 69.4 uA, met
     - power, extracted core, cells
   * - Power-down current, AVDD plus DVDD
     - 125 °C, every corner
     - ≤ 2 uA
     - 0.076 uA (fast), met
     - power, extracted core, cells
   * - Frequency over corners, tight (stretch)
     - as frequency over corners
     - 23.5 to 26.5 MHz
     - 20.78 to 29.60 MHz, missed
     - freq, extracted core
   * - Period jitter, rms (stretch)
     - every corner
     - ≤ 50 ps
     - 127.8 ps (sf), 64.9 to 127.8 ps over the corners, missed
     - jitter, extracted core, **an estimate from .noise** (see Not verified)
   * - Regulator phase margin
     - every corner, real loads
     - ≥ 45°
     - 66.7° (sf), met
     - regulator_loop, schematic leaves, extracted core
   * - Ctat buffer phase margin
     - every corner
     - ≥ 45°
     - 61.9° (fs), met
     - ctat_loop, schematic, with the sensor's devices as its load
   * - Op-amp phase margin
     - every corner
     - ≥ 45°
     - 60.4° (fast), met
     - opamp_loop, schematic leaves, extracted core
   * - Model agreement
     - every corner
     - ≤ 1.5 %
     - 0.066 % (slow), met
     - model bench: model in Icarus against freq, extracted core
   * - Sequencer bench
     - logic
     - 0 failures, ≥ 20 checks
     - 0 failures in 157 checks, met
     - sequencer bench, RTL and model in Icarus
   * - Sequencer reset
     - logic
     - 0 unknown outputs
     - 0, met
     - sequencer bench, RTL in Icarus
   * - Routing of the sequencer
     - sky130hd, stock OpenROAD flow
     - 0 violations
     - 0, met
     - flow, routed sequencer
   * - Setup and hold slack
     - slow and fast Liberty, 5 % derate, CLK_RAW at 30 ns
     - ≥ 0 ns
     - setup 24.19 ns (slow), hold 0.150 ns (fast), met
     - flow, routed sequencer with its SPEF
   * - VREG peak (project)
     - every wake from EN with the supplies in range, every corner
     - ≤ 1.95 V
     - 1.517 V (fast), met
     - chip, extracted core
   * - CLK after reset in a high pulse (project)
     - every corner
     - ≤ 0.1 V
     - 0.39 uV (fast), met
     - chip, extracted core
   * - VREG after reset in a high pulse (project)
     - every corner
     - ≤ 0.1 V
     - 0.44 mV (sf), met
     - chip, extracted core
   * - Held VCTRL (project)
     - tt
     - ≤ 2 mV from the live value
     - 0.05 mV, met
     - frozen, extracted core
   * - Uncompensated spread (project, stretch)
     - VCTRL held at its tt value, −40 and 125 °C, each corner's AVDD
     - 22.5 to 27.5 MHz
     - 6.85 MHz (sf, −40 °C) to 54.27 MHz (fs, 125 °C), missed, as expected without the chain
     - frozen, extracted core
   * - Sigma over mean (project, stretch)
     - tt, 27 °C, 16 seeds
     - ≤ 1 %
     - 1.66 %, missed
     - freq, extracted core
   * - Core start (project)
     - every corner, core alone
     - ≤ 2 us
     - 1.26 us (slow), met
     - core_start of ``signoff/rawtick_core.toml``, extracted core

The frequency misses are at fast (27.9 to 29.6 MHz at every point), fs at
−40 °C (28.2 MHz) and sf at −40 °C (20.8 MHz): the sensor cannot tell ss and
ff from tt, and at sf and −40 °C VCTRL sits on the op-amp's floor. The gated
edges carry the same error. ``signoff/pending`` lists each miss with its
figure, and ``doc/design_notes.rst`` records three attempts at each binding
one.

Start-up and power-down
-----------------------

Rules for the integrator:

* Hold EN and RST_N low while AVDD and DVDD ramp, and release RST_N once both
  are in range. With EN high during a fast AVDD ramp, VREG follows AVDD above
  the 1.8 V devices' 1.95 V rating. The sequencer's flops start unknown, and
  until they are reset ANALOG_EN may hold the analog on. The Icarus reset
  test shows every output known after reset, with EN high or low and CLK_RAW
  idle or running.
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

.. list-table:: Wake at each corner, in us
   :header-rows: 1

   * - Corner
     - EN to VREG at 95 %
     - Start timer
     - Release to the running ring
     - EN to READY
   * - tt
     - 1.09
     - 1.68
     - 1.04
     - 6.25
   * - slow
     - 1.43
     - 2.11
     - 1.08
     - 7.13
   * - fast
     - 0.87
     - 1.48
     - 1.26
     - 5.76
   * - sf
     - 1.31
     - 1.48
     - 1.10
     - 6.25
   * - fs
     - 0.95
     - 2.03
     - 1.02
     - 6.25

The first three columns are the model bench's block figures (the analog part
woken by ANALOG_EN, extracted core). EN to READY is the wake_time row from
the chip bench, the macro with the sequencer in d_cosim. The rest of the wake
is the count of 66 edges.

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

.. list-table:: Model against transistors at each corner's own temperature and supplies
   :header-rows: 1

   * - Corner
     - Model CLK (MHz)
     - Transistor CLK (MHz)
     - Error (%)
     - Model wake (us)
     - Transistor wake (us)
     - Model off current (nA)
     - Transistor off current (nA)
   * - tt
     - 25.479
     - 25.483
     - 0.0145
     - 6.15
     - 6.25
     - 0.73
     - 0.74
   * - slow
     - 23.969
     - 23.984
     - 0.0655
     - 7.31
     - 7.13
     - 0.53
     - 0.54
   * - fast
     - 29.594
     - 29.602
     - 0.0277
     - 5.70
     - 5.76
     - 68.60
     - 72.45
   * - sf
     - 26.014
     - 26.023
     - 0.0352
     - 6.02
     - 6.13
     - 15.43
     - 15.54
   * - fs
     - 28.221
     - 28.224
     - 0.0081
     - 6.17
     - 6.25
     - 1.07
     - 1.09

The transistor columns are the freq bench, a wake of the whole macro with
the sequencer in d_cosim, and the whole macro off with the sequencer as
cells, each run by the model bench at the same corner (extracted core). The
model's frequency comes from the control block, which runs the op-amp, the
core, the shifter and the gate on ideal rails at the chain block's operating
point. Its wake is shorter than the transistors' at four corners, by up to
0.11 us, because the fitted settling starts the ring at its overshoot
frequency where the transistors' first cycles are slow. At slow the fitted
settling is a rise, and the model's wake is 0.18 us longer.

Not verified
------------

The following have not been checked by any run, or only partly:

* Only the core is drawn. The regulator, ctat, op-amp, shifter and gate are
  simulated from their schematics, and there is no layout, abstract or
  Liberty view of the whole macro.
* Frequency over the corners, the gated edges after READY and the drift miss
  their limits, as listed above. The mismatch run covers tt only.
* Corners that cross process, supply and temperature beyond the five of the
  sign-off were run only by ``scripts/crossings.sh``, outside CI. At fs,
  125 °C, AVDD 3.6 V and DVDD 1.98 V the duty cycle is 5.93 % from 50 %,
  outside its 5 % limit.
* Every bench runs with AVDD and DVDD steady and VREF at 1.2 V. With EN high,
  a fast AVDD ramp takes VREG above the 1.8 V devices' 1.95 V rating. A step
  of AVDD while CLK runs moves single CLK periods out of the ±10 % band, and
  no row bounds the supply rejection. EN raised without a valid VREF was
  analysed only as the rule above.
* Period jitter is an estimate. ngspice has no periodic noise analysis and
  its devices are silent in transient, so the bench integrates ``.noise`` of
  VCTRL, VREG and the ring's bias node VBN, with the ring parked, from 1 kHz
  to half the clock frequency, and converts it to period through slopes
  measured on copies of the extracted ring core. The white noise of each
  starving device is integrated over its tenth of the period. The two parts
  add as a root sum of squares. Noise below 1 kHz is left out.
* At the start of a wake VREG dips to −0.14 V for about 0.1 us (tt, the model
  bench's transistor wake). No row bounds it, and its cause has not been
  analysed.
* While VCTRL is held at VREG, the op-amp's inverting input may exceed the
  1.8 V devices' 1.95 V gate rating at −40 °C. That is an estimate from the
  divider's values, and no run has checked it.
* The sequencer's flow times it with the kit's slow Liberty at −40 °C and
  1.60 V and its fast Liberty at −40 °C and 1.95 V, because no view reaches
  125 °C, with one RC rule set for both. The flow stops before its own LVS
  target (``make lvs``), which does not work with this installation, so the
  routed sequencer has no LVS.
* The real-number model's wake uses one exponential settling fitted over a
  window of the block run. Its wake delay is within 0.2 us of the
  transistors', and its first cycles after the ring starts are faster than
  the transistors'. At fast and sf the block's ring gives one more slow
  CLK_RAW edge before it runs, which the model leaves out.
* Ageing, electromigration, IR drop, latch-up and ESD were not checked.
