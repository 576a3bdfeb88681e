# Rawtick

Rawtick is a 25 MHz clock hard macro for SKY130. It needs no crystal and no
trim: a current-starved ring oscillator runs from an internal 1.5 V rail, and
an open-loop chain bends its control voltage over process and temperature to
hold the frequency near 25 MHz. The macro powers down to leakage and wakes to a
gated, glitch-free clock, so a microcontroller can duty-cycle its sensor
polling. The compensation follows the quasi-orthogonal PMOS threshold sensor
of *Study and Implementation of a PVT Insensitive CMOS Oscillator* (MSc
dissertation, University of Porto, 2014), section 4.2, with the complete
oscillator of its chapter 5.

The core (ring, bias leg and sensor) is drawn in Magic, and every frequency
row runs on its extracted netlist. The clock is centred at the typical
corner, and every row of the specification runs at every corner it names.
What is not met yet is listed in `signoff/pending`, among it the frequency over the
process corners.

## How it works

```
 VREF 1.2 V ─► regulator ─VREG 1.5 V─┬─► ctat: pnp divider ─VCT─► AVDD buffer ─VTHRM─┬─► sensor ─VPS─► op-amp (+ input)
                (AVDD)               │                                              └─► VR ─────────► op-amp (offset)
                                     └─► ring supply                         op-amp ─VCTRL─► ring ─► shifter ─CLK_RAW─┬─► gate ─► CLK
 EN, RST_N ─────────────────────────────────────────────────► sequencer ◄──────────────────────────────────────────────┘
                                                              ANALOG_EN ─► analog blocks; GATE_EN ─► gate; READY
```

The ring's five starving PMOS run at VSG = VREG − VCTRL, about one threshold
plus 0.3 V. A slow PMOS or a cold die would slow the ring, so VCTRL must fall
as the PMOS threshold rises. The sensor in `rawtick_core` produces VPS, which
follows the PMOS threshold. M1 is a diode-connected PMOS in weak inversion from
VTHRM, and M2 and M3 below it keep their node above one threshold. The ctat
block gives VTHRM a negative temperature coefficient from a pnp's VEB, and the
op-amp forms VCTRL = (1 + G) VPS − G VR with G = RFB / RIN. The chain's three
free parameters, its thermal gain, offset and corner gain 1 + G, are set by
resistor lengths that `make pick` chooses from block simulations at every
sign-off corner (`scripts/pick_resistors.tcl`, written to the generated
`spice/rawtick_trim.spice`).

The ring's rail stays at 1.5 V with standard-Vt switches. A first set of
candidate rings showed that lvt switches on 1.5 V and standard switches on
a 1.8 V rail both jump between two oscillation modes across 25 MHz, while
the standard ring on 1.5 V stays in one mode everywhere.

