# Return-link mixer

A down-conversion Gilbert mixer, drawn as one hard macro on SKY130, for the
402 to 405 MHz MICS receiver of an implant chip. It converts the 403 MHz
carrier to a 10 MHz IF with a 393 MHz LO, from a 1.14 to 1.26 V supply
between 0 and 70 C. The RF transconductor is a dynamic-threshold (DTMOS)
nfet_01v8 pair: each device sits in a p-well isolated by a deep n-well tied
to VDD, with its body tied to its gate. An nfet quad commutates the pair's
current, res_high_po loads shunted by MIM capacitors set the IF, and
nfet_01v8_lvt source followers drive the IF off the block. The RANGE pin
selects a high bias range for the link and a low range for listening.

The macro is the cell `mixer`, 185 by 177 um (32,745 um2). `make layout`
draws it into `build/gds/mixer.gds` and writes its LEF abstract to
`build/lef/mixer.lef`. The committed abstract, `layout/mixer.lef`, must equal
the one just built (`make lef` copies it), and `xschem/mixer.sym` is its
symbol. The subcircuit `mixer` in `circuits/mixer.spice`, the LEF and the
symbol list the pins in the same order.

```
        VDD ──┬──────────────┬─────────────────────┐
            load (RL ∥ CL) load (RL ∥ CL)          │
              │ outp         │ outn           if_buffer ──► IFP, IFN
  LOP, LON ──► lo_coupling ──► quad (4 × nfet_01v8) ◄── outp, outn
              │ sp           │ sn
  RFP, RFN ──► rf_pair (2 × DTMOS, body = gate, DNW to VDD) ──► VSSRF
  IREF, RANGE ──► bias, replica ──► RF gate feeds, LO bias, follower sinks
```

![The mixer macro, 185 by 177 um: the column of lo_coupling, quad, rf_pair, load and if_buffer on the axis at the left, the replica beside rf_pair, and bias on its side at the right](doc/layout_macro.png)

The picture is written from the GDS by `make layout-plot`. The blocks that
carry both sides of a differential path (lo_coupling, quad, rf_pair, load
and if_buffer) stand in one column on the macro's vertical axis, each side
mirrored about it, with the LO entering at the top edge and the RF and IF
leaving at the bottom edge. The quad's outputs leave it sideways and run
down past rf_pair, so the LO nets never run beside the RF gate or IF nets.
The replica sits beside rf_pair, turned the same way, and bias stands on its
side to the right. A VDD ring on met4 runs along every edge, with a VSS ring
on met3 inside it.

## Pins

Positions are from the lower left corner of the macro, on the edge named.

| Pin | Edge, layer | Position (um) | Direction | Level and load |
|---|---|---|---|---|
| RFP, RFN | bottom, met2 | x 72.0, 10.0 | input | Biased inside near 0.40 to 0.50 V. Couple the source in with a capacitor |
| IFP, IFN | bottom, met2 | x 54.6, 27.4 | output | Source followers, DC 0.214 to 0.746 V at tt, slow_cold and fast_hot in both ranges, with the LO running (`make power-up`). Load per side 1 pF, and 20 kohm through a coupling capacitor |
| VSSRF | bottom, met5 | x 41.0 | return | Sources of the RF pair. Tie it to VSS next to the block |
| LOP, LON | top, met2 | x 54.1, 27.9 | input | AC-coupled inside. 0 dBm available from 50 ohm per side, terminated off the block |
| IREF | right, met2 | y 161.2 | input | 10 uA sunk into a diode-connected nfet |
| RANGE | right, met2 | y 160.4 | input | CMOS level, 1 selects the high range |
| VDD | left and right, met4 ring | y 87 to 97 | supply | 1.14 to 1.26 V |
| VSS | left and right, met3 | y 107 to 111 | supply | The substrate |

## Design

