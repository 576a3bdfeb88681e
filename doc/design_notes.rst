Design notes
============

Failures met while building the first cut, and what fixed them. Figures are
from the schematic in plain ngspice runs unless a bench is named.

Ring stalls with lvt inverter PMOS
----------------------------------

The first ring used pfet_01v8_lvt W = 2 um, L = 1 um and nfet_01v8 W = 1 um,
L = 1 um as the inverter pair inside the starving devices. At tt, 27 C and
VCTRL = 0.30 V its amplitude shrank from 0.13 to 1.07 V towards 0.29 to 1.07 V
over 4 us and the frequency drifted with it. With thresholds of 0.45 V and
0.52 V against a 1.5 V rail, both inverter devices conduct over half of the
swing, so the two starving currents cancel at the output and the stage has
little gain. Standard-Vt devices (pfet_01v8 W = 4 um, nfet_01v8 W = 2 um, both
L = 0.35 um) leave almost no input range where both conduct. Every ring run
of ``make pick`` (three VCTRL values at each of seven temperatures, tt)
now oscillates, at 18 to 30 MHz.

Ring runs differ between plain ngspice and the sign-off
-------------------------------------------------------

The first pick table came from plain ngspice runs, and the picked trim put the
freq bench several per cent off 25 MHz. The sign-off runs ngspice with HSPICE
compatibility (``set ngbehavior=hsa`` in the ``.spiceinit`` of each run
folder), which changes how the kit's models are read and moves the ring by a
few per cent. ``scripts/pick_table.tcl`` now writes the same ``.spiceinit``
into its run folder and fails when ngspice does not report the compatibility
modes ``hs a``.

Frequency measured before the chain settled
-------------------------------------------

With the window starting at the first CLK edge, the freq bench read a ring
that was still speeding up. After the operating point and the kick, VCTRL and
the ring's supply current take about 2 us to settle, so freq, drift and
frozen measure 30 rises from 2 us. At 3.2 us of transient the 30th rise fell
outside the run on cold corners, so the transient is 3.6 us.

Bias leg kicked by the ring
---------------------------

The NMOS starving devices share their gate node VBN with the diode MBN of the
bias mirror. Each ring edge couples into VBN through the gate capacitance of
the five long devices. With MBP and MBN at W = 3 um and one finger, VBN was
still recovering from the ring's start when the measurement window opened.
Two fingers of W = 6 um settle it in about 0.25 us. Four fingers settle it
faster, but straighten the ring's VCTRL(T) more than the sensor can follow.

Ring did not start from the operating point
-------------------------------------------

A balanced ring has an operating point with every node at mid-rail, and the
transient can sit there for microseconds. At wake the op-amp releases VCTRL
from VREG, and the small pull-up MKP on one ring node, driven by the start
timer, kicks the ring off its balanced point at the moment of release. The
benches that start from the operating point kick one ring node with ``.ic``.

Drift at 125 C and the ring's temperature need
----------------------------------------------

The drift bench first gave more than 3 % at 125 C with the picked trim. The
picker fits the sensor chain's VCTRL(T) to the VCTRL that the ring needs for
25 MHz, and the two curves bend the opposite way. The chain is concave
because of the curvature of VEB, while M1's VSG is linear in temperature. The
ring's need was convex (6.9 mV below the line through -40 C and 125 C, at
27 C), because the ring is partly limited by its inverters. The starving PMOS
runs in triode with about 0.15 V across it, and the inverters' gate
capacitance sits on its drain. Attempts, with the bow at 27 C and VCTRL at
-40, 27 and 125 C, all at tt in hsa mode:

.. list-table::
   :header-rows: 1

   * - Change to the ring
     - Bow at 27 C
     - VCTRL for 25 MHz
   * - inverters W = 4 / 2 um (first cut)
     - -6.9 mV
     - 0.138, 0.247, 0.423 V
   * - NMOS starving W = 6 um
     - -13.5 mV
     -
   * - NMOS bias W = 12 um
     - +1.0 mV
     - 0.012 V at -40 C
   * - inverters W = 2 / 1 um
     - -27.7 mV
     -
   * - inverters W = 6 / 3 um (kept)
     - +3.5 mV
     - 0.034, 0.169, 0.357 V
   * - inverters W = 8 / 4 um
     - VCTRL too low cold
     -
   * - lvt inverters
     - ring erratic
     -
   * - VREG 1.6 V, inverters 6 / 3 um
     - -1.8 mV
     - 0.162, 0.287, 0.475 V
   * - VREG 1.6 V, inverters 8 / 4 um
     - +3.3 mV
     - 0.057, 0.211, 0.43 V

Inverters of W = 6 / 3 um bend the need to the sensor's side, and M1 at
W = 70 um, L = 20 um lifted the picked thermal gain off its lower bound. The
drift bench then gave 2.20 % at 125 C (signoff sim drift, tt, schematic). M1
was later shrunk to W = 40 um, L = 10 um for the wake (below), and the drift
bench gives 2.55 %. The price is VCTRL: 28 mV at -40 C at tt, so a slow
corner has no room below it. A 1.6 V rail keeps VCTRL at 0.16 V when cold, and
is the next step for the corners.