The drawn ring still misses the corners, because about half of what it
needs at ss and ff comes from its switches and starving NMOS, which the
sensor cannot see. `make rings` therefore runs four rings and five sensor
sizings alone over the corners, splits each ring's corner shift by device
group, and scores every ring and sensor pair (schematic with a wiring
estimate, tables in `doc/design_notes.rst`, "Ring and sensor chosen
together"). The best pair drops the starving pfet in every stage that the
specification draws. Its ring, fall50, starves only the falling edge,
through an NMOS copy of a current that one large pfet at VCTRL sets, and
runs at 50 MHz for a divide-by-two. Every edge then ends at a PMOS
threshold, so its need over the corners is that of its bias pfet and L 1
switches (about ±14 mV at ss and ff, −51 to +53 mV at sf and fs, nearly
flat in temperature), which a sensor with a short M1 follows to within
2.1 % with one corner gain. The rings with a starving pfet in every stage
leave 6 % or more that no corner gain removes: std15 keeps an unsensed share
at fast and fs when hot, and rise50's short PMOS switches reverse their
share when hot. The chain as built cannot give that pair
its fit, so no pair is kept yet and the drawn core is unchanged.

At wake, EN raises ANALOG_EN at once. The regulator brings VREG to 95 % in
about 1.1 us, and the op-amp's start timer holds VCTRL at VREG, with the ring
silent, for about 1.7 us more while VTHRM and VPS come up (tt, the model
bench's wake block in the sign-off run, extracted core). At release one lone
CLK_RAW pulse passes, the running ring starts about 1 us later, overshoots and
settles to its value, and the sequencer counts 64 CLK_RAW cycles before
READY and GATE_EN rise together. When EN falls, the gate closes in a low phase,
and the analog is switched off only after CLK_RAW is low, by a latch in the
shifter. The start timer is emptied whenever the analog is off, so every wake
waits the full time.

Counted in CLK_RAW rising edges, READY rises on the 66th edge after EN: two
for the synchroniser, one for the hold stage that the count waits on, and 63
steps of the Gray count. It falls on the second edge after EN falls, and
ANALOG_EN follows two edges later. The count advances only while EN was high
at the last three edges and clears only when EN was low at the last two, so
a dip of EN that one edge sees costs three edges and keeps the count, while
a longer one starts it again. Once READY is up, a dip that one edge sees
drops READY for one cycle and holds back one CLK pulse. The sequencer bench
(`benches/sequencer/sequencer_tb.sv`) checks these numbers on the RTL
around the real-number model `rtl/rawtick_model.sv`, together with the gate,
the clamp and RST_N at every stage of a wake and a closing.

No block is self-biased, so none needs a start-up circuit. The regulator,
the ctat buffer and the op-amp each take their bias current from a
res_high_po resistor to their own rail, switched by the enable, and the
ring's starving devices and bias leg take theirs from VCTRL. The ring's own
start after release, from a held VCTRL to the first full-swing edge, is the
row core_start of `signoff/rawtick_core.toml` (benches/core_start.sp on the
extracted core, every corner), and every wake of the chip bench starts it
again inside the whole macro.

## Results

Every figure below comes from the sign-off in CI (`signoff run
signoff/rawtick.toml` in `.ci/run` on a clean clone), which simulates the
core from its extracted layout (Magic, capacitance only) and the other
leaves from their schematics, with the sequencer in d_cosim or as kit cells.
Each row runs at the five corners (tt, slow, fast, sf, fs) unless the
specification names the typical corner alone, as for frequency_typical, drift
and active_current; the logic rows have no corner. The ctat_loop bench runs
the ctat block alone, from its schematic. The datasheet for an integrator, with the pins, timing rules, curves and what
was not verified, is `doc/datasheet.rst`.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| frequency_typical | 24.25 to 25.75 MHz | 25.48 MHz | tt, 27 °C | freq | met |
| drift | ≤ 3 % | 3.81 % | tt | drift | missed |
| frequency_corners | 22.5 to 27.5 MHz | 20.78 to 29.60 MHz | sf −40 °C, fast 125 °C | freq | missed at fast, fs −40 °C, sf −40 °C |
| frequency_mismatch | 22.5 to 27.5 MHz | 24.97 to 27.49 MHz | tt −40 °C, sample 12 of 16 | freq | met |
| frequency_corners_tight (stretch) | 23.5 to 26.5 MHz | 20.78 to 29.60 MHz | as above | freq | missed at slow 27 and 125 °C, fast, sf −40 °C, fs −40 °C |
| frequency_sigma (stretch) | ≤ 1 % | 1.66 % | tt, 27 °C, 16 seeds | freq | missed |
| wake_time | ≤ 10 us | 7.13 us | slow | chip | met |
| wake_edges | ≤ 10 % | 18.94 % | fast | chip | missed at fast and fs, and at tt at −40 °C in the first cycles after READY |
| duty_cycle | ≤ 5 % | 3.68 % (5.93 % at fs, 125 °C, crossing corner, extracted core) | fast, and fs 125 °C at AVDD 3.6 V and DVDD 1.98 V at the crossing corner of `scripts/crossings.sh` | chip | met at the sign-off corners, missed at the fs 125 °C crossing (`duty_crossing_fs_hot` in `signoff/pending`) |
| vreg_peak | ≤ 1.95 V | 1.517 V | fast | chip | met |
| reset_clk_low | ≤ 0.1 V | 0.39 uV | fast | chip | met |
| reset_analog_off | ≤ 0.1 V | 0.44 mV | sf | chip | met |
| active_current | ≤ 200 uA | 69.4 uA | tt | power | met |
| off_current | ≤ 2 uA | 0.076 uA | fast, 125 °C | power | met |
| regulator_phase_margin | ≥ 45° | 66.7° | sf | regulator_loop | met |
| ctat_buffer_phase_margin | ≥ 45° | 61.9° | fs | ctat_loop | met |
| opamp_phase_margin | ≥ 45° | 60.4° | fast | opamp_loop | met |
| frozen_hold | ≤ 2 mV | 0.05 mV | tt | frozen | met |
| frozen_spread (stretch) | 22.5 to 27.5 MHz | 6.85 to 54.27 MHz | sf −40 °C, fs 125 °C | frozen | missed, the uncompensated spread |
| core_start (rawtick_core) | ≤ 2 us | 1.26 us | slow | core_start | met |
| period_jitter (stretch) | ≤ 50 ps | 127.8 ps | sf | jitter | missed, an estimate from .noise |
| model_agreement | ≤ 1.5 % | 0.066 % | slow | model | met |
| sequencer_bench | 0 failures | 0 | model, RTL | sequencer | met |
| sequencer_checks | ≥ 20 checks | 157 | model, RTL | sequencer | met |
| sequencer_reset | 0 unknown outputs | 0 | RTL in Icarus | sequencer | met |
| flow_route | 0 | 0 | after detailed routing | flow | met |
| flow_setup_slack | ≥ 0 ns | 24.19 ns | slow | flow | met |
| flow_hold_slack | ≥ 0 ns | 0.150 ns | fast | flow | met |

The sequencer and flow rows have no corner: the sequencer bench runs the RTL
around the real-number model in Icarus, and the flow bench runs the
sequencer through the stock OpenROAD flow and times the routed design at the
slow and fast corners with a 5 % derate (`scripts/flow.sh`). The model bench
takes the model's parameters from block simulations at each corner, runs
the model in Icarus, and compares its frequency with the freq bench at the
same corner. Its wake is within 0.2 us of the transistors' and its off
current within 6 % (tables in `doc/datasheet.rst`). The jitter figure is an
estimate from `.noise` of the control path and the ring's starving devices,
because ngspice has no periodic noise analysis.

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules)
and LVS, and `signoff run signoff/rawtick_core.toml` ends in SIGNOFF PASS
(3213 um², 314 fF of extracted wiring). The op-amp's Miller capacitor at
a tenth of its width fails opamp_phase_margin, and M1's well joined to the
ring's fails LVS. The sequencer's count one step short
(`tests/faults/sequencer_count_short.patch`, READY on the 65th edge) fails
sequencer_bench, and two transposed digits of the op-amp's input resistor in
the trim (`tests/faults/trim_input_digits.patch`) fail frequency_typical. In
a patched copy, run outside CI with `signoff sim ... model`, that trim fault
moves the model's frequency at tt from 25.48 to 23.36 MHz (extracted core); in the
same run model_agreement misses at slow, 3.33 %. The wake
takes 5.8 to 7.1 us over the corners. With VCTRL held at its tt value the
clock would run from 6.85 to 54.27 MHz over the corners (frozen
bench), which is the spread the compensation removes.

![Core layout](doc/rawtick_core_layout.png)

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | Regulator and ctat buffer |
| DVDD | supply | 1.62 to 1.98 V | Shifter output, gate, sequencer |
| VSS | ground | | Common ground |
| VREF | input | 1.2 V | Regulator reference: 1.2 V from an accurate reference; the frequency rows hold at 1.2 V. Driven through 10 kOhm in the benches |
| EN | input | DVDD | Asynchronous enable. Assert it only while VREF is valid |
| RST_N | input | DVDD | Asynchronous reset, active low. Held low, with EN, while the supplies ramp |
| CLK | output | DVDD | Gated clock, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| READY | output | DVDD | High while CLK runs |

## Operating point at tt

Mean node voltages over the 30 measured cycles of the freq bench at tt,
27 °C, AVDD 3.3 V, from the CI sign-off's tt run (the core extracted, the
other leaves from their schematics).

