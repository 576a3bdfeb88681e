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

Chip bench near its time-out
----------------------------

A CI run stopped with the chip bench unfinished at two of its five corners,
fast among them, after its 30-minute time-out. In an earlier CI run on the same commit, the five corners had
taken 24 to 28 minutes while the other benches shared the 8 cores. The bench
ran 62.4 us with the step capped at 0.2 ns: 1255 s of CPU at tt alone (plain
ngspice run without the sign-off's ``.spiceinit``, 389,491 accepted steps),
nearly all of it while the ring runs. Full wakes now hold EN for 11 us
instead of 12 to 14 us, which still measures a READY up to 1 us past the
wake_time limit, the run ends at 52.9 us, and the step is capped at 0.5 ns.
At tt, with the ``.spiceinit``, the new schedule takes 771 s of CPU, against
1096 s with the 0.2 ns cap. A 1 ns cap gave no gain over 0.5 ns (949 against
928 s over 62.4 us, without the ``.spiceinit``), because more steps were
rejected at the ring's edges.

With ngspice's default tolerances each ring period carries a numerical error
that grows with the number of steps. The first wake at tt, to 11.3 us with
120 gated cycles, with four settings (plain ngspice runs of the tt deck that
``signoff sim`` writes for this bench, with its ``.spiceinit``; tight is
reltol 1e-4, vntol 0.1 uV, abstol 0.1 pA):

.. list-table::
   :header-rows: 1

   * - Step cap, tolerances
     - CPU
     - Mean frequency error
     - Period sigma
     - Largest frequency error
     - Largest duty error
   * - 0.2 ns, default
     - 224 s
     - 2.13 %
     - 25.6 ps
     - 2.44 %
     - 2.81 %
   * - 0.5 ns, default
     - 168 s
     - 2.00 %
     - 13.8 ps
     - 2.11 %
     - 2.76 %
   * - 0.2 ns, tight
     - 377 s
     - 1.76 %
     - 2.4 ps
     - 1.77 %
     - 2.61 %
   * - 0.5 ns, tight
     - 312 s
     - 1.78 %
     - 2.3 ps
     - 1.80 %
     - 2.61 %

At tt the 0.5 ns cap lies nearer the tight runs than 0.2 ns does. The tight
tolerances would double the bench's CPU and are not used. Over the whole new
schedule at tt, wake_edges reads 2.15 % against 2.62 % with the 0.2 ns cap,
duty_cycle 2.77 % against 2.93 %, and wake_time and vreg_peak stay at
6.251 us and 1.5027 V. Over the five corners, the CI runs before and after
the change give wake_edges 19.51 and 18.94 % at fast and 13.31 and 13.06 % at
fs, duty_cycle 3.42 and 3.68 % at fast, wake_time 7.13 us at slow in both, and
vreg_peak 1.518 and 1.517 V at fast. No tight run was made at another corner,
so nothing shows whether the fast duty error of 3.68 % is nearer the converged
figure than 3.42 %. The freq, drift and frozen benches keep the default
tolerances with a 0.15 ns cap and were not run with tight ones. Of the
crossing runs, only the chip bench at fs and 125 C was rerun (Crossing runs,
below).

In the CI run after the change, with the machine loaded, the chip bench took
16 to 20 minutes a corner, but the drift bench took 12.7 of its 15 minutes,
the model bench 8.5 of 10 and the flow 4.0 of 5. Each bench's time-out in
``signoff/rawtick.toml`` is now about twice its longest run there.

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

With the starving devices at W = 6 um the rows grew to about 69 um, and the
same rules failed again, six places each. The taps at both ends and under the
bias fingers left about 31 um and 37 um between them, and Magic grows a tap's
reach as a square, so the NMOS switches of stages 2 and 5 and the bottom
edge of the PMOS row around stages 2, 4 and 5 lay just over 15 um from any
contact. A pair of tap blocks now sits in the switch bands of stage 2's and
stage 5's columns as well, fed on metal2 like the middle pair, and the signoff
run of ``signoff/rawtick_core.toml`` is clean again.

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

Reordering the stages does not shorten the ring. With the bias fingers in the
middle the ring has to cross them twice, and every order of the six stages
over the six columns needs at least 13 column pitches of links in all, which
the order 1, 2, 3, 4, 5, 6 already has. A shorter return from stage 5 only
moves length to another node, and the period follows the sum. Two cheaper
changes help. The return now runs on metal4, which has less fringe to the
substrate than metal3 and sits further from the links, and the start kick
moved from the left edge to just beside stage 1, which shortens its metal1
to n1. Total capacitance per net in Magic's extraction (``signoff extract``
of the W = 6 um core, before and after these changes, taps included in the
second):

===== ======= =======
Net   Before  After
===== ======= =======
VCTRL 23.3 fF 25.6 fF
VPS   31.3 fF 31.3 fF
VBN   25.6 fF 27.6 fF
n1    3.32 fF 2.96 fF
n2    2.61 fF 2.56 fF
n3    4.04 fF 3.86 fF
n4    2.62 fF 2.56 fF
n5    7.93 fF 7.02 fF
===== ======= =======

The ring nodes carry 19.0 fF of wiring in all instead of 20.5 fF. VCTRL and
VBN gain about 2 fF from the new taps' metal2 over the starving gates, which
is nothing beside those gates. In the core_start deck (signoff run of
``signoff/rawtick_core.toml``, extracted, VCTRL at its tt value) the ring runs
0.6 to 1.0 % faster at every corner, 33.49 to 33.69 MHz at tt. Sharing the
switches' drains between two fingers would cut more, since the drain li
strips and junctions are most of what each node has left.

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
current charges the gates of all eight NMOS starving fingers. The row's
limit is now 2 us, the share of the 10 us wake_time that the worst wake
(7.0 us, chip bench at slow) leaves, and the start is met at every corner.

Ring candidates
---------------

The first circuit's starving devices run in triode when cold, so three
rings were run alone at every corner before one is kept. The first version
of ``make rings`` (``scripts/ring_candidates.tcl`` with the decks
``pick/ring_candidate.sp`` and ``pick/ring_window.sp``) wrote its own
``runs/rings.csv``. Every figure in this section is from that run, on the
schematic with no wiring estimate. The target has since moved on to the
split by device group (Ring and sensor chosen together, below), and that
version's window deck and table were replaced.

========= ===================================== ======
Candidate Switches (MIPn, MINn)                 VREG
========= ===================================== ======
std15     pfet_01v8, nfet_01v8 (as drawn)       1.5 V
lvt15     pfet_01v8_lvt, nfet_01v8_lvt          1.5 V
std18     pfet_01v8, nfet_01v8                  1.8 V
========= ===================================== ======

Each run is rawtick_core with ideal VREG and VCTRL sources and the shifter
as its load, as in the pick's ring runs. A candidate's core is the built
netlist with the model names of the twelve switch devices changed in the run
folder, the output stage's MIP6 and MIN6 included, so no schematic changes.
The starving devices, the bias mirror and MKP stay pfet_01v8 and nfet_01v8,
and the switches keep W and L. The models are loaded as the sign-off does
it, from the files under ``combined/continuous``, the corner's
``corners/<corner>.spice`` and ``specialized_cells.spice``, and the
``rescap`` pair: res_high and cap_high at ss, res_low and cap_low at ff,
res_nom, cap_nom and res_typical__cap_typical at tt, sf and fs. ngspice runs
in HSPICE compatibility, one process per point, three at a time.

For each corner and temperature the script starts from three VCTRL values
0.1 V apart, steps by 0.1 V until 25 MHz is bracketed and then narrows the
bracket by interpolating ln f until it is 12 mV wide, with at most 20 runs a
point. A run measures ten periods of RING from 2.4 us of a 3.2 us transient,
or two or one on the slow side of a wide bracket. A log newer than its deck
and the netlists it reads stands for that run, so an interrupted
``make rings`` resumes, and ``make clean`` removes the run folder.
vctrl25 and the sensitivity, -(df/f)/dVCTRL in %/mV, come from the last
bracket as in ``pick::crossing``. A final run at vctrl25 gives the frequency
column, RING's duty over ten periods, and the averages over one period of
MSP1's VSD and VDSAT and of MSN1's VDS and VDSAT, the last two read from
``@m.xcore.xmsp1.msky130_fd_pr__pfet_01v8[vdsat]`` and its NMOS twin.

The window is measured on a copy of stage 1 with its own bias mirror, at the
point's VCTRL. We hold the stage's output at VREG/2 and sweep its input from
0 to VREG in 1 mV steps. V_n is the input at which the NMOS switch's current
rises to 10 % of its starved current (the current with the input at VREG),
and V_p the input at which the PMOS switch's current falls to 10 % of its
own (input at 0). The window is V_p - V_n. A positive window is an input
range where both switches conduct, a negative one a dead band. Where the PMOS
switch still passes 10 % with its gate at VREG, V_p is taken as VREG and the
window is marked as a lower bound (``window_clipped``).

