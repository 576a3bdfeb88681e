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
VCTRL source lacks. The pick now adds this offset to its 27 C term, and the
freq bench gives 25.55 MHz and a drift of 2.55 %.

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

Core layout contacts short of their li
--------------------------------------

Magic's full rules flagged 282 places (li.5) on the first drawing of the core.
Every diffusion contact was as wide as the li strip over it, and li must reach
0.08 um past a contact in one direction. The contacts across the fingers now
stop 0.14 um inside the diffusion, 0.08 um inside their li, and the li strips
of the switches run 0.08 um past both ends of their contacts. MKP's drain
contact was also under li's minimum area (li.6) until its strip got the same
length.

Latch-up reach in the middle of the rows
----------------------------------------

The same check gave LU.2 and LU.3 on the bias fingers. The far ends of MBN
and MBP lay 15.1 um from the tap rows across their 14 um fingers, just outside
the 15 um reach, and the taps at both ends of the switch bands were too far to
the side. A p+ and an n+ tap block in the switch bands under the bias fingers,
fed on metal2 from the VSS and VREG rails, bring every diffusion within reach.

Core GDS under a path name
--------------------------

The sign-off found no cell rawtick_core in the first GDS, because Magic's
``save build/layout/rawtick_core`` renames the cell to the whole path. The
script now changes into build/layout before it saves and writes.

Ring slower on the extracted core
---------------------------------

At the same VCTRL the extracted core runs well below the schematic. With the
core_start deck's window moved to ten cycles from 3 us (signoff sim at tt,
VCTRL 0.166 V, VREG 1.5 V), the schematic gave 25.34 MHz and the first
extracted layout 20.41 MHz. Plain ngspice runs of the same deck in hsa mode
gave 25.38 MHz with every extracted capacitor removed and 21.39 MHz with only
those on n1 to n5 and RING kept, so the ring nodes' wiring sets the loss. Each
node carries 2.3 to 3.1 fF, and n5 5.8 fF, against roughly 15 fF of device
load. The first cut ran n5's return to stage 1 on metal2 right over the
metal1 links between the stages. On metal3 it gives 20.61 MHz, once its
metal2 landing pads were widened for via2's enclosure (via2.4a). The rest is
the li beside the switch gates, the poly across the band between the switch
rows and the links themselves, so the chain's pick has to be run on the
extracted core, or the ring resized with this load.

Core start at the slow corner
-----------------------------

The core_start row first could not run, because its deck never used the
corner's supply. The core has no AVDD port, so the row now gives that reason,
and the deck feeds VREG and VTHRM from ideal sources. It then gave 1.256 us
at slow against its 1 us limit (extracted, signoff run of
``signoff/rawtick_core.toml``), and the schematic takes 1.198 us there. While
VCTRL is held at VREG, MBP carries no current and VBN sits near 0.27 V, so the
NMOS starving devices are off and the ring's nodes drift up once VCTRL falls.
VBN reaches 0.63 V only 0.8 us after release at ss and -40 C (plain ngspice
run of the sign-off's slow deck with VBN saved, extracted), because MBP's
current charges the gates of all eight NMOS starving fingers. The row stays
pending until the bias leg or the limit changes.