| Node | Voltage |
|---|---|
| VREG | 1.501 V |
| VCT | 1.016 V |
| VTHRM | 2.288 V |
| VR | 2.282 V |
| VPS | 1.349 V |
| VCTRL | 0.171 V |

## Building and running

The build needs ngspice 45 with d_cosim, xschem, Yosys, Verilator, Icarus
Verilog (12 or later), tclsh with tcllib, GNU make and the SKY130 PDK under
`$PDK_ROOT` (default `/opt/pdk`).
The sequencer's flow needs OpenROAD and the OpenROAD flow scripts under
`$FLOW_HOME`, and the datasheet's plots need Python with matplotlib.
Sign-off needs the `signoff` command. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then every run ends in `SIGNOFF OPEN`
with the open items of `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, draws the core (`layout/rawtick_core.tcl` in Magic), builds the Verilator library for d_cosim and maps the sequencer to sky130_fd_sc_hd cells |
| `make layout-png` | Draws `doc/rawtick_core_layout.png` from the core's GDS |
| `make plots` | Draws the datasheet's plots from the last whole sign-off run in `build/signoff/rawtick` (needs matplotlib; `PLOT_PYTHON` names the Python that has it) |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into `build/flow` and prints its routing violations and worst slack |
| `make sim` | Runs the chip bench at tt and prints its figures |
| `make sequencer-bench` | Runs the sequencer bench around the model and the reset test in Icarus, and prints failures, checks and unknown outputs |
| `make test` | Runs the known-answer tests of the pick, of the clock measurements and of the model bench's fit (what CI runs before sign-off) |
| `make pick` | Extracts the core, runs the block simulations and the freq bench at every corner, writes `runs/pick.csv` and picks the resistor lengths |
| `make rings` | Runs the candidate rings and sensors alone over the corners, splits each ring's corner shift by device group, scores every pair with the pick and writes `runs/rings.csv`, `runs/ring_split.csv`, `runs/sensors.csv` and `runs/rings.rst` |
| `scripts/crossings.sh` | Runs the shortest benches at crossing corners outside CI and writes `runs/crossings.txt` |
| `make sensor` | Runs the sensor transfer at sf and −40 °C and writes `runs/sensor_sf_-40.csv` |
| `signoff run signoff/rawtick.toml` | The whole sign-off of the macro |
| `signoff run signoff/rawtick_core.toml` | DRC, LVS and extraction of the drawn core, and its start row |

`.ci/run` installs what is missing, builds, runs `make test`, then
`signoff run` on every configuration in `signoff/`, and prints the open items
and its own wall time.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a file |
| `spice/` | The analog level, the macro level, the sequencer's d_cosim wrapper and the picked trim |
| `rtl/` | The sequencer in SystemVerilog, and the real-number model of the analog part |
| `flow/` | The sequencer's OpenROAD flow configuration and constraints |
| `benches/` | ngspice benches of the sign-off, the clock measurement they share, the model bench and the sequencer's testbenches |
| `layout/` | The core's Magic Tcl script |
| `pick/`, `scripts/` | Block decks and scripts of the resistor pick, the ring candidates, the crossings, the flow and the plots |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | Datasheet and its plots, design review and design notes |
| `tests/` | Known-answer tests and their cases |