Op-amp output floor
-------------------

At -40 C VCTRL stopped at 50 mV, above the 29 mV the ring needs. The output
stage's NMOS (MK, 10 uA) also sinks the feedback divider (about 5.7 uA) and
the replica's current (1.9 uA), and in triode near 50 mV it had nothing
left. MK at W = 40 um, 20 uA, reaches 29 mV.

Pick grid too coarse
--------------------

The picker's grid step of thermal gain moved the predicted worst error by
about 0.3 %, so two neighbouring points could differ more than the residual
itself. The sweep now refines one coarse step on each side of the best point
at a tenth of the step.

First wake took over 10 us
--------------------------

With M1 at W = 70 um, L = 20 um the first wake from rest did not reach READY
within 11 us at tt (plain ngspice run of the chip bench's first wake). When
VTHRM comes up, M1's gate capacitance (4.5 pF) drags VPS up to 1.68 V, and
only the sensor's 87 nA brings it back, with a time constant of about 2.2 us.
VCTRL follows VPS times 2.2, so the ring ran slowly for microseconds. Each change
below was tried on the same run, times from EN:

.. list-table::
   :header-rows: 1

   * - Change
     - EN to READY
     - VCTRL settled
   * - none
     - over 10.7 us
     - after 11 us
   * - PMOS clamp on VPS while RUN is low
     - 7.0 us
     - after 9 us, from below, so READY came while VCTRL was still 0.1 V low
   * - M1 at W = 40 um, L = 10 um (400 um^2, 1.3 pF)
     - 8.4 us
     - 7 us
   * - the same, release switch MS four times wider
     - 7.2 us
     - 5.5 us
   * - the same, start timer 2 us instead of 3 us
     - 5.9 us
     - 5 us

The last line is the design. M1 keeps the area floor of its mismatch budget,
and W/L = 4 keeps its current density near the earlier one, so the pick moved
little (predicted score 2.44 %, and 2.51 % once the pick took in the bench offset below). Twice the sensor current as well halved the
time constant again, but pushed the picked thermal gain onto its lower bound
(predicted score 8.85 %).

Gated cycles cut short by a repeated edge
-----------------------------------------

The chip bench printed no gated_error_pct at tt, because the clock
measurement stopped after 14 cycles of a window. A ``meas ... when ... rise=1``
that starts 1 ps after an edge can return that same edge again, 12 ps early, by
interpolation inside the time step, and the loop took that as the end of the
clock. The search for the next rising edge now starts a quarter of the nominal
period after the last one, and the tt run measures 923 gated cycles.

Power bench timed out
---------------------

With the sequencer as kit-cell transistors the power bench had not finished
after 20 minutes. The kit cells add about 600 devices, and each Newton
iteration took about 6 ms against under 1 ms with d_cosim. Limiting the step to
1 ns instead of 0.1 ns, and disabling at 11.3 us instead of 15.3 us, brings the
run to about four minutes. Truncation error control still gives the ring's
edges short steps, and the figures are averages over microseconds.

Pick and bench disagree by 0.35 %
---------------------------------

The freq bench at tt ran at 25.69 MHz where the pick's ring runs gave
25.60 MHz for the same VCTRL, and the pick had put the 27 C error level with
the drift, so the typical row had only 0.06 MHz left. The ring's kickback
rides on VCTRL behind the op-amp's release switch, which the pick's ideal
VCTRL source lacks. The pick added this offset to its 27 C term, and the
freq bench gave 25.55 MHz and a drift of 2.55 %. The typed offset has since
given way to a bench term that ``make pick`` measures at every corner (below).

Op-amp loop bench on a stale sensor
-----------------------------------

The first opamp_loop bench fed the op-amp from an ideal 1.5 V source and
carried its own copy of the sensor and six starving gates. The copy kept an
old M1 (W = 50 um, L = 8 um) after the core had moved on, and the sign-off
refused the bench because it never used the corner's supply. The bench now
builds VREG with the regulator from AVDD, VTHRM and VR with the ctat, and VPS
with rawtick_core itself. The core's RUN is held low, so its start kick parks
the ring (n1 at 1.49 V, the other nodes at the rails, tt) and VCTRL sees the real starving gates as a linear load. At tt the
bench's VCTRL (0.166 V) now equals the freq bench's.

Pick over every corner, with a corner gain
------------------------------------------

The pick first ran its blocks at tt only, with G fixed at 1.2. ``make pick``
now runs the veb, sensor and ring decks at each corner of
``signoff/rawtick.limits.toml`` at -40, 27 and 125 C, and at tt over the seven
temperatures of the drift row. Each deck loads the same model cards that the
sign-off writes into its run.sp for that corner, so slow and fast also move
the resistors and capacitors. The pnp's current follows absolute res_high_po,
which is why the veb deck runs at each corner's res setting. VREG in every
deck is ``pick::vreg``, so a ring on a raised rail is picked with
``--vreg``.

The sweep chooses thermal gain, offset and G together. A point's score is the
largest of three ratios: the worst frequency error over every corner and
temperature against 10 %, the error at tt 27 C against 3 %, and the tt drift
(largest difference from the 27 C error) against 3 %. A score under 1 meets
every bar. Among points within 0.01 of the lowest score, the one with the
smallest worst error wins.

A point is left out when any row's VTHRM passes 2.7 V, which the ctat buffer
cannot reach on AVDD 3.0 V, or when VPS comes within 0.1 V of VREG, above the
op-amp's input range. Without these limits the first sweep over the corners
chose VTHRM = 2.86 V at -40 C.

The chain's lengths are effective lengths. Each res_high_po adds
0.247 um to its drawn length in the kit's model, and its head of
345.8 Ohm over weff + 0.1558 adds a body-equivalent length, so at
W = 0.5 um every resistor gains 1.053 um. ``pick::ends`` computes this from
``pick::resistor_width``, and ``make pick`` checks it against a run of two
resistors of 20 um and 200 um at 30 C (``runs/pick/resistor_tt_30.log``),
which gives 1.0529 um, equal to the model's figure. The schematics still carry
W = 0.5 um, so a wider chain changes them together with that variable.

Bench term in place of the typed offset
---------------------------------------

With the committed trim, the freq bench at tt 27 C ran at 19.96 MHz where the
pick's ring run gave 19.90 MHz at the same VCTRL of 0.2185 V, 0.32 % apart. To
find the cause we ran the ring and shifter alone in plain ngspice decks with
the sign-off's tt header at 27 C, changing one thing at a time, and measured
30 ring cycles from 2 us as the bench does.

.. list-table::
   :header-rows: 1

   * - VREG
     - VCTRL driven by
     - Frequency
     - Against the row above
   * - ideal 1.5015 V
     - ideal source at 0.2185 V
     - 19.896 MHz
     -
   * - ideal 1.50135 V (the bench's mean)
     - ideal source at 0.2185 V
     - 19.877 MHz
     - -0.09 %
   * - ideal 1.50135 V
     - rawtick_opamp through its release switch, mean 0.2185 V
     - 19.992 MHz
     - +0.57 %
   * - rawtick_regulator
     - rawtick_opamp (freq bench)
     - 19.959 MHz
     - -0.16 %

The op-amp's output path is the largest part. The ring's edges kick VCTRL
through the starving gates, and behind the release switch and the op-amp's
output the kicks do not average out, so the ring runs faster at the same mean
VCTRL. The regulator takes back a quarter of it through its lower mean and its
ripple. The pick's ring runs cannot use the real op-amp, though, because the
sf corner at -40 C needs a VCTRL below the op-amp's floor, and the ring table
must still bracket 25 MHz there.

So the pick keeps its ideal VCTRL source and measures the difference instead.
``make pick`` runs the freq bench itself (benches/freq.sp, the whole analog on
the trim in place) at each corner at 27 C, then a ring run at the bench's own
mean VCTRL, and writes 100 ln(f_bench / f_ring) into the ``bench`` column of
``runs/pick.csv``. The sweep adds it to every error of that corner, at every
temperature. The transient of these runs is 0.8 us longer than the bench's, so
that a stale trim that leaves the ring near 15 MHz still gives its 30 cycles.
A ring table from the candidate runs (``--ring``) has no bench term, since it
belongs to the ring that the freq bench ran.

First pick over the corners
---------------------------

``make pick`` on the schematic with M1 at W = 42 um in 14 fingers chose a
thermal gain of 1.210, an offset of 1.361 V and G = 1.26 (corner gain 2.26),
with a score of 1.38. The bench terms were +0.18 % (slow) to +0.38 % (fast),
measured on the trim before this pick, which ran the freq bench at 19.96 MHz
at tt. Predicted errors in per cent:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - +1.18
     - -2.98
     - +0.66
   * - slow
     - -8.34
     - -13.71
     - -12.38
   * - fast
     - +11.11
     - +7.64
     - +13.64
   * - sf
     - -13.36
     - -10.03
     - +1.08
   * - fs
     - +11.84
     - +0.96
     - -1.81

No choice meets the 10 % bar. The sensor gives the same VPS at slow, tt and
fast to within 1 mV, so no corner gain separates them, while the ring needs
VCTRL 60 mV apart between slow and fast at 125 C. sf at -40 C needs
-40 mV, below what the op-amp can give. Since the corner term sets the score,
the tt terms may take up to 1.38 times their bars, and the pick leaves the tt
drift at a predicted 4.2 %. With this trim ``signoff sim signoff/rawtick.toml
freq --corner tt`` (schematic) gives 25.26, 24.38 and 25.26 MHz at -40, 27
and 125 C.
