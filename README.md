# Rawtick

Rawtick is a 25 MHz clock hard macro for SKY130. It needs no crystal and no
trim: a current-starved ring oscillator runs from an internal 1.5 V rail, and
an open-loop chain bends its control voltage over process and temperature so
that the frequency stays put. The macro powers down to leakage and wakes to a
gated, glitch-free clock, so a microcontroller can duty-cycle its sensor
polling. The compensation follows the quasi-orthogonal PMOS threshold sensor
of *Study and Implementation of a PVT Insensitive CMOS Oscillator* (MSc
dissertation, University of Porto, 2014), section 4.2, with the complete
oscillator of its chapter 5.

The design is a first cut. It oscillates and is centred at the typical
corner, and every row of the specification runs at every corner. What is not
met yet is listed in `signoff/pending`.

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
op-amp forms VCTRL = (1 + G) VPS − G VR with G = 1.2. The chain's two free
parameters, its thermal gain and offset, are set by resistor lengths that
`make pick` chooses from block simulations (`scripts/pick_resistors.tcl`,
written to the generated `spice/rawtick_trim.spice`).

At wake, EN raises ANALOG_EN at once. The regulator brings VREG up in about
0.7 us, and the op-amp's start timer holds VCTRL at VREG, with the ring
silent, for about 2 us more while VPS settles. The ring then starts slow and
speeds up to its value, and the sequencer counts 64 CLK_RAW cycles before
READY and GATE_EN rise together. When EN falls, the gate closes in a low phase,
and the analog is switched off only after CLK_RAW is low, by a latch in the
shifter. The start timer is emptied whenever the analog is off, so every wake
waits the full time.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | Regulator and ctat buffer |
| DVDD | supply | 1.62 to 1.98 V | Shifter output, gate, sequencer |
| VSS | ground | | Common ground |
| VREF | input | 1.2 V | Regulator reference, driven through 10 kOhm in the benches |
| EN | input | DVDD | Asynchronous enable. Assert it only while VREF is valid |
| RST_N | input | DVDD | Asynchronous reset, active low. Required once after the supplies ramp |
| CLK | output | DVDD | Gated clock, for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| READY | output | DVDD | High while CLK runs |

## Results

RESULTS_TABLE

## Operating point at tt

OPERATING_POINT_TABLE

## Building and running

The build needs ngspice 45 with d_cosim, xschem, Yosys, Verilator, tclsh with
tcllib, GNU make and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`).
Sign-off needs the `signoff` command. Only a run whose last line is
`SIGNOFF PASS` is signed off. Until then every run ends in `SIGNOFF OPEN`
with the open items of `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, builds the Verilator library for d_cosim and maps the sequencer to sky130_fd_sc_hd cells |
| `make sim` | Runs the chip bench at tt and prints its figures |
| `make test` | Runs the known-answer tests of the pick and of the clock measurements (what CI runs before sign-off) |
| `make pick` | Runs the block simulations over temperature, writes `runs/pick.csv` and picks the resistor lengths |
| `make sensor` | Runs the sensor transfer at sf and −40 °C and writes `runs/sensor_sf_-40.csv` |
| `signoff run signoff/rawtick.toml` | The whole sign-off |

`.ci/run` installs what is missing, builds, runs `make test`, then
`signoff run` on every configuration in `signoff/`, and prints the open items
and its own wall time.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a file |
| `spice/` | The analog level, the macro level, the sequencer's d_cosim wrapper and the picked trim |
| `rtl/` | The sequencer in SystemVerilog |
| `benches/` | ngspice benches of the sign-off, and the clock measurement they share |
| `pick/`, `scripts/` | Block decks and scripts of the resistor pick |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | Design review and design notes |
| `tests/` | Known-answer tests and their cases |