The whole mixer is hand-written SPICE in `circuits/`, one block a file, with
`circuits/mixer.spice` as the top level (mixer_core holds every block but the
LO coupling, and mixer adds it). `layout/core.py` draws the seven leaves
(rf_pair, quad, load, bias, replica, if_buffer and lo_coupling) with
klayout.db into `build/gds/`, each from its own module, and then
`layout/mixer.py` places and straps them into the macro. The macro's LVS
reference is `circuits/mixer.spice` with the leaves' files, so it holds kit
devices only, and no wire between blocks is estimated anywhere.

Two configurations judge the circuit. `signoff/mixer.toml` simulates every
row of the specification on the seven leaves' C-only Magic extractions,
joined by `circuits/mixer.spice`, because the noise, loop and junction
benches reach nets inside the macro. `signoff/macro.toml` runs DRC, LVS and
the LEF check on the whole macro and holds the conversion gain on its flat
extraction, the one run in which every wire between blocks is extracted. What
no drawn cell holds is added by the benches as two schematic levels:
`circuits/rf_gate_loads.spice` (the DTMOS gates' p-well to deep n-well
junctions, which the MOS card leaves out) and `circuits/if_pin_loads.spice`
(the IF followers' well junctions, which Magic does not extract).

A Python model of gain, noise, compression and LO feedthrough,
`model/mixer_model.py`, is fitted at each corner and range from block
simulations by `model/bench.py`, the `model` bench of
`signoff/mixer.toml`. Its conversion gain is composed from figures of
separate block runs (the pair's transadmittance at 403 MHz, its drain
capacitance, the quad's source admittance and efficiency from its own LO
run, the loads and the followers), and the bench then simulates the whole
mixer and compares the two conversion gains.

![Drawn leaves, left to right: rf_pair, replica, quad, lo_coupling, load, if_buffer and bias](doc/layout_leaves.png)

## Results

Figures from the CI run of 2026-12-25 (`.ci/run` on a clean clone, which
runs `signoff run` on every configuration in `signoff/`), with all seven
leaves extracted (C only, Magic) and the wires between blocks estimated in
mixer_core. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res and
cap high), slow_hot (ss, 1.14 V, 70 C, res and cap low), fast_hot (ff,
1.26 V, 70 C, res and cap low).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| Conversion gain, high range (dB) | at least 6 | 13.29 | 14.38 | 10.75 | 11.52 | leaves extracted, conversion |
| Conversion gain, low range (dB) | at least -2 | 5.12 | 6.36 | 2.76 | 3.14 | leaves extracted, conversion |
| Supply power, high range (uW) | at most 700 | 417.0 |  |  |  | leaves extracted, conversion |
| Supply power, low range (uW) | at most 220 | 180.7 |  |  |  | leaves extracted, conversion |
| DSB noise figure estimate, high range (dB) | at most 13 | 8.10 | 7.44 | 9.85 | 9.27 | leaves extracted, noise |
| LO tone at the IF, worst of 30 samples in each range (mV rms) | at most 2 | 0.218 |  |  |  | leaves extracted, lo_leak |
| DTMOS body current, -30 dBm, worse range (% of drain) | at most 2 |  |  |  | 0.87 | leaves extracted, dtmos |
| DTMOS body-source peak, -30 dBm, worse range (V) | at most 0.5 |  |  |  | 0.465 | leaves extracted, dtmos |
| Bias loop phase margin, worse range (degrees) | at least 45 | 93.0 | 93.6 | 92.3 | 93.1 | leaves extracted, loop |
| Model gain against transistors, high range (dB) | at most 1 | 0.08 | 0.07 | 0.04 | 0.003 | model and leaves extracted, model |
| Model gain against transistors, low range (dB) | at most 1 | 0.51 | 0.56 | 0.58 | 0.48 | model and leaves extracted, model |
| IIP3, high range, stretch (dBm) | at least -18 | -13.5 | -14.0 | -12.3 | -12.7 | model, model |

The project adds rows of its own to `signoff/mixer.toml`, outside the
specification's, where a specification row leaves a real case unread:

| Project row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| DTMOS body current, -30 dBm, every corner, high / low range (% of drain) | -0.1 to 2 | 0.10 / 0.08 | -0.0002 / -0.004 | 1.77 / 1.60 | 0.87 / 0.79 | leaves extracted, dtmos |
| Bias loop phase margin, RF pins open, worse range (degrees) | at least 45 | 85.3 | 81.0 | 92.2 | 91.9 | leaves extracted, loop |
| Pair current of the model's RF block run against the mixer's, high / low range (%) | -2 to 2 | -1.73 / -1.08 | -1.97 / -1.23 | -1.16 / -0.77 | -1.28 / -0.84 | model and leaves extracted, model |

Drawing bias, replica, if_buffer and lo_coupling raised the gain at every
corner against the CI run before them, which had rf_pair, quad and load
extracted: by 0.14, 0.25, 0.73 and 0.32 dB in the high range and by 0.05,
0.20, 0.40 and 0.09 dB in the low range (tt, slow_cold, slow_hot,
fast_hot). Supply power rose from 411.0 to 417.0 uW (high) and from 179.5 to
180.7 uW (low) at tt. Most of the rise is the replica's feed chain, now 21
units instead of 18: it no longer holds the pair's gate up to 2.8 mV under
the replica's when hot. At slow_hot, with all seven leaves drawn, the 18-unit
chain in a scratch copy gives 10.20 and 2.49 dB against 10.75 and 2.76 dB
with 21 units. The extraction of the four new leaves against their
schematics adds 0.13 dB (high) and 0.10 dB (low) there (10.61 and 2.66 dB
with all four simulated as schematics), most of it from bias (0.10 dB in
each range) and the replica (0.06 and 0.05 dB).

The noise figure is an estimate from `.noise` with the quad held in each
switching state, because ngspice has no periodic noise analysis. The
source's and the pair's noise are taken at 403 MHz and the loads',
followers' and quad's at 10 MHz, referred to the pins through the path that
the signal takes from 403 MHz. The loop margin is read by a Tian probe at
GATEFEED, between bias and replica, with the RF pins on the benches' network
(1 nF from 100 ohm per side) or open. The body current is held at every
corner because slow devices need the most gate for the same current, and
slow_hot draws the most. The model's block runs hold the pair's drains at
their mean level with the LO running, and the last row checks that the pair
carries there what it carries in the whole mixer.

Each drawn leaf has its own configuration and row, simulated on its
extraction. In the same CI run each ends in SIGNOFF PASS, with zero DRC
errors in Magic and KLayout and an LVS match. The per-corner figures below
come from `signoff sim` of each block's bench at the four corners on the
same commit, and the worst of each equals the CI run's. Where a row runs
both ranges or both tail currents, the low range or 50 uA comes first.

| Block | Row | Limit | tt | slow_cold | slow_hot | fast_hot | Area (um2) |
|---|---|---|---|---|---|---|---|
| rf_pair | Drain capacitance at 403 MHz (fF) | at most 300 | 265.9 | 286.2 | 286.5 | 243.7 | 864 |
| quad | Commutation efficiency, worst of four bias cases | at least 0.7 | 0.980 | 0.982 | 0.976 | 0.977 | 93 |
| load | IF pole, both sides (MHz) | 25 to 80 | 47.0 | 37.7 | 61.1 | 60.2 | 2158 |
| bias | FEED capacitance at 100 kHz, loop open for AC (pF) | 11 to 16 | 13.65 / 13.76 | 15.18 / 15.61 | 12.16 / 12.22 | 12.20 / 12.25 | 11691 |
| replica | Chain drop over one pair feed's drop (N times the junction ratio) | 0.95 to 1.05, hot corners | 1.006 | 1.007 | 1.004 | 1.004 | 936 |
| if_buffer | Input capacitance at 10 MHz (fF) | at most 120 | 39.6 / 33.5 | 38.2 / 32.3 | 40.8 / 33.8 | 41.7 / 35.1 | 577 |
| lo_coupling | LO at the quad gates over the LO pins | at least 0.85 | 0.961 / 0.960 | 0.966 / 0.965 | 0.957 / 0.955 | 0.957 / 0.955 | 1892 |

