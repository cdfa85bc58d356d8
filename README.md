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
carry both sides of a differential path (lo_coupling, quad, rf_pair, load and
if_buffer) stand in one column on the macro's vertical axis, each side
mirrored about it. Two paths depart from the mirror. The quad's outputs leave
it from stripes 1 um apart, which its cross-coupling sets, and the gate feeds
from bias run side by side across the axis, so that RFN carries about 11 um
more feed than RFP (2.0 fF of about 98 fF in the extraction). The LO enters at
the top edge, and the RF enters and the IF leaves at the bottom edge. The
quad's outputs leave it sideways and run down past rf_pair, so the LO nets
never run beside the RF gate or IF nets. The replica sits beside rf_pair,
turned the same way, and bias stands on its side to the right. A VDD ring on
met4 runs along every edge, with a VSS ring on met3 inside it.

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
runs `signoff run` on every configuration in `signoff/`). The rows of the
specification run in `signoff/mixer.toml` on the seven leaves extracted (C
only, Magic) and joined by the schematic top level, with no wire between
blocks. The macro's own rows run in `signoff/macro.toml` on the whole
macro's flat extraction, every wire between blocks included. Corners: tt
(1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res and cap high), slow_hot (ss,
1.14 V, 70 C, res and cap low), fast_hot (ff, 1.26 V, 70 C, res and cap
low).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| Conversion gain, high range (dB) | at least 6 | 13.41 | 14.50 | 10.86 | 11.65 | leaves extracted, conversion |
| Conversion gain, low range (dB) | at least -2 | 5.25 | 6.49 | 2.90 | 3.28 | leaves extracted, conversion |
| Supply power, high range (uW) | at most 700 | 417.4 |  |  |  | leaves extracted, conversion |
| Supply power, low range (uW) | at most 220 | 180.8 |  |  |  | leaves extracted, conversion |
| DSB noise figure estimate, high range (dB) | at most 13 | 8.08 | 7.42 | 9.81 | 9.24 | leaves extracted, noise |
| LO tone at the IF, worst of 30 samples in each range (mV rms) | at most 2 | 0.226 |  |  |  | leaves extracted, lo_leak |
| DTMOS body current, -30 dBm, worse range (% of drain) | at most 2 |  |  |  | 0.87 | leaves extracted, dtmos |
| DTMOS body-source peak, -30 dBm, worse range (V) | at most 0.5 |  |  |  | 0.465 | leaves extracted, dtmos |
| Bias loop phase margin, worse range (degrees) | at least 45 | 93.0 | 93.6 | 92.3 | 93.1 | leaves extracted, loop |
| Model gain against transistors, high range (dB) | at most 1 | 0.08 | 0.10 | 0.08 | 0.07 | model and leaves extracted, model |
| Model gain against transistors, low range (dB) | at most 1 | 0.06 | 0.07 | 0.04 | 0.04 | model and leaves extracted, model |
| IIP3, high range, stretch (dBm) | at least -18 | -13.5 | -14.0 | -12.3 | -12.7 | model, model |
| Conversion gain on the macro, high range (dB) | at least 6 | 13.39 | 14.48 | 10.84 | 11.63 | macro extracted, conversion |
| Conversion gain on the macro, low range (dB) | at least -2 | 5.23 | 6.47 | 2.88 | 3.26 | macro extracted, conversion |
| Symbol testbench, high range (dB) | at least 6 | 13.39 |  |  |  | macro extracted, symbol_tb |

The macro's two gain rows are the project's (finding 40 of the design
review reads both ranges), with the specification's limits. The symbol
testbench row runs the deck that `make symbol-testbench` netlists from
`xschem/mixer_tb.sch`. The project adds rows of its own to
`signoff/mixer.toml` as well, where a specification row leaves a real case
unread:

| Project row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| DTMOS body current, -30 dBm, every corner, high / low range (% of drain) | -0.1 to 2 | 0.10 / 0.08 | 0.0001 / -0.005 | 1.77 / 1.60 | 0.87 / 0.79 | leaves extracted, dtmos |
| Bias loop phase margin, RF pins open, worse range (degrees) | at least 45 | 85.4 | 81.1 | 92.2 | 92.0 | leaves extracted, loop |
| Pair current of the model's RF block run against the mixer's, high / low range (%) | -2 to 2 | -0.80 / -0.65 | -0.85 / -0.72 | -0.61 / -0.85 | -0.66 / -0.90 | model and leaves extracted, model |
| Model's pair and quad product against their joint run, high / low range (dB) | -0.25 to 0.25 | +0.10 / -0.02 | +0.09 / -0.02 | +0.08 / -0.03 | +0.10 / -0.03 | model and leaves extracted, model |
| Model's IF side against the chain run, high / low range (dB) | -0.25 to 0.25 | -0.11 / +0.06 | -0.10 / +0.07 | -0.04 / +0.06 | -0.12 / +0.05 | model and leaves extracted, model |
| Quad's IF current over 2/pi times its entering 403 and 383 MHz currents, high / low range | at most 1 | 0.932 / 0.874 | 0.927 / 0.875 | 0.919 / 0.875 | 0.936 / 0.871 | model and leaves extracted, model |