Two rings have two modes. Below some VCTRL the ring runs in a fast mode of
reduced swing, with every stage inside its window, and within 1 to 3 mV
above it the ring falls by a factor of ten into a slow rail-to-rail mode, or
stops. An 8 us run of the std18 deck at tt and 125 C gave 37.9 MHz with RING
between 0.23 and 1.51 V at VCTRL = 0.6092 V, and 3.2 MHz rail to rail at
0.6104 V. When 25 MHz falls in such a jump, the script narrows the bracket by
thirds down to 3 mV and marks the row ``jump``. Its vctrl25 is then the last
run in the fast mode, with that run's frequency and the fast mode's slope just
below it. No VCTRL gives 25 MHz there, and the slope is noisy. A row marked
``no`` is too slow at VCTRL = 0 and gives the frequency there. Only the start
that the decks set with ``.ic`` was run, so we have not looked for
hysteresis between the modes.

std15, first version of make rings (schematic):

======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
Corner  T (C)  VCTRL25 (mV)  Sens. (%/mV)  25 MHz  f run (MHz)  P VSD / VDSAT (V)  N VDS / VDSAT (V)  Window (V)  Duty (%)
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
tt      -40    34.5          0.438         yes     25.00        0.115 / 0.296      0.078 / 0.146      -0.035      55.3
tt      27     168.2         0.433         yes     25.00        0.164 / 0.277      0.115 / 0.155      0.240       56.0
tt      125    356.7         0.396         yes     25.01        0.239 / 0.257      0.169 / 0.166      0.615       51.2
ss      -40    3.3           0.408         yes     25.00        0.110 / 0.313      0.074 / 0.154      -0.084      54.9
ss      27     141.1         0.414         yes     25.00        0.157 / 0.291      0.110 / 0.161      0.190       56.5
ss      125    326.4         0.386         yes     25.00        0.228 / 0.273      0.165 / 0.174      0.559       51.5
ff      -40    64.1          0.465         yes     25.00        0.120 / 0.280      0.083 / 0.139      0.014       56.2
ff      27     195.2         0.449         yes     25.00        0.171 / 0.263      0.119 / 0.148      0.290       55.0
ff      125    386.3         0.438         yes     25.01        0.247 / 0.242      0.181 / 0.157      0.671       49.7
sf      -40    0.0           0.502         no      21.06        0.099 / 0.293      0.068 / 0.146      -0.054      52.9
sf      27     112.6         0.396         yes     25.00        0.154 / 0.291      0.105 / 0.163      0.207       56.4
sf      125    318.6         0.359         yes     25.00        0.237 / 0.257      0.152 / 0.166      0.593       51.3
fs      -40    99.3          0.484         yes     25.00        0.125 / 0.274      0.089 / 0.136      0.001       57.0
fs      27     219.2         0.466         yes     25.00        0.170 / 0.267      0.125 / 0.149      0.270       55.4
fs      125    394.0         0.439         yes     25.01        0.227 / 0.257      0.203 / 0.165      0.635       46.7
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========

lvt15, first version of make rings (schematic):

======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
Corner  T (C)  VCTRL25 (mV)  Sens. (%/mV)  25 MHz  f run (MHz)  P VSD / VDSAT (V)  N VDS / VDSAT (V)  Window (V)  Duty (%)
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
tt      -40    116.6         26.450        jump    54.51        0.391 / 0.230      0.179 / 0.117      0.756       62.8
tt      27     135.8         12.939        jump    84.19        0.412 / 0.303      0.253 / 0.169      0.946       59.4
tt      125    48.6          0.055         jump    135.86       0.455 / 0.501      0.322 / 0.308      >= 1.150    52.7
ss      -40    164.8         15.292        jump    35.55        0.316 / 0.185      0.176 / 0.096      0.657       56.8
ss      27     188.9         2.575         jump    53.50        0.386 / 0.253      0.219 / 0.143      0.847       60.4
ss      125    182.4         0.108         jump    97.80        0.408 / 0.385      0.322 / 0.241      1.090       51.0
ff      -40    61.1          55.247        jump    32.85        0.214 / 0.282      0.163 / 0.141      0.856       63.5
ff      27     37.0          -0.195        jump    152.49       0.424 / 0.389      0.294 / 0.213      1.029       51.7
ff      125    0.0           0.000         no      0.00         --                 --                 >= 1.167    --
sf      -40    131.5         3.133         jump    37.45        0.358 / 0.189      0.154 / 0.098      0.669       61.1
sf      27     164.2         22.001        jump    37.19        0.476 / 0.250      0.163 / 0.144      0.867       59.5
sf      125    145.4         0.384         jump    94.42        0.461 / 0.392      0.295 / 0.245      1.104       54.7
fs      -40    77.1          0.267         jump    128.12       0.317 / 0.292      0.278 / 0.145      0.838       49.8
fs      27     60.5          -0.018        jump    164.97       0.377 / 0.393      0.313 / 0.215      1.014       51.2
fs      125    0.0           0.000         no      0.00         --                 --                 >= 1.093    --
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========

std18, first version of make rings (schematic):

======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
Corner  T (C)  VCTRL25 (mV)  Sens. (%/mV)  25 MHz  f run (MHz)  P VSD / VDSAT (V)  N VDS / VDSAT (V)  Window (V)  Duty (%)
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========
tt      -40    404.3         0.438         yes     25.00        0.186 / 0.240      0.144 / 0.121      0.309       53.6
tt      27     546.5         0.446         yes     25.00        0.249 / 0.216      0.170 / 0.123      0.600       51.5
tt      125    609.2         1.308         jump    37.32        0.359 / 0.293      0.229 / 0.188      0.883       55.3
ss      -40    374.8         0.471         yes     25.00        0.177 / 0.256      0.139 / 0.128      0.259       55.2
ss      27     513.1         0.405         yes     25.01        0.231 / 0.234      0.169 / 0.132      0.543       50.1
ss      125    616.6         1.073         jump    32.72        0.346 / 0.280      0.224 / 0.179      0.855       55.6
ff      -40    444.7         0.363         yes     25.01        0.191 / 0.216      0.138 / 0.110      0.369       51.8
ff      27     544.1         0.427         jump    29.12        0.265 / 0.225      0.169 / 0.128      0.630       53.1
ff      125    601.8         2.566         jump    42.02        0.372 / 0.306      0.231 / 0.197      0.912       53.6
sf      -40    348.2         0.413         yes     24.99        0.178 / 0.255      0.133 / 0.128      0.276       55.3
sf      27     513.2         0.507         yes     25.01        0.256 / 0.212      0.144 / 0.122      0.582       54.2
sf      125    577.1         0.480         jump    36.49        0.362 / 0.289      0.209 / 0.185      0.866       56.6
fs      -40    451.8         0.502         yes     25.01        0.186 / 0.233      0.158 / 0.116      0.337       52.5
fs      27     576.8         0.433         yes     24.96        0.234 / 0.222      0.207 / 0.125      0.615       48.0
fs      125    638.9         -0.046        jump    39.06        0.314 / 0.300      0.290 / 0.191      0.898       41.6
======  =====  ============  ============  ======  ===========  =================  =================  ==========  ========

At -40 C std15 leaves both starving devices in triode at every corner, the
PMOS at 0.10 to 0.13 V against a VDSAT of 0.27 to 0.31 V and the NMOS at 0.07
to 0.09 V against 0.14 to 0.15 V. std18 brings the NMOS into saturation
(0.13 to 0.16 V against 0.11 to 0.13 V) and the PMOS closer, 0.18 to 0.19 V
against 0.22 to 0.26 V, still in triode. lvt15 has both in saturation at four
corners when cold, but only in its fast mode, and it has no 25 MHz point at
any corner or temperature.

By the 10 % definition every candidate overlaps at 125 C. The window is 0.56
to 0.67 V for std15, 0.86 to 0.91 V for std18 and 1.09 V or more for lvt15,
whose PMOS switch still conducts with its gate at the rail at tt, ff and fs.
At -40 C std15 sits between a 0.08 V dead band and a 0.01 V overlap, std18
overlaps by 0.26 to 0.37 V and lvt15 by 0.66 to 0.86 V.

At sf and -40 C std15 runs at 21.06 MHz with VCTRL at 0, so it would need
VCTRL below the op-amp's floor of about 20 mV, against the 70 mV the kept ring
must need. std18 needs 348 mV there. lvt15 jumps from 37.4 to 3.9 MHz at
132 mV.