The bias, if_buffer and lo_coupling rows move by 5%, 12% and 0.9% between
the schematic and the extraction at tt. The replica's row is a DC figure on
a schematic that carries the drawn strips, so it agrees with its extraction
to four digits. Its sensitivity was shown instead by a source-drain-source
variant of the replica, applied to a scratch copy, which reads 1.79 to 1.80
and fails it (`doc/recorded_runs.rst`, Drawn blocks).

Every run, the mixer's and the seven leaves', ends in SIGNOFF PASS. Every
row is met on the extracted leaves, and the planted faults are caught: the
replica's body on its source, one slip in both its schematic and its layout
module, by converts_tt; two bias nets exchanged in mixer_core by
model_gain_high; and an unstrapped p-well tap by rf_pair's LVS. The
clean-clone run of `.ci/run` took 19 min 7 s on this machine's 8 cores.
`signoff/pending`, which `.ci/run` prints, lists three findings of the
recorded runs that no row bounds: the pair runs 4.8 to 7.1% over 16
replicas with the LO running, against the 3% the design review set, an
excess that the LO's ripple at the pair's drains causes and the static
replica cannot see; the body-source peak reaches 0.526 V at a slow and cold
crossing, where the junction draws no current; and the body current at
slow_hot (1.77%) misses the design's aim of 1%, which three recorded
attempts did not reach.

The datasheet, `doc/datasheet.rst`, gives the IP's pins, operating
conditions and performance over corners, mismatch, temperature, LO drive, IF
and RF level, with its plots in `doc/plots/`. The recorded runs
(`doc/recorded_runs.rst`) add the corners' crossings, a 30-seed mismatch run,
the LO tone against the transient tolerance, the DTMOS junction at every
corner with the attempts at its aim, the loop margin with other networks on
the RF pins, bias tracking, the RANGE toggle, power-up, RF overdrive, the
two-tone run, compression at every corner, and the model with its factors
against every transistor run.

## Getting started

You need ngspice 45, Magic and netgen, the SKY130 PDK under `$PDK_ROOT`
(sky130A), Python 3 with numpy, pytest and matplotlib (`requirements.txt`), a Python with
the klayout module for the layout (`$PYTHON_EXE`, or `pip install klayout`),
and `signoff`, the sign-off command installed on this machine. `signoff` is
the project's sign-off: only a run that ends in SIGNOFF PASS is signed off.

Run the conversion bench at the typical corner, which first draws the seven
leaves into `build/gds/`:

    make bench BENCH=conversion CORNER=tt

Run the tests of the measurement code:

    make test

`make check` runs the tests, draws the layout and runs `signoff run` on every
configuration in `signoff/` (the mixer and the seven drawn leaves), which is
what `.ci/run` calls. Every target that simulates draws the layout first. `make bench` takes any bench of `signoff/mixer.toml`
and any corner. `make help` lists the recorded runs (sweeps, crossings,
mismatch, the transistor runs beside the model), whose results are in
`doc/recorded_runs.rst`. `make datasheet` draws the datasheet's plots from
the CSV files that those runs leave in `build/sweeps/`. RANGE is a static
level into a transistor-level inverter and the IP holds no clocked logic, so
there is no logic bench, reset test or digital flow (OpenROAD).

## Documents

- `doc/datasheet.rst`: the IP's datasheet.
- `doc/design_review.rst`: the review of the plan and the test or run that
  covers each finding.
- `doc/design_failures.rst`: failures seen while the mixer was brought up
  and drawn, with cause and fix.
- `doc/recorded_runs.rst`: sweeps too long for CI, and the drawn blocks'
  figures, with their results.
