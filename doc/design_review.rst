Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who
were given only the requirements and the plan. Each finding below came with a
failing case worked through by hand. The table keeps the case, its severity,
what the design does about it and the test or run that covers it. A second
review of the plan added cases S1 to S3, and a review of the first circuit
as run at every corner added C1, C2 and H1 to H5. A review of the drawn core
and the model then added D1 to D10, and a review of the revised ring plan
added E1 to E5 and F1 to F3 (D5, D6, D8, D9 and F3 are left to later
work and have no row here). Runs named ``signoff sim``
are from the schematic; ``signoff run`` is the whole sign-off in CI.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - VTHRM near 2.0 V at 27 C leaves M1 and M3 below threshold, so VPS
       stops tracking the PMOS threshold and sf, fs stay about 26 % off.
     - serious
     - VTHRM is 2.29 V at 27 C at tt (freq bench in CI) and 2.45 V at
       -40 C (the pick's prediction). At sf and -40 C the sensor still
       tracks there (see below).
     - Sensor transfer at sf and -40 C, run once outside CI and recorded
       below; frequency_corners.
   * - R2
     - VR from a VREG divider needs an op-amp gain of 9 or more, which
       multiplies every threshold shift by 10.
     - serious
     - VR is the buffered tap of the VTHRM string, G = 1.2.
     - tt operating-point table in the README (freq bench); frozen run.
   * - R3
     - VCTRL near 0.09 V at -40 C is below the op-amp's output range and
       starves the inverter PMOS too.
     - serious
     - Not fixed. The inverter PMOS are standard Vt, and the op-amp output
       reaches about 20 mV, but the ring already needs 28 mV at tt and
       -40 C. At sf and -40 C VCTRL sits on that floor and the clock runs
       at 19.4 MHz (freq bench). A higher VREG is the planned
       fix (design notes).
     - tt operating-point table; frequency_corners at slow and fs, listed
       in signoff/pending.
   * - R4
     - At fixed VCTRL the ring speeds up with heat, so a falling VCTRL makes
       drift worse.
     - serious
     - VCTRL rises from 28 mV at -40 C to 0.35 V at 125 C at tt, from
       the CTAT through the sensor and op-amp (freq bench).
     - drift; frozen run (frozen_spread).
   * - R5
     - Ring nodes switch at 47 to 48 % duty before the shifter.
     - minor
     - The shifter's first inverter is placed at the middle of the ring's
       swing.
     - duty_cycle.
   * - R6
     - d_cosim draws no current, so the current rows would miss the
       sequencer's leakage.
     - serious
     - The power bench runs the Yosys-mapped sequencer as kit-cell
       transistors, with at most ten flops.
     - power bench (active_current, off_current).
   * - R7
     - At wake the op-amp output starts at VSS, the ring races and READY
       rises out of band.
     - serious
     - The op-amp's start timer holds VCTRL at VREG until about 2 us after
       VREG is up, so the ring is silent and then starts slow. M1 is kept
       small enough (1.3 pF) that VPS is within about 12 mV at release
       and settles before READY (design notes).
     - wake_time and wake_edges at every corner (chip bench).
   * - R8
     - One well for M1 and the starving PMOS forward-biases M1 or gives the
       ring body effect that M1 lacks.
     - serious
     - Separate wells in rawtick_core: M1 at VTHRM, M2 and M3 at VPS, the
       ring PMOS at VREG.
     - rawtick_core schematic; LVS of the drawn core is not built yet and
       is listed in signoff/pending.
   * - R9
     - RST_N while the gate closes drops ANALOG_EN mid-high and cuts a CLK
       pulse.
     - minor
     - The shifter's clamp and the analog enable pass through a latch that
       is open only while CLK_RAW is low.
     - reset case of the chip bench (reset_clk_low, reset_analog_off), and
       the reset cases of the sequencer bench around the model (reset in
       the wake, the count, the run and the closing, and EN with RST_N in a
       CLK high pulse; sequencer_bench).
   * - R10
     - VREF missing at EN, or DVDD up with busy set and no RST_N, leaves the
       analog on.
     - minor
     - RST_N is required after the supplies ramp and EN waits for VREF.
       Both are in the README's port table.
     - chip bench, which holds RST_N low for the first 0.1 us and ends in a
       reset that must leave VREG at VSS (reset_analog_off), and the Icarus
       reset test of the sequencer bench (sequencer_reset).
   * - R11
     - Offsets reach VCTRL through their gains: 3 sigma about 12 % at
       -40 C.
     - serious
     - Area floors, given in the size comments: op-amp input pair and M1
       at least 400 um2 each, ctat buffer pair at least 900 um2 each,
       starving devices at least 40 um2 each.
     - frequency_mismatch (16 seeds, three temperatures).
   * - R12
     - The pnp current follows absolute res_high_po, about 3 % of
       frequency.
     - serious
     - Budget of 2 %. The resistor corners join the pick sweep with the
       process corners.
     - frequency_corners at slow and fast.
   * - R13
     - The run list took 25 to 40 minutes on 8 cores.
     - minor
     - freq starts from the operating point with one ring node kicked and
       measures 30 cycles, ending 1.8 us after its 2 us settle, and the
       power bench steps at most 1 ns. The frozen spread runs at −40 and
       125 °C only. The model bench runs its block and transistor decks two
       at a time.
     - CI wall time printed by .ci/run on a clean clone, with the model,
       jitter, sequencer and flow benches and the extracted core's
       sign-off: 3248 s on 8 cores with the machine loaded, over the
       30 minute aim (the run after the chip bench's 0.5 ns step cap).
   * - S1
     - At a disable ANALOG_EN falls while CLK_RAW is high and the clamp's
       latch is shut. If the ring stops first, CLK_RAW never falls, the
       clamp never acts and the shifter floats. A reset that clears EN and
       asserts RST_N during a CLK high pulse leaves CLK high through
       power-down.
     - serious
     - The analog enable itself (ENL) comes from the clamp latch, so the
       ring runs until CLK_RAW is low. The gate's latch follows the same
       rule.
     - reset case of the chip bench (reset_clk_low, reset_analog_off).
   * - S2
     - A short off time leaves the start timer charged, so VCTRL is released
       at once on the next wake and READY can come before VPS settles.
     - serious
     - ENL_B discharges the timer capacitor in a few ns and holds it
       discharged, so every wake waits the full time.
     - chip bench: re-enables after 20 ns (the analog stays on), 400 ns
       followed by a 1.5 us dropout that ends before the ring starts,
       200 ns and 5 us, under wake_time and wake_edges.
   * - S3
     - At wake the OTA slews the pass gate down and VREG can overshoot far
       above the 1.8 V devices' 1.95 V rating.
     - serious
     - The regulator's boost pulls the pass gate down only until VREG
       passes about one NMOS threshold. The rest of the rise is slewed by
       the OTA's tail into its Miller capacitor, so the pass device never
       runs far ahead of the loop. The chip bench gives peaks of 1.503 to
       1.517 V over the five corners, every wake included (schematic).
     - vreg_peak at every corner (chip bench, limit 1.95 V).
   * - C1
     - At -40 C at every corner the starving devices of the first circuit
       run in triode (PMOS VSD 0.10 to 0.13 V against VDSAT 0.30 V), so
       ss and ff at 125 C get the same VCTRL and run at 22.8 and
       29.8 MHz, and sf at -40 C runs at 19.4 MHz on the op-amp's floor.
     - serious
     - Three rings were run alone over the corners (std15, lvt15, std18).
       lvt15 and std18 jump between two modes across 25 MHz (lvt15
       everywhere, std18 at every 125 C point), so standard-Vt switches
       on 1.5 V are kept. The pick now sweeps the corner gain with the
       thermal gain and offset over every corner, on the extracted core.
       Wider starving devices were tried (W 6 and 4.5 um) and W 3.75 um is
       kept. The miss remains: 20.8 to 29.6 MHz (CI, extracted core), with
       three attempts recorded.
     - Ring candidates and the three attempts in the design notes;
       frequency_corners (open).
   * - C2
     - 16 seeds at tt give a clock sigma of 2.1 to 2.4 %, with VCTRL at
       5.3 mV sigma, because res_high_po ratios of W 0.5 um reach VCTRL
       through VPS - VR.
     - serious
     - The chain's ratio resistors are drawn four times wider and longer.
       Sigma is now 1.66 % (CI, extracted core), and every sample holds.
       The budget table in the design notes gives each block's share; the
       sensor's M2 and M3 and the regulator's offset are what is left.
     - frequency_mismatch; frequency_sigma (stretch); mismatch budget in
       the design notes.
   * - H1
     - lvt switches open a window in which both switches of a stage
       conduct, so the period gains a switch term the sensor never sees.
     - serious
     - lvt15 was measured and not kept: it jumps between a fast
       reduced-swing mode and a slow one at every point.
     - Ring candidates (window and mode columns).
   * - H2
     - A larger corner gain takes VCTRL at sf and -40 C further under the
       op-amp's floor of about 20 mV.
     - serious
     - Not fixed. W 6 um starving devices need about 0.145 V there (ring
       alone), but then VPS has no headroom for the corner gain at tt, and
       the kept W 3.75 um ring on the extracted core needs -23 mV, so sf at
       -40 C runs at 20.8 MHz with VCTRL on the floor.
     - frequency_corners at sf, -40 C (open); the attempts in the design
       notes.
   * - H3
     - The budget had no resistor terms, and the first circuit met every
       area floor yet missed it.
     - serious
     - As C2.
     - As C2.
   * - H4
     - A rail raised by 0.3 V lifts VTHRM to about 2.8 V at -40 C, over
       the buffer's ceiling at AVDD 3.0 V.
     - serious
     - The rail stays at 1.5 V. The raised rail was reviewed (R18 below)
       and its ring run, but std18 jumps modes at 125 C.
     - frequency_corners at slow, AVDD 3.0 V.
   * - H5
     - With an overlap window the ring nodes sit near 51 % at sf and 49 %
       at fs at 125 C, against a duty error already at 3.5 to 4.0 %.
     - minor
     - Duty is read at sf and fs at 125 C: 0.99 % at sf (CI sign-off run)
       and 5.93 % at fs (crossing corner), which misses and is listed.
     - duty_cycle; crossing runs in the design notes; signoff/pending.
   * - D1
     - The fast corner runs at 27.9 to 29.6 MHz at every temperature (CI,
       extracted core). The ring needs about 24 mV of VCTRL either way at
       ss and ff, half for its switches and half for its starving path,
       while the starving PMOS that the sensor copies moves under 8 mV
       (review run, schematic ring alone).
     - serious
     - Candidate rings are now chosen together with a sensor sizing, by
       measurement. ``make rings`` runs each candidate alone at the five
       corners and at -40, 27 and 125 C, splits each corner shift by
       device group (NMOS switches, PMOS switches, starving or bias PMOS,
       NMOS diode and starving NMOS) through renamed model copies, runs
       the sensor deck for each sensor sizing and scores every ring and
       sensor pair with the pick's sweep. No pair is kept yet. The best,
       fall50 with sensor s1w, predicts 2.13 % with one corner gain, but
       the chain as built sets VCTRL's level and corner gain together and
       cannot give it that fit. The drawn core is unchanged, and
       frequency_corners stays open.
     - Split, sensor and pair tables of ``make rings`` in the design notes
       (Ring and sensor chosen together); frequency_corners (open, in
       signoff/pending).
   * - D2
     - sf at -40 C needs a VCTRL under the op-amp's floor and runs at
       20.8 MHz (CI, extracted core). Slow at -40 C also sits on the floor
       after release (review run).
     - serious
     - VCTRL of at least 100 mV at every corner at -40 C is a keep
       criterion for the candidates, read on the schematic ring with an
       estimated 4 fF of wiring on each ring node.
     - Candidate tables of ``make rings``; frequency_corners at sf and
       slow, -40 C (open).
   * - D3
     - Drift at tt rose from 2.55 % (CI, schematic core) to 3.81 % (CI,
       extracted core), and the row, met before, is now in the pending list.
     - serious
     - Not fixed yet. The pick will put the tt rows first on the extracted
       core once the kept pair is drawn.
     - drift (in signoff/pending).
   * - D4
     - At fs, 125 C, AVDD 3.6 V and DVDD 1.98 V the duty error is 5.93 %
       (crossing corner, extracted core), inside the operating range, while
       the README showed duty_cycle as met.
     - serious
     - Not fixed yet. The case is listed as duty_crossing_fs_hot in
       signoff/pending, and the README's results table now shows the
       miss. When the pair is drawn, the kept ring is divided by two or
       the shifter is squared.
     - duty_cycle; the crossing run (``scripts/crossings.sh``).
   * - D7
     - The pending row netlist_label was put down to the tool, but a row is
       labelled schematic whenever its bench holds leaves with no layout
       (the regulator, ctat, op-amp, shifter and gate).
     - minor
     - The row was removed from signoff/pending. The README and the
       datasheet name the leaves that run extracted (only rawtick_core).
     - signoff/pending.
   * - D10
     - A fast AVDD ramp with EN high takes VREG above the 1.8 V devices'
       1.95 V rating.
     - serious
     - None in the circuit; the datasheet requires EN and RST_N low while
       the supplies ramp.
     - Not simulated.
   * - E1
     - A ring that starves only its rising edge ends each starved edge at
       the next NMOS switch's turn-on level, an NMOS threshold that the
       sensor never sees. In std15 that level moves by -6 to -9 % at sf
       and +5 to +10 % at fs (first version of ``make rings``,
       schematic), beyond a 4 % unsensed share.
     - serious
     - As D1. The split moves the NMOS and PMOS switches apart. std15's
       NMOS switches move against the rest at sf (+7 to +16 mV), while
       fall50's NMOS devices give under 5 mV at every corner.
     - As D1.
   * - E2
     - An inverting stage fed from VPS through a resistor gives VPS a
       negative sign, which starves a slow corner further, and loads VPS,
       a weak-inversion node, with microamperes.
     - serious
     - Not built yet. The op-amp keeps VPS on a gate, and its NMOS-input
       folded-cascode first stage is planned with the kept pair.
     - opamp_phase_margin and frequency_corners, once built.
   * - E3
     - With both edges starved, the PMOS stack at sf and -40 C needs about
       1.5 to 1.6 V on a 1.5 V rail (review estimate), and longer switches
       add about 80 mV.
     - serious
     - Saturation of each starving device at ss and sf, -40 C is a keep
       criterion. The candidate tables give VDS against VDSAT of stage 1's
       starving device at the moment its output crosses mid-rail on the
       edge it starves.
     - Candidate tables of ``make rings``.
   * - E4
     - A divide-by-two after the shifter stops high at a disable or a reset
       during a high pulse. The gate's latch then never reopens and CLK
       stays at DVDD through power-down. Benches with no logic would
       measure 50 MHz.
     - serious
     - Not built yet. The divider rules are kept for the drawing of the
       kept pair (a transistor flop in the gate leaf, held clear while off
       and resting low, with the analog enable released only while both
       clocks are low).
     - reset_clk_low, wake_edges and the sequencer bench, once built.
   * - E5
     - A ring set by its starving current has about twice the present
       ring's sensitivity, 0.75 to 1 %/mV by the review's estimate. The
       present chain mismatch would then give a sigma of 2.9 to 3.9 % and
       fail frequency_mismatch, which holds by 0.01 MHz (CI, extracted
       core).
     - serious
     - The ring's sensitivity and a 16-seed mismatch run of each ring and
       sensor at tt, -40 C are part of the candidate scoring. The rest of
       the chain is taken from the mismatch budget in the design notes,
       which is an estimate.
     - Pair table of ``make rings``; frequency_mismatch and
       frequency_sigma.
   * - F1
     - Against the falling-edge ring's need, the sensor with M1 at L 10 um
       gives 0.21 to 0.53 of the threshold shift at sf and almost none at
       ss and ff. One corner gain then leaves 23.9 % at sf, -40 C (review
       runs, schematic).
     - serious
     - As D1. Each sensor sizing is scored against each candidate ring.
     - As D1.
   * - F2
     - The first falling-edge ring leaves its starving NMOS in triode (VDS
       0.05 to 0.10 V against VDSAT 0.08 to 0.13 V) and its ring nodes at
       27 to 40 % duty. With PMOS switches of L 2 um it tops out near
       40 MHz, under the 50 MHz that a divide-by-two needs (review run,
       schematic).
     - serious
     - The starving NMOS of the falling-edge ring is short and wide
       (W 24 um, L 2 um in 4 fingers, 4:1 against a one-finger diode) and
       saturated when its output crosses mid-rail on its starved edge, at
       every point of the candidate runs (VDS 1.5 to 2.9 times VDSAT). The
       divide-by-two takes out the duty of its ring nodes.
     - Candidate tables of ``make rings``.

The raised rail was reviewed before any of it was built, by a reviewer
given only the requirements and the plan. Its findings R18-1 to R18-8 were
drift at tt with the VTHRM profile kept (serious), no free corner gain with
VR = VTHRM (serious), the G ratio's lever (minor), an overlap window at
125 C (serious), the start timer's margin (minor), DVDD signals into lvt
gates (minor), the shifter's squaring at 1.8 V (minor) and the text no
longer matching the rail (minor). The std18 ring runs then showed the mode
jump at every 125 C point that R18-4 foresaw, and the rail stayed at 1.5 V,
so none of R18-1 to R18-8 applies to the built design.

Rows D1 to F2 describe the design while the candidate rings and sensor
sizings are measured. The candidate runs of ``make rings`` use the
schematic ring with an estimated 4 fF of wiring on each ring node, and
figures marked review run come from the reviews' own short runs. The drawn
core and its trim stay as they are until the kept pair is drawn.

Sensor transfer at sf and -40 C
-------------------------------

``make sensor`` runs the sensor of rawtick_core alone at sf and -40 C, on
the extracted core, with VREG at 1.5015 V and VTHRM swept from 1.8 to 2.9 V,
and records ``runs/sensor_sf_-40.csv``. The slope dVPS/dVTHRM is about 0.53
below VTHRM = 2.0 V, where M1 and M3 are weak, and rises to 0.73 at 2.35 V
and 0.77 at 2.45 V. At the -40 C operating point of tt (VTHRM = 2.45 V, the
last pick) VPS is 1.361 V at sf against 1.381 V from the same deck at tt
(``tclsh scripts/sensor_corner.tcl tt -40``), so the sensor follows the
slower PMOS there. The tt run gives a slope of 0.81 at 2.45 V.