The wires between blocks cost 0.016 to 0.020 dB of gain at every corner in
both ranges: the macro's rows read that much under the leaves' rows of the
same run. The estimated capacitors that mixer_core and rf_gate_loads held
until the macro was drawn cost 0.11 to 0.14 dB (the CI run before the macro
read 13.29, 14.38, 10.75 and 11.52 dB in the high range and 5.12, 6.36, 2.76
and 3.14 dB in the low range), because every drawn wire on a signal path is
under its estimate: 1.8 fF on each quad source against 15 fF, 1.1 fF on each
quad gate against 15 fF, 11 fF on each load output against 20 fF, 3 fF on
each IF pin against 30 fF and 19 to 20 fF on each RF pin against 25 fF
(`make wire-loads`, recorded in `doc/recorded_runs.rst`, The macro).

The noise figure is an estimate from `.noise` with the quad held in each
switching state, because ngspice has no periodic noise analysis. The
source's and the pair's noise are taken at 403 MHz and the loads',
followers' and quad's at 10 MHz, referred to the pins through the path that
the signal takes from 403 MHz. The loop margin is read by a Tian probe at
GATEFEED, between bias and replica, with the RF pins on the benches' network
(1 nF from 100 ohm per side) or open. The body current is held at every
corner because slow devices need the most gate for the same current, and
slow_hot draws the most. The model's RF block run holds the pair's drains
where it carries, at DC, the mean current that the quad's source ripple
draws from it in a run of the quad on the idle pair, and the pair current
row checks that the pair carries there what it carries in the whole mixer.
The model's whole gain could agree on two errors of opposite sign, so the
next two rows judge each interface on its own against a run that no model
figure uses, and the last row holds the quad's IF current under the most
that a switching function can pass of the 403 and 383 MHz currents that
enter it (`doc/recorded_runs.rst`, The Python model).

The low range has no noise limit. Its DSB estimate is 13.31, 12.14, 16.08
and 15.32 dB at tt, slow_cold, slow_hot and fast_hot (`make noise-low`), and
at slow_hot the followers give 68% of it (`doc/datasheet.rst`, Noise).

Each drawn leaf has its own configuration and row, simulated on its
extraction, and so has the macro. In the same CI run each ends in SIGNOFF
PASS, with zero DRC errors in Magic and KLayout and an LVS match, and the
macro's LEF abstract passes its check. The per-corner figures below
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
| mixer (macro) | Conversion gain on its flat extraction, low / high range (dB) | at least -2 / 6 | 5.23 / 13.39 | 6.47 / 14.48 | 2.88 / 10.84 | 3.26 / 11.63 | 32745 |

The bias, if_buffer and lo_coupling rows move by 5%, 12% and 0.9% between
the schematic and the extraction at tt. The replica's row is a DC figure on
a schematic that carries the drawn strips, so it agrees with its extraction
to four digits. Its sensitivity was shown instead by a source-drain-source
variant of the replica, applied to a scratch copy, which reads 1.79 to 1.80
and fails it (`doc/recorded_runs.rst`, Drawn blocks).

Every run, the mixer's, the macro's and the seven leaves', ends in SIGNOFF
PASS. Every row is met, on the extracted leaves or on the macro, and the
three planted faults are caught:

- the replica's body on its source, one slip in both its schematic and its
  layout module, by converts_tt,
- two bias nets exchanged where the macro joins bias, one slip in both
  `circuits/mixer.spice` and `layout/mixer.py`, by model_gain_high,
- an unstrapped p-well tap in rf_pair, by its LVS.

The clean-clone run of `.ci/run` took 25 min 58 s on this machine's 8
cores, under the 30 minutes that CI may take, as finding 33 of the design
review foresaw. The mixer's rows took 903 s, its two faults 396 s and the
macro's rows 166 s. The model bench, the longest of the mixer's rows, takes
about 5 min 48 s a corner and range on one core.

`signoff/pending`, which `.ci/run` prints, lists three findings of the
recorded runs that no row bounds. The pair runs 4.9 to 7.3% over 16
replicas with the LO running, against the 3% the design review set, an
excess that the LO's ripple at the pair's drains causes and the static
replica cannot see. The body-source peak reaches 0.526 V at a slow and cold
crossing, where the junction draws no current. The body current at slow_hot
(1.77%) misses the design's aim of 1%, which three recorded attempts did
not reach.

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

You need ngspice 45, Magic and netgen, xschem, the SKY130 PDK under
`$PDK_ROOT` (sky130A), Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), a Python with the klayout module for the layout
(`$PYTHON_EXE`, or `pip install klayout`), and `signoff`, the sign-off
command installed on this machine. `signoff` is
the project's sign-off: only a run that ends in SIGNOFF PASS is signed off.

Run the conversion bench at the typical corner, which first draws the seven
leaves and the macro into `build/gds/`:

    make bench BENCH=conversion CORNER=tt

Run the tests of the measurement code:

    make test

`make check` runs the tests, draws the layout, netlists the symbol's
testbench and runs `signoff run` on every configuration in `signoff/` (the
mixer, the macro and the seven drawn leaves), which is what `.ci/run` calls.
Every target that simulates draws the layout first. After a change to the
drawing, `make lef` copies the new abstract to `layout/mixer.lef`, which the
macro's configuration holds to the one just built, and `make layout-plot`
redraws the pictures. `make bench` takes any bench of `signoff/mixer.toml`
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