At 125 C std15 needs 326 mV at ss and 386 mV at ff, 60 mV apart, the spread
the chain's corner gain must cover, and the fast corner needs the higher
VCTRL. std18 has no 25 MHz point at 125 C at any corner: its fast mode ends
at 32.7 MHz (617 mV) at ss and at 42.0 MHz (602 mV) at ff, and it also jumps
at ff and 27 C. For H5, std15's duty at 125 C is 51.3 % at sf and 46.7 % at
fs, and its duty lies between 52.9 and 57.0 % at -40 and 27 C. std18 gives
41.6 % at fs at the edge of its fast mode.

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

Once no point met the 10 % bar, that score let the tt terms grow with the
corner term, and the first pick over the corners left the tt drift at a
predicted 4.2 %. The tt rows are met by the first circuit, so they now come
first: a point whose tt 27 C error or drift uses more than 0.8 of its bar
ranks behind every point that keeps both, and among those the worst corner
decides.

The pick's ring and sensor decks include the extracted core
(``signoff extract`` writes ``build/extracted/rawtick_core.spice``, and
``make pick`` runs it after ``make layout``), because the drawn ring runs
about 19 % slower than its schematic at the same VCTRL. The ring deck's
window runs to 4 us, so a stale trim that leaves the freq bench near 11 MHz
still gives the ring run at the bench's VCTRL its ten cycles.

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
which gives 1.0529 um, equal to the model's figure. The chain now runs at
W = 2 um in the schematics and in ``pick::resistor_width`` (ends 1.2342 um,
from the run and the model alike), for the mismatch budget below.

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

Sensor length and the ss, ff corners
------------------------------------

The sensor cannot tell ss or ff from tt. Plain ngspice runs of the pick's
sensor deck (``pick/sensor.sp`` with the sign-off's header, schematic core,
M1's length changed at 400 um^2 or more) give VPS at VTHRM = 2.2 V, in mV
against tt at the same temperature:

.. list-table::
   :header-rows: 1

   * - M1
     - ss, -40 / 27 / 125 C
     - ff, -40 / 27 / 125 C
     - sf, -40 / 27 / 125 C
     - fs, -40 / 27 / 125 C
   * - L 10 um, W 42 um
     - -3.8 / -1.2 / +0.9
     - +4.4 / +1.6 / +0.1
     - -7.7 / -14.5 / -19.6
     - +12.2 / +17.1 / +20.9
   * - L 2 um, W 200 um
     - -4.4 / -3.2 / -2.5
     - +4.7 / +3.7 / +3.3
     - -17.5 / -23.7 / -27.5
     - +20.2 / +25.0 / +28.2
   * - L 1 um, W 400 um
     - -6.2 / -5.5 / -4.6
     - +6.4 / +5.9 / +5.4
     - -25.1 / -29.6 / -31.9
     - +26.9 / +30.6 / +32.6

The kit's ss and ff corners hardly move a long PMOS, while the ring, whose
0.35 um switches share the delay with the triode starving devices, needs
about 30 mV less or more VCTRL there (ring runs of ``make rings``). A shorter
M1 raises the sf and fs gain but not the ss and ff one, so M1 stays at
L = 10 um, and the corner gain is left to the pick.

Frequency over the corners, three attempts
------------------------------------------

frequency_corners asks for 22.5 to 27.5 MHz at every corner, temperature and
supply. Three attempts were made and recorded.

1. Standard-Vt ring of W 3 um starving devices, pick over the corners with
   the corner gain free (schematic core, ``make pick``). Best predicted worst
   error +13.6 % (fast, 125 C), with the tt drift at 4.2 % because the corner
   term set the score (previous section).
2. Starving devices at W 6 um (and the bias leg and diode at W 12 um). The
   ring alone then reaches 25 MHz at sf and -40 C at VCTRL = 0.145 V instead of
   21 MHz at 0 V (plain ngspice runs of the ``make rings`` deck with the width
   changed, schematic). But at tt and 27 C the extracted ring needs 0.246 V,
   and VPS = VCTRL + G VSG(M1) with VSG(M1) near 0.93 V stays under the
   op-amp's 1.4 V input limit only for G up to 1. ``make pick`` on the
   extracted core found no point that keeps the tt rows: the best put the tt
   drift at 11 % and fs at -40 C at +32 %.
3. Back to W 3 um on the extracted core: the pick meets the tt rows on paper
   (tt errors -2.2 to +1.9 %, worst corner +17.6 % at fs and -40 C), but at
   tt and -40 C it needs VCTRL = -28 mV, under the op-amp's floor of about
   20 mV, so the drawn ring cannot reach it.

Between the two, W = 4.5 um left no point that keeps the tt rows either (the
same headroom limit), and W = 3.75 um is kept. Its pick (``make pick`` on
the extracted core, with the chain terms of the next section) chose a thermal
gain of 1.380, an offset of 1.299 V and G = 1.26, and predicts +1.9 % at tt
and 27 C, a tt bow to +5.9 % at -40 and 125 C (drift about 4 %), and a worst
corner of +18.1 % at fast and 125 C. The freq bench with that trim gives
25.48 MHz at tt and 27 C (extracted core). The sign-off's figures are in the
README.

Chain term from the freq bench
------------------------------

The first pick on the extracted core predicted +1.5 % at tt and 27 C, and the
freq bench ran at 26.07 MHz (+4.3 %). ``make pick`` now also records the
freq bench's mean VCTRL at each corner and the trim it ran
(``runs/pick_bench.csv``), and the sweep adds the difference between that
VCTRL and the chain's prediction for that trim to every prediction at that
corner. With the trim in place near its final value the term is -0.6 to
-1.7 mV over the corners, and the next bench run landed on the prediction (25.48 MHz against
25.47 MHz).

Regulator margin with the real loads
------------------------------------

Once regulator_loop loaded VREG with the real ctat, op-amp, core and
shifter, its phase margin at fs fell to 43.8 degrees, with the ring at its
balanced point as load and the crossover at 4.95 MHz (signoff sim
regulator_loop at fs). The Miller capacitor went from 35 to 45 um square
(about 4 pF), and the margin is 76 to 102 degrees over the five corners.


Mismatch budget
---------------

The first circuit gave a clock sigma of 2.1 to 2.4 % over 16 seeds at tt.
Its chain resistors were res_high_po at W = 0.5 um, whose ratios reach VCTRL
through the op-amp's gain and the buffer. They are now W = 2 um with four
times the length, so each resistance stays and each ratio's sigma falls by
four. A 16-seed run of the freq bench at tt and 27 C with only that change
(schematic core, plain ``signoff sim freq --samples 16 --at temp=27``) gave a
clock sigma of 2.2 % and VCTRL at 3.4 mV sigma (from 5.3 mV). A fit of the
clock on VREG - VCTRL over those seeds leaves 0.98 % to the ring itself.

The table gives each share at the starving devices' VSG = VREG - VCTRL for
the present design (W 3.75 um starving devices, G = 1.26, VPS about 1.35 V,
VR about 2.28 V). The kit's mismatch coefficients are those of the installed
models (``models_global.spice``): res_high_po body 2.06 %·um over sqrt(WL),
threshold 3.356 mV·um for nfet_01v8, 5.856 mV·um for pfet_01v8,
10.89 mV·um for pfet_01v8_lvt and 8.2 mV·um for nfet_g5v0d10v5. A term
reaches VSG through the chain's levers: (1 + G) = 2.26 for the op-amp's input
and VPS, and (1 + G) s - G = 0.46 for VR (s = 0.76, the sensor's slope).

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma at VSG
     - How it was obtained
   * - Op-amp ratio RFB/RIN, W 2 um, 2900 and 2300 um^2
     - 0.68 mV
     - by hand: ratio 0.058 % times G (VR - VPS)
   * - Buffer ratio RFB/RGND, W 2 um
     - 0.33 mV
     - by hand: ratio 0.057 %, 0.73 mV at VR, times 0.46
   * - ctat divider RT/RB, W 2 um
     - 0.16 mV
     - by hand: ratio 0.080 %, 0.34 mV at VR, times 0.46
   * - Op-amp input pair, 400 um^2 each
     - 0.54 mV
     - by hand: 0.24 mV times 2.26
   * - Op-amp lvt loads, 640 um^2 each
     - about 0.4 mV
     - by hand, with their gm taken as 0.3 of the pair's (estimate)
   * - M1, 450 um^2
     - 0.62 mV
     - by hand: 0.28 mV times 2.26
   * - M2 and M3, 8.4 and 1.7 um^2
     - 2.9 mV
     - run: VPS - VTHRM has 1.29 mV sigma over the 16 seeds above, less
       M1's share, times 2.26
   * - ctat buffer pair, 900 um^2 each
     - 0.40 mV
     - by hand: 0.39 mV times g = 2.25, times 0.46
   * - Regulator, VREG at 3.97 mV sigma
     - about 2.3 mV
     - run for VREG's sigma; by hand for the part of it that VCTRL does not
       follow (g k times 0.46, about 0.4)
   * - Sum at VSG
     - 3.9 mV
     - root sum of squares, 1.7 % of frequency at 0.45 %/mV
   * - Ring itself (starving devices and switches)
     - 0.98 %
     - run: residual of the fit above

The sum gives about 2.0 %, close to the runs. The resistor terms are now
small. What is left comes from the sensor's narrow M2 and M3 and from the
regulator's offset, which the chain follows at a gain of only about 0.4
instead of 1. Widening M3 (W 0.84 um, L 8 um keeps its W/L) and M2, and a
chain whose VR follows VREG at unity, are the next steps. Neither is built,
so frequency_sigma stays open.

Crossing runs
-------------

``scripts/crossings.sh`` runs each block's shortest bench once, outside CI,
at corners that cross the sign-off's five: ss at -40 C on AVDD 3.6 V, ff at
125 C on AVDD 3.0 V, ss with R and C low, ff with R and C high, and fs at
125 C. It writes ``runs/crossings.txt`` (extracted core, the other leaves
from their schematics, the trim of the last pick).

.. list-table::
   :header-rows: 1

   * - Corner
     - Regulator PM
     - ctat PM
     - Op-amp PM
     - CLK
   * - ss, -40 C, 3.6 V, R and C high
     - 100.3 deg
     - 66.7 deg
     - 87.6 deg
     - 23.99 MHz
   * - ff, 125 C, 3.0 V, R and C low
     - 88.3 deg
     - 65.5 deg
     - 60.3 deg
     - 29.58 MHz
   * - ss, -40 C, 3.0 V, R and C low
     - 91.3 deg
     - 58.3 deg
     - 90.9 deg
     - 23.98 MHz
   * - ff, 125 C, 3.6 V, R and C high
     - 93.2 deg
     - 72.2 deg
     - 59.2 deg
     - 29.52 MHz
   * - fs, 125 C, 3.6 V
     - 93.7 deg
     - 68.1 deg
     - 58.5 deg
     - 26.17 MHz

Every loop keeps its margin. The clock follows the process corner, not the
passives or the supply: ff runs at 29.5 to 29.6 MHz whichever R and C it
gets, as the fast corner does in the sign-off, and that miss is
frequency_corners'. The chip bench gives the duty where the ring nodes sit
furthest from 50 % (design review H5). At sf and 125 C (a sign-off corner)
the duty error is 0.84 %, and at fs and 125 C it is 6.63 %, over the 5 % of
duty_cycle, with a wake of 7.0 us and a gated error of 6.4 %. The chip bench
with 11 us wakes and a 0.5 ns step cap gives 5.93 %, a wake of 7.0 us and a
gated error of 5.04 % at fs and 125 C (one ``signoff sim`` run with the
crossing configuration; ``runs/crossings.txt`` still holds the earlier
bench's figures). That case is
listed in ``signoff/pending`` (duty_crossing_fs_hot) until the shifter is
squared for it.

Model frequency from the ring alone
-----------------------------------

The model bench's first cut took the model's frequency from the ring, shifter
and gate run alone, on an ideal VCTRL at the value of the chain's operating
point (regulator, ctat, op-amp and sensor with the ring parked). At fs the
model ran 1.66 % slow against the freq bench (27.76 against 28.22 MHz, one
``signoff sim ... model`` run at each corner, extracted core), over the
1.5 % of model_agreement. The chain's DC VCTRL there is 0.0920 V, and the
freq bench's running average is 0.0900 V, and at −40 °C the ring moves
about 1 % per mV. Only the running ring tells the two apart, so the block
split now runs the op-amp with the ring:
the control block is the op-amp, core, shifter and gate on ideal VREG, VTHRM
and VR from the chain block. The sign-off run then gives 0.008 to 0.066 %
over the five corners (model bench, extracted core).

Model wake with a ring that stops below an overdrive
----------------------------------------------------

The model first held the ring silent until VCTRL fell to a square-law
overdrive fitted from two ring runs, and had no CLK_RAW edge before that. The
wake block (the analog part woken by ANALOG_EN, tt, the model bench in the
sign-off run, extracted core) shows otherwise. One lone
CLK_RAW pulse passes 2 ns after release, as RUN opens the shifter, and lasts
about 1 us. The running ring starts about 1.04 us after release, overshoots
to about 30 MHz and settles over a few hundred nanoseconds. The sequencer
counts that lone pulse. The model now has the pulse, the start and an
exponential settling fitted to the block's cycles, and its wake delay lies
within 0.2 us of the transistors' at every corner.

Jitter bench on a free ring and on mid-swing delays
---------------------------------------------------

The first ``.noise`` of VCTRL ran with the chain's ring left free. Its
operating point then holds the ring at the metastable point, where the small
signal loop gain of the five stages peaks VCTRL's noise near 1 MHz. That gave
1.83 mV rms from 10 Hz to 12.5 MHz at tt, against 0.30 mV with N1 held low
(plain ngspice runs of the jitter bench's chain with the sign-off's header,
extracted core). The jitter bench now parks the ring with N1 held low for
every noise analysis, and takes the period and its slopes from replicas of the
core on ideal rails.

The first corner runs of the jitter bench split the period between rising and
falling edges by their mid-swing delays. At fast and sf, both at 125 C, the
ten delays added up to twice the period. There a stage's output can cross
mid-swing before its input does (stage 1 by 0.9 ns at fast), so the search
from the input's crossing found the next cycle's edge. Each edge now gets an
equal share of the period. At tt that raises the ring's own part of the
estimate from 62.6 ps to 78.6 ps (``signoff sim`` jitter runs at tt before and
after, extracted core), because the falling edges, whose NMOS is the
noisier device, get a larger share than their mid-swing delays gave them.

Ring and sensor chosen together
-------------------------------

The split of the drawn ring's corner shift showed that about half of what it
needs at ss and ff comes from its switches and starving path, which the
sensor never sees, so four rings and five sensor sizings were measured
together before any is drawn. ``make rings`` (``scripts/ring_candidates.tcl``,
the netlists typed out by ``scripts/ring_netlists.tcl``, the decks
``pick/ring_candidate.sp``, ``pick/ring_final.sp`` and
``pick/sensor_candidate.sp``) writes ``runs/rings.csv``,
``runs/ring_split.csv``, ``runs/sensors.csv`` and the tables of this section
as ``runs/rings.rst``. Every figure in this section comes from that run, on
schematic netlists with an estimated 4 fF of wiring on each ring node (the
drawn core's extraction gave 2.6 to 7.0 fF).

========  =====================================================================
Ring      What sets its period
========  =====================================================================
std15     Today's ring, both edges starved (pfet W 3.75 L 14 at VCTRL, nfet
          W 3.75 L 14 from the PMOS-set mirror), switches W 6 / 3 L 0.35.
          25 MHz.
fall50    Falling edge starved through an NMOS copy of the PMOS-set current.
          MBP W 60 L 14 in 16 fingers, MBN W 6 L 2, starving nfet W 24 L 2
          in 4 fingers (4:1), PMOS switches W 4 L 1, NMOS switches W 2
          L 0.35, no starving pfet in the stages. 50 MHz for a divide-by-two.
rise50    Rising edge starved by a pfet in every stage (W 10 L 14, 2 fingers),
          PMOS switches W 0.84 L 0.15, fast falling edge through long NMOS
          switches (W 0.42 L 1). 50 MHz for a divide-by-two.
ratio50   Our own: a PMOS switch (W 0.84 L 0.15) against a constant sink
          copied 1:1 from the PMOS-set current (MBP W 30 L 14, sinks W 4 L 10
          in 2 fingers), so both trip points are PMOS thresholds and no NMOS
          switches in the ring. An output inverter squares RING. 50 MHz for a
          divide-by-two.
========  =====================================================================

========  =====================================================================
Sensor    Devices (all pfet_01v8)
========  =====================================================================
s10       Today's: M1 W 45 L 10 in 12 fingers, M2 W 0.42 L 19.9, M3 W 0.42 L 4
s1        M1 W 400 L 1 in 100 fingers, M2 and M3 as today
s05w      M1 W 800 L 0.5 in 200 fingers, M2 five in series W 2 L 18.95, M3
          two in series W 2 L 9.5
s1w       M1 W 400 L 1 in 100 fingers, M2 and M3 as s05w
s2w       M1 W 200 L 2 in 50 fingers, M2 and M3 as s05w
========  =====================================================================

Each ring runs alone with ideal VREG (1.5015 V) and VCTRL sources and the
shifter as its load, at the five corners with each corner's own passives,
at -40, 27 and 125 C and at tt over the drift row's seven temperatures. The
search starts from a guess, steps along ln f and narrows the bracket around
the target to 6 mV, and a final run at the target point gives the duty of
RING, VREG's current and, for each starving device of stage 1, its VDS (or
VSD) against VDSAT at the instant n1 crosses mid-rail on the edge that
device starves. Where two runs 3 mV or less apart differ by more than a
factor of two, the point is marked as a jump between modes.

For the split, a short script copies nfet_01v8 and pfet_01v8 from the
kit's models into the run folder under corner names, with the corner
parameters renamed and set to that corner's values, and moves one group of
a ring's devices at a time onto the copies in a tt deck: NMOS switches,
PMOS switches, starving or bias PMOS, NMOS diode and starving NMOS. Each
group's shift is the target VCTRL against tt at the same temperature. With
every device moved the split lands within 0.2 mV of the real corner at every
point of every ring (columns Whole and All moved below). The four groups add
up to the whole within 1.1 mV for fall50 and ratio50. For std15 and rise50
they miss it by up to 2.4 and 3.2 mV at 125 C, where their groups interact,
and std15 at sf and -40 C, which never reaches 25 MHz, has no shift to
split.

The sensors run alone from an ideal VTHRM swept from 1.8 to 2.9 V at the same
corners and temperatures. Mismatch is one 16-seed run at tt and -40 C of
each ring at its target VCTRL, and of each sensor at VTHRM 2.45 V.

Rings at every corner
~~~~~~~~~~~~~~~~~~~~~

std15, whole corners (ring 25 MHz, divided by 1):

======  =====  ==========  ========  ======  =======  ========  ====================  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSP1 VSD / VDSAT (V)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================  ====================
tt      -40    43.0        0.457     yes     25.0     56.1      0.132 / 0.283         0.103 / 0.142
tt      -15    91.9        0.467     yes     25.0     57.2      0.148 / 0.277         0.109 / 0.146
tt      10     138.3       0.464     yes     25.0     56.9      0.165 / 0.272         0.116 / 0.150
tt      27     169.0       0.46      yes     25.0     55.9      0.178 / 0.270         0.121 / 0.153
tt      60     228.4       0.44      yes     25.01    53.4      0.204 / 0.266         0.132 / 0.159
tt      90     283.9       0.417     yes     25.01    51.3      0.233 / 0.261         0.142 / 0.163
tt      125    349.9       0.406     yes     24.99    50.4      0.282 / 0.255         0.151 / 0.167
slow    -40    14.3        0.424     yes     25.0     55.6      0.128 / 0.298         0.101 / 0.149
slow    27     144.1       0.445     yes     25.0     56.6      0.171 / 0.282         0.120 / 0.159
slow    125    321.6       0.403     yes     25.0     50.7      0.255 / 0.269         0.154 / 0.175
fast    -40    70.1        0.5       yes     25.0     56.9      0.136 / 0.269         0.104 / 0.136
fast    27     193.9       0.472     yes     25.0     54.8      0.185 / 0.258         0.122 / 0.147
fast    125    377.7       0.452     yes     25.0     50.0      0.320 / 0.241         0.149 / 0.159
sf      -40    0.0         0.0       no      22.07    54.1      0.119 / 0.287         0.099 / 0.144
sf      27     115.0       0.423     yes     25.0     56.4      0.168 / 0.283         0.115 / 0.160
sf      125    311.5       0.359     yes     25.01    49.8      0.282 / 0.256         0.136 / 0.168
fs      -40    104.8       0.519     yes     25.0     57.4      0.141 / 0.264         0.108 / 0.133
fs      27     218.5       0.501     yes     25.0     55.1      0.185 / 0.260         0.128 / 0.148
fs      125    387.0       0.439     yes     25.01    48.0      0.260 / 0.255         0.179 / 0.168
======  =====  ==========  ========  ======  =======  ========  ====================  ====================

std15 draws 6.45 uA from VREG at tt and 27 C. Its final ring run took 4.37 s of transient CPU, 1.00 times std15's, so a freq run is estimated at 44 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 0.69 % at a fixed VCTRL.

fall50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    248.7       0.836     yes     49.99    46.6      0.208 / 0.081
tt      -15    288.0       0.787     yes     50.01    46.5      0.195 / 0.087
tt      10     328.6       0.779     yes     50.0     46.5      0.201 / 0.092
tt      27     357.0       0.748     yes     49.98    46.6      0.193 / 0.095
tt      60     413.9       0.745     yes     49.99    46.8      0.198 / 0.101
tt      90     467.7       0.7       yes     50.01    47.2      0.183 / 0.105
tt      125    533.0       0.658     yes     50.01    47.6      0.181 / 0.109
slow    -40    234.0       0.754     yes     50.03    47.1      0.182 / 0.084
slow    27     342.8       0.727     yes     49.99    47.0      0.194 / 0.097
slow    125    519.0       0.624     yes     50.01    47.9      0.186 / 0.110
fast    -40    262.5       0.875     yes     50.02    46.1      0.216 / 0.079
fast    27     370.5       0.8       yes     50.0     46.3      0.223 / 0.093
fast    125    546.3       0.683     yes     50.01    47.2      0.211 / 0.107
sf      -40    198.9       0.704     yes     50.02    47.4      0.163 / 0.086
sf      27     308.3       0.697     yes     49.99    46.8      0.198 / 0.099
sf      125    481.8       0.651     yes     50.01    47.0      0.174 / 0.113
fs      -40    296.0       0.892     yes     50.04    46.2      0.223 / 0.078
fs      27     404.9       0.795     yes     50.02    46.8      0.226 / 0.091
fs      125    586.3       0.638     yes     50.03    48.5      0.197 / 0.103
======  =====  ==========  ========  ======  =======  ========  ====================

fall50 draws 19.25 uA from VREG at tt and 27 C. Its final ring run took 4.39 s of transient CPU, 1.00 times std15's, so a freq run is estimated at 44 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 1.18 % at a fixed VCTRL.

rise50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSP1 VSD / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    250.5       1.112     yes     50.05    79.5      0.437 / 0.117
tt      -15    284.8       1.058     yes     50.0     80.6      0.480 / 0.123
tt      10     319.9       1.006     yes     50.01    81.8      0.548 / 0.129
tt      27     344.0       0.941     yes     50.01    82.3      0.605 / 0.133
tt      60     389.9       0.985     yes     50.0     80.7      0.706 / 0.140
tt      90     426.6       1.134     yes     50.0     74.0      0.727 / 0.150
tt      125    461.3       1.324     yes     50.0     68.1      0.734 / 0.167
slow    -40    235.3       1.092     yes     50.0     76.6      0.299 / 0.121
slow    27     327.4       0.935     yes     49.98    78.7      0.417 / 0.137
slow    125    463.2       0.96      yes     50.0     76.0      0.725 / 0.160
fast    -40    266.1       1.168     yes     50.0     82.8      0.580 / 0.113
fast    27     356.6       1.187     yes     50.01    78.2      0.710 / 0.130
fast    125    445.3       1.424     yes     50.0     65.0      0.736 / 0.184
sf      -40    216.3       1.104     yes     50.03    74.4      0.443 / 0.116
sf      27     310.1       0.941     yes     49.99    78.6      0.573 / 0.131
sf      125    442.4       1.087     yes     50.04    69.0      0.715 / 0.156
fs      -40    285.4       1.168     yes     50.02    82.5      0.355 / 0.118
fs      27     376.5       1.032     yes     50.0     84.2      0.620 / 0.135
fs      125    476.9       1.424     yes     49.98    69.6      0.738 / 0.181
======  =====  ==========  ========  ======  =======  ========  ====================

rise50 draws 4.77 uA from VREG at tt and 27 C. Its final ring run took 4.62 s of transient CPU, 1.06 times std15's, so a freq run is estimated at 47 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 1.54 % at a fixed VCTRL.

ratio50, whole corners (ring 50 MHz, divided by 2):

======  =====  ==========  ========  ======  =======  ========  ====================
Corner  T (C)  VCTRL (mV)  S (%/mV)  Target  f (MHz)  Duty (%)  MSN1 VDS / VDSAT (V)
======  =====  ==========  ========  ======  =======  ========  ====================
tt      -40    225.6       0.935     yes     50.04    54.1      0.752 / 0.156
tt      -15    261.4       0.91      yes     49.97    53.9      0.750 / 0.167
tt      10     298.2       0.873     yes     50.01    53.6      0.750 / 0.178
tt      27     324.1       0.806     yes     49.97    53.4      0.751 / 0.185
tt      60     375.8       0.789     yes     49.99    52.9      0.751 / 0.197
tt      90     424.9       0.686     yes     49.99    52.2      0.751 / 0.207
tt      125    484.8       0.721     yes     50.0     51.2      0.750 / 0.215
slow    -40    200.9       0.791     yes     50.04    54.5      0.752 / 0.171
slow    27     298.8       0.781     yes     49.98    53.9      0.752 / 0.201
slow    125    454.6       0.695     yes     50.01    52.8      0.751 / 0.235
fast    -40    249.0       1.037     yes     49.93    53.5      0.750 / 0.143
fast    27     350.4       0.891     yes     50.04    52.4      0.751 / 0.170
fast    125    518.6       0.779     yes     50.02    47.7      0.751 / 0.191
sf      -40    179.7       0.829     yes     50.02    54.3      0.752 / 0.165
sf      27     278.2       0.808     yes     50.02    53.6      0.750 / 0.193
sf      125    434.9       0.696     yes     49.99    51.9      0.750 / 0.226
fs      -40    269.6       0.994     yes     50.04    54.0      0.751 / 0.150
fs      27     370.2       0.87      yes     50.0     53.1      0.750 / 0.177
fs      125    537.3       0.748     yes     50.02    50.1      0.751 / 0.200
======  =====  ==========  ========  ======  =======  ========  ====================

ratio50 draws 15.26 uA from VREG at tt and 27 C. Its final ring run took 4.82 s of transient CPU, 1.10 times std15's, so a freq run is estimated at 49 s. Over 16 seeds at tt and -40 C its own devices give a sigma of 0.68 % at a fixed VCTRL.

No candidate jumps between modes at any point, and std15 alone never
reaches 25 MHz at sf and -40 C. fall50 needs 199 to 586 mV of VCTRL, 199 mV
at sf and -40 C. Its starving NMOS is in saturation when n1 crosses mid-rail
on its starved edge at every point, with VDS 1.5 to 2.9 times VDSAT (0.163 / 0.086 V at sf
and -40 C), which the short, wide device and its 4:1 diode give. rise50's
starving pfet is saturated too, but its drain holds more charge than the
ring node, so each rising edge opens with a charge dump and its duty is 65
to 84 %. ratio50's sinks sit at 0.75 V when n1 crosses mid-rail, far above
their VDSAT. The divided rings' duty at RING does not reach CLK, since the
divider's output is square.

The CPU figure is a ratio: the final ring run of each candidate at tt and
27 C against std15's, times the 44 s that one freq run of today's ring takes
(``signoff sim freq --corner tt``, 311 s of user time for its seven runs,
extracted core). fall50's ring run takes no more CPU than std15's at twice
the frequency.

Split by device group
~~~~~~~~~~~~~~~~~~~~~

std15, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -28.7  -2.6           -13.2          -12.6                  0.0                      -28.6      -28.3
ss      27     -24.9  -3.3           -8.6           -12.3                  -0.7                     -24.8      -24.9
ss      125    -28.3  -7.7           -7.2           -12.2                  -1.6                     -28.2      -28.8
ff      -40    27.1   2.7            12.0           12.5                   -0.1                     27.0       27.1
ff      27     24.9   3.4            8.2            12.2                   0.7                      24.7       24.5
ff      125    27.8   8.4            6.4            12.2                   1.4                      27.7       28.4
sf      -40    -43.0  6.7            -43.0          -38.1                  0.8                      -43.0      -73.7
sf      27     -54.0  7.4            -25.1          -37.9                  1.6                      -53.9      -54.0
sf      125    -38.3  16.0           -19.8          -38.2                  2.1                      -38.2      -39.9
fs      -40    61.8   -6.5           30.6           38.0                   -0.9                     61.7       61.1
fs      27     49.5   -7.1           20.6           37.9                   -1.7                     49.3       49.7
fs      125    37.2   -14.2          13.9           37.9                   -2.9                     37.1       34.7
======  =====  =====  =============  =============  =====================  =======================  =========  =============

fall50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -14.6  -0.6           -4.5           -10.5                  1.1                      -14.6      -14.5
ss      27     -14.2  -0.7           -4.4           -10.5                  1.6                      -14.2      -14.0
ss      125    -14.0  -0.8           -5.1           -10.6                  2.9                      -14.0      -13.6
ff      -40    13.9   0.6            4.2            10.4                   -1.2                     13.9       14.0
ff      27     13.6   0.7            4.1            10.5                   -1.7                     13.6       13.6
ff      125    13.2   0.8            5.2            10.6                   -3.0                     13.2       13.6
sf      -40    -49.7  1.2            -13.4          -36.2                  -1.9                     -49.7      -50.3
sf      27     -48.7  1.4            -11.6          -36.4                  -2.6                     -48.7      -49.2
sf      125    -51.2  1.5            -12.4          -36.7                  -4.6                     -51.2      -52.2
fs      -40    47.3   -1.2           10.1           36.1                   1.9                      47.3       46.8
fs      27     48.0   -1.5           9.9            36.3                   2.5                      48.0       47.3
fs      125    53.3   -1.7           12.4           36.7                   4.6                      53.3       52.0
======  =====  =====  =============  =============  =====================  =======================  =========  =============

rise50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -15.2  -3.0           -1.6           -10.3                  --                       -15.1      -15.0
ss      27     -16.7  -3.7           -2.1           -10.5                  --                       -16.6      -16.3
ss      125    1.9    0.4            14.7           -10.2                  --                       2.0        5.0
ff      -40    15.6   3.6            1.8            10.4                   --                       15.5       15.8
ff      27     12.6   3.9            -0.1           10.5                   --                       12.5       14.3
ff      125    -16.0  -0.5           -24.6          10.1                   --                       -16.0      -14.9
sf      -40    -34.2  5.1            -2.2           -36.7                  --                       -34.1      -33.7
sf      27     -34.0  5.2            -3.1           -36.9                  --                       -33.8      -34.8
sf      125    -18.8  -1.3           15.9           -36.2                  --                       -18.7      -21.6
fs      -40    34.8   -4.4           2.6            36.6                   --                       34.8       34.8
fs      27     32.4   -5.2           0.0            36.8                   --                       32.4       31.6
fs      125    15.6   0.9            -24.5          36.2                   --                       15.6       12.6
======  =====  =====  =============  =============  =====================  =======================  =========  =============

ratio50, split of the corner shift (mV of VCTRL for the target against tt):

======  =====  =====  =============  =============  =====================  =======================  =========  =============
Corner  T (C)  Whole  NMOS switches  PMOS switches  Starving or bias PMOS  NMOS diode and starving  All moved  Sum of groups
======  =====  =====  =============  =============  =====================  =======================  =========  =============
ss      -40    -24.7  0.1            -11.7          -10.6                  -1.8                     -24.6      -24.1
ss      27     -25.3  -0.0           -12.4          -10.7                  -2.0                     -25.3      -25.1
ss      125    -30.1  -0.0           -16.7          -10.9                  -2.2                     -30.0      -29.7
ff      -40    23.3   0.0            10.9           10.6                   2.0                      23.3       23.5
ff      27     26.3   -0.0           13.5           10.7                   2.2                      26.3       26.4
ff      125    33.9   -0.1           20.8           10.8                   2.4                      33.9       34.0
sf      -40    -45.9  0.0            -13.4          -36.4                  3.5                      -46.0      -46.3
sf      27     -45.8  -0.0           -13.3          -36.6                  3.8                      -45.8      -46.1
sf      125    -49.8  0.0            -17.2          -37.0                  4.3                      -49.8      -49.9
fs      -40    44.0   0.1            10.6           36.4                   -3.2                     44.0       43.9
fs      27     46.1   -0.0           12.8           36.6                   -3.6                     46.2       45.8
fs      125    52.6   -0.0           19.5           37.0                   -4.0                     52.6       52.5
======  =====  =====  =============  =============  =====================  =======================  =========  =============

fall50 needs -14 to -15 mV at ss and +13 to +14 mV at ff, -49 to -51 mV at sf
and +47 to +53 mV at fs, nearly flat in temperature. Its bias PMOS carries
10.5 mV of the ss and ff shift and 36 to 37 mV of the sf and fs shift, its
L 1 PMOS switches the next 4 to 5 mV and 10 to 13 mV, and its NMOS devices
under 5 mV. Both are PMOS thresholds that the sensor can follow. std15's
PMOS switches give 7 to 13 mV at ss and ff and 14 to 43 mV at sf and fs, and
its NMOS switches move against the rest at sf and fs (+7 to +16 mV at sf),
as the review's E1 expected. rise50's L 0.15 PMOS switches reverse their
share between -40 and 125 C (-2.2 and +15.9 mV at sf), so its need at 125 C
falls to -19 mV at sf and +16 mV at fs, against -34 and +35 mV when cold.
ratio50's switches, also at L 0.15, add 11 to 21 mV at ss and ff, growing
with temperature.

Sensors
~~~~~~~

Sensors, VPS at VTHRM 2.2 V and its shift against tt (mV), sigma of VPS over 16 seeds at tt and -40 C at VTHRM 2.45 V:

======  =====  ==========  =====  =====  =====  =====  ==========
Sensor  T (C)  VPS tt (V)  ss     ff     sf     fs     Sigma (mV)
======  =====  ==========  =====  =====  =====  =====  ==========
s10     -40    1.189       -3.7   4.2    -8.3   12.7   0.67
s10     27     1.28        -1.1   1.6    -15.0  17.4   --
s10     125    1.415       0.9    0.1    -20.1  21.3   --
s1      -40    1.366       -6.0   6.2    -24.8  26.7   0.57
s1      27     1.493       -5.2   5.7    -29.5  30.5   --
s1      125    1.669       -4.4   5.2    -31.8  32.5   --
s05w    -40    1.454       -10.4  10.7   -32.4  34.1   0.39
s05w    27     1.591       -12.1  12.3   -37.3  38.2   --
s05w    125    1.79        -13.2  13.4   -39.7  40.1   --
s1w     -40    1.39        -6.8   7.0    -23.8  25.7   0.38
s1w     27     1.508       -8.1   8.2    -29.8  30.7   --
s1w     125    1.68        -8.8   8.8    -32.7  33.3   --
s2w     -40    1.331       -4.4   4.5    -16.3  18.7   0.38
s2w     27     1.442       -6.2   6.3    -24.1  25.2   --
s2w     125    1.604       -7.2   7.3    -28.4  29.0   --
======  =====  ==========  =====  =====  =====  =====  ==========

Wide fingers for M2 and M3 raise the ss and ff response of an L 1 um M1
from 4 to 6 mV to 7 to 9 mV and cut the VPS sigma from 0.57 to 0.38 mV, and
a shorter M1 raises the response and flattens it in
temperature: s05w gives 0.80 to 0.85 of its 125 C response at -40 C at sf and
fs, s1w 0.73 to 0.77, s10 0.41 to 0.60. The price is VPS: s1w reaches
1.68 V and s05w 1.79 V at tt and 125 C at VTHRM 2.2 V.

Pairs
~~~~~

Each pair is scored twice. The first score is the architecture's measure:
the ring's need at ss, ff, sf and fs against tt, less one corner gain k times
the sensor's VPS shift, in per cent through the ring's sensitivity at that
point, at the VTHRM that the chain plans (2.3 V at 27 C, -2.8 mV/K). It
assumes a thermal fit that puts every tt point on target. The second is the
pick itself (``scripts/pick_resistors.tcl`` with ``--ring``, ``--sensors``
and ``--vps-limit``), whose chain sets the offset through VR on the VTHRM
string, at today's VPS limit (VREG - 0.1 V) and at the planned 1.7 V. The
sigma is an estimate: the ring's own over its 16 seeds, the sensor's through
the corner gain, and 2.55 mV at VSG for the rest of the chain from the
mismatch budget above (the regulator's 2.3 mV included), each through the
ring's sensitivity at tt and -40 C. The mismatch margin is 10 % less the
pick's tt error at -40 C and twice the sigma, about the largest of 16 samples.
The one-gain table's keep column takes the tt error as zero there, as its
thermal fit does, and the chain's 2.55 mV were worked at today's corner gain
of 2.26, so at another gain they are a rough figure.

Pairs by one corner gain k and a perfect thermal fit, at the planned VTHRM (sigma estimated, see the text):

=======  ======  ====  =========  ========  =========  ===========================
Ring     Sensor  k     Worst (%)  At        Sigma (%)  Keep rule without the chain
=======  ======  ====  =========  ========  =========  ===========================
std15    s10     1.71  12.85      fast 125  1.45       floor, modes, error
std15    s1      1.82  8.58       fast 125  1.44       floor, modes, error
std15    s05w    1.32  -6.23      fs 125    1.38       floor, modes
std15    s1w     1.64  -6.64      fs 125    1.39       floor, modes
std15    s2w     1.95  7.34       fast -40  1.4        floor, modes
fall50   s10     2.05  -10.48     slow 125  2.69       error
fall50   s1      1.7   -4.44      slow 125  2.57       all met
fall50   s05w    1.28  -2.39      fast 125  2.47       all met
fall50   s1w     1.59  -2.13      sf -40    2.49       all met
fall50   s2w     1.93  -2.4       fs 27     2.51       all met
rise50   s10     1.64  -21.89     fast 125  3.45       cpu, error
rise50   s1      0.5   -26.18     fast 125  3.24       cpu, error
rise50   s05w    0.5   -32.03     fast 125  3.23       cpu, error
rise50   s1w     0.5   -28.76     fast 125  3.23       cpu, error
rise50   s2w     0.5   -27.63     fast 125  3.23       cpu, error
ratio50  s10     0.91  26.62      fast 125  2.54       cpu, error
ratio50  s1      2.05  18.62      fast 125  2.71       cpu, error
ratio50  s05w    1.47  -11.48     fs -40    2.53       cpu, error
ratio50  s1w     1.9   13.82      fast 125  2.57       cpu, error
ratio50  s2w     2.28  14.13      fast 125  2.6        cpu, error
=======  ======  ====  =========  ========  =========  ===========================

Pairs by the pick's sweep on each ring's table and each sensor's, at each VPS limit; the keep rule at the planned limit:

=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================
Ring     Sensor  VPS limit (V)  Worst (%)  At          tt 27 C (%)  tt drift (%)  VPS max (V)  1 + G  Mismatch margin (%)  Kept                             
=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================
std15    s10     1.4            18.81      fast 125 C  0.96         4.22          1.389        2.26   1.8                  --
std15    s10     1.7            18.91      fast 125 C  1.82         3.59          1.465        2.31   1.6                  no: floor, modes, error
std15    s1      1.4            -81.85     fs 125 C    2.42         61.03         1.365        2.73   -56.3                --
std15    s1      1.7            -122.17    fs 125 C    2.43         91.89         1.631        2.98   -87.5                no: floor, modes, error, mismatch
std15    s05w    1.4            none       --          --           --            --           --     --                   --
std15    s05w    1.7            -165.94    fs 125 C    2.43         122.09        1.515        3.23   -100.3               no: floor, modes, error, mismatch
std15    s1w     1.4            -92.69     fs 125 C    2.42         70.06         1.372        2.76   -49.9                --
std15    s1w     1.7            51.02      fast -40 C  2.42         43.11         1.681        2.99   -38.4                no: floor, modes, error, mismatch
std15    s2w     1.4            -59.18     fs 125 C    2.41         46.62         1.3          2.52   -25.4                --
std15    s2w     1.7            25.3       fast -40 C  -2.27        21.29         1.696        2.76   -11.9                no: floor, modes, error, mismatch
fall50   s10     1.4            23.12      fs -40 C    -2.25        13.21         1.292        2.0    -6.3                 --
fall50   s10     1.7            23.12      fs -40 C    -2.25        13.21         1.292        2.0    -6.3                 no: error, mismatch
fall50   s1      1.4            90.35      fast -40 C  -2.4         89.92         1.356        2.43   -82.9                --
fall50   s1      1.7            125.89     fast -40 C  -2.4         124.73        1.595        2.69   -117.8               no: error, mismatch
fall50   s05w    1.4            none       --          --           --            --           --     --                   --
fall50   s05w    1.7            160.33     sf -40 C    -2.42        141.94        1.659        3.0    -134.8               no: error, mismatch
fall50   s1w     1.4            -84.43     fs 125 C    -2.4         83.92         1.375        2.49   -76.6                --
fall50   s1w     1.7            -149.82    fs 125 C    -2.42        147.76        1.638        2.72   -140.5               no: error, mismatch
fall50   s2w     1.4            72.43      fs -40 C    -2.43        60.18         1.34         2.29   -52.8                --
fall50   s2w     1.7            54.24      fast -40 C  -2.42        54.56         1.528        2.44   -47.2                no: error, mismatch
rise50   s10     1.4            -30.62     fs 125 C    -1.97        3.88          1.382        2.05   1.1                  --
rise50   s10     1.7            -30.62     fs 125 C    -1.97        3.88          1.382        2.05   1.1                  no: cpu, error
rise50   s1      1.4            -282.66    fs 125 C    2.43         189.85        1.4          2.5    -135.0               --
rise50   s1      1.7            -278.36    fs 125 C    2.43         182.62        1.458        2.55   -136.5               no: cpu, error, mismatch
rise50   s05w    1.4            none       --          --           --            --           --     --                   --
rise50   s05w    1.7            -498.29    fs 125 C    2.44         335.43        1.665        3.05   -223.3               no: cpu, error, mismatch
rise50   s1w     1.4            -348.66    fs 125 C    2.42         248.64        1.384        2.5    -135.6               --
rise50   s1w     1.7            -406.28    fs 125 C    2.43         299.2         1.442        2.51   -153.7               no: cpu, error, mismatch
rise50   s2w     1.4            -260.67    fs 125 C    2.41         190.23        1.306        2.26   -79.3                --
rise50   s2w     1.7            -359.99    fs 125 C    2.43         260.01        1.602        2.56   -183.5               no: cpu, error, mismatch
ratio50  s10     1.4            41.9       fast 125 C  -2.19        15.44         1.25         2.0    -8.7                 --
ratio50  s10     1.7            36.61      fast 125 C  -2.2         11.7          1.607        2.24   -5.1                 no: cpu, error, mismatch
ratio50  s1      1.4            140.29     fast -40 C  -2.4         121.74        1.361        2.46   -115.0               --
ratio50  s1      1.7            175.27     fast -40 C  -2.42        153.83        1.561        2.7    -147.1               no: cpu, error, mismatch
ratio50  s05w    1.4            none       --          --           --            --           --     --                   --
ratio50  s05w    1.7            -236.81    fs 125 C    2.43         204.02        1.538        2.99   -201.9               no: cpu, error, mismatch
ratio50  s1w     1.4            -126.98    fs 125 C    -2.42        105.84        1.365        2.5    -98.7                --
ratio50  s1w     1.7            159.81     fast -40 C  -2.4         144.66        1.56         2.74   -137.6               no: cpu, error, mismatch
ratio50  s2w     1.4            88.86      fast -40 C  -2.4         74.38         1.312        2.29   -60.1                --
ratio50  s2w     1.7            118.22     fast -40 C  -2.41        99.16         1.437        2.45   -92.0                no: cpu, error, mismatch
=======  ======  =============  =========  ==========  ===========  ============  ===========  =====  ===================  =================================

With one corner gain, fall50 meets the ±8 % rule with every sensor that has
a short M1 (2.1 to 4.4 %), and with s1w it meets the ±4 % aim (2.13 %, at
sf and -40 C). It also keeps VCTRL at 199 mV or more at -40 C, one mode, 19 uA
and the freq run's CPU. No other ring gets under 6 %: std15 keeps an
unsensed share at fast and fs at 125 C and cannot reach 25 MHz at sf and
-40 C, rise50's reversing switch share leaves about 22 % or more, and ratio50's
L 0.15 switches leave 11 % or more.

The pick's chain cannot give any of the new pairs its fit. With VR on the
VTHRM string the op-amp's output is VCTRL = VPS - G (VR - VPS), so the
corner gain and the level of VCTRL are set together. fall50 needs VCTRL of
0.36 V at tt and 27 C, 1.2 V below s1w's VPS, which takes G (VR - VPS) =
1.2 V. At the corner gain of 1.59 that the pair wants, G is 0.59 and VR
would have to be 3.7 V (hand calculation from the tables above), above what
the ctat buffer reaches on AVDD 3.0 V. The pick therefore finds its tt point
at a corner gain of 2.7, where (1 + G) times the sensor's own temperature
coefficient at fixed VTHRM (about 1.8 mV/K for s1w) is more than the ring's
1.7 mV/K, and no thermal gain brings it back inside the sensor table and the
1.7 V limit: the tt drift comes out at 148 % and the worst point at 150 %.
Under today's 1.4 V limit no point of the grid is left at all. Only std15
with today's sensor fares well under the pick (18.9 %), because today's
sensor has the large VSG (about 0.93 V at 27 C) that today's chain needs.

By the keep rule, scored with the pick at the planned 1.7 V, no pair is
kept. The best pair is fall50 with s1w. It meets every part of the rule but
the predicted error, which the chain, not the pair, puts out of reach, and
its predicted error with one corner gain is below.

Best pair fall50 with s1w by one corner gain, k = 1.59 (tt rows are zero by the perfect thermal fit):

======  =====  =========
Corner  T (C)  Error (%)
======  =====  =========
slow    -40    -1.04
slow    27     -0.52
slow    125    -0.42
fast    -40    0.37
fast    27     0.02
fast    125    -0.18
sf      -40    -2.13
sf      27     0.43
sf      125    -1.1
fs      -40    -0.83
fs      27     -2.01
fs      125    1.66
======  =====  =========

The same pair by the pick at a VPS limit of 1.70 V: thermal gain 0.762, offset 1.7060 V, corner gain 2.720:

======  =====  =========  =======  ==========  ===========  =========
Corner  T (C)  VTHRM (V)  VPS (V)  VCTRL (mV)  Needed (mV)  Error (%)
======  =====  =========  =======  ==========  ===========  =========
tt      -40    2.341      1.505    74.8        248.7        145.34
tt      -15    2.309      1.526    186.8       288.0        79.68
tt      10     2.276      1.544    291.8       328.6        28.68
tt      27     2.253      1.555    360.2       357.0        -2.42
tt      60     2.208      1.574    488.9       413.9        -55.84
tt      90     2.166      1.589    602.4       467.7        -94.26
tt      125    2.116      1.605    732.1       533.0        -131.01
slow    -40    2.342      1.498    54.0        234.0        135.7
slow    27     2.254      1.547    337.8       342.8        3.64
slow    125    2.117      1.597    708.9       519.0        -118.52
fast    -40    2.341      1.512    96.0        262.5        145.7
fast    27     2.253      1.563    382.9       370.5        -9.9
fast    125    2.116      1.613    755.5       546.3        -142.88
sf      -40    2.34       1.477    -0.1        198.9        140.07
sf      27     2.252      1.523    275.8       308.3        22.65
sf      125    2.115      1.572    643.5       481.8        -105.27
fs      -40    2.342      1.534    152.2       296.0        128.31
fs      27     2.254      1.586    445.6       404.9        -32.39
fs      125    2.117      1.638    821.1       586.3        -149.82
======  =====  =========  =======  ==========  ===========  =========

Pick coarse grid on a sensitive ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pick's first sweeps of the new rings chose points 250 % off at tt and
27 C. One step of the coarse offset grid (25 mV) moves VCTRL by 10 to
25 mV, and at 0.75 %/mV no coarse point landed inside the tt
band, so every point scored the same flat penalty and the finer grids only
searched around an arbitrary one. The sweep now adds, for every thermal gain
and G of the coarse grid, the offset that puts tt and 27 C on target (found
by secant) and points 4 mV apart either side of it, and a point that misses
the tt 27 C band now scores by how far it misses it. The pick's known-answer
tests pass unchanged, and ``make pick`` has not been rerun with it, so the
committed trim is the one it made before.

Frequency over the corners, attempts four to seven
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each candidate counts as a recorded attempt at frequency_corners: std15 with
the wiring estimate (4), fall50 (5), rise50 (6) and ratio50 (7). None is
drawn, so the row stays at the CI figures of the drawn std15 core.

Best pair and what the drawing needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The best pair is fall50 with s1w. Its ring is MBP W 60 L 14 in 16 fingers
(gate VCTRL, source and well at VREG), MBN W 6 L 2, six starving nfet W 24
L 2 in 4 fingers, PMOS switches W 4 L 1 and NMOS switches W 2 L 0.35, the
output stage built as a ring stage, and MKP as today. Its sensor is M1
W 400 L 1 in 100 fingers in its own well at VTHRM, M2 five devices W 2
L 18.95 and M3 two devices W 2 L 9.5 in series in the VPS well. Predicted
with one corner gain of 1.59 and a perfect thermal fit, the worst point is
-2.13 % at sf and -40 C (table above). The drawing of this pair needs:

- A chain that sets the level of VCTRL apart from its corner gain. One way
  is to take MBP's source and well from VTHRM instead of VREG. MBP's VSG is
  then (1 + G) VSG(M1) - G (VTHRM - VR), VREG no longer enters it
  directly, and the
  same fit needs VR of 2.30 to 2.34 V over temperature (hand calculation
  from the tables above, not run). MBP's VSD then reaches roughly 1.9 V
  when cold (VTHRM near 2.5 V over VBN, an estimate), at the 1.8 V devices'
  rating, so it may need a cascode. Nothing of
  this was simulated.
- The op-amp's input range for VPS up to about 1.7 V (s1w at 125 C),
  with VPS on a gate.
- The divider in the gate leaf by the architecture's rules, since the ring
  runs at 50 MHz.
- The pick on the extracted core with the tt rows first, and the mismatch
  budget at fall50's sensitivity of 0.62 to 0.89 %/mV: its estimated sigma
  is 2.5 %, of which 2.1 % comes from the rest of today's chain, mostly
  the regulator's offset.
