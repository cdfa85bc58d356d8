# Return-link mixer

A down-conversion Gilbert mixer on SKY130, hard IP for the 402 to 405 MHz MICS
receiver of an implant chip. It converts the 403 MHz carrier to a 10 MHz IF
with a 393 MHz LO, from a 1.14 to 1.26 V supply between 0 and 70 C. The RF
transconductor is a dynamic-threshold (DTMOS) nfet_01v8 pair: each device sits
in a p-well isolated by a deep n-well tied to VDD, with its body tied to its
gate. An nfet quad commutates the pair's current, res_high_po loads shunted by
MIM capacitors set the IF, and nfet_01v8_lvt source followers drive the IF off
the block. The RANGE pin selects a high bias range for the link and a low
range for listening.

```
        VDD ──┬──────────────┬─────────────────────┐
            load (RL ∥ CL) load (RL ∥ CL)          │
              │ outp         │ outn           if_buffer ──► IFP, IFN
  LOP, LON ──► lo_coupling ──► quad (4 × nfet_01v8) ◄── outp, outn
              │ sp           │ sn
  RFP, RFN ──► rf_pair (2 × DTMOS, body = gate, DNW to VDD) ──► VSSRF
  IREF, RANGE ──► bias, replica ──► RF gate feeds, LO bias, follower sinks
```

The whole mixer is hand-written SPICE in `circuits/`, one block a file, with
`circuits/mixer.spice` as the top level (mixer_core holds every block but the
LO coupling, and mixer adds it). The core that sets the RF performance is
drawn: `layout/core.py` draws rf_pair, quad and load with klayout.db into
`build/gds/`, and every row of the mixer simulates their C-only Magic
extraction. lo_coupling, if_buffer, bias and replica stay schematics,
simulated with junction areas and estimated wire loads, so `signoff` labels
the mixer's rows as schematic figures. `circuits/rf_gate_loads.spice` holds
what loads the DTMOS gates outside rf_pair (the p-well to deep n-well
junctions that the MOS card leaves out, and the RF wires), so that the
model's block runs use the same gate loads as the whole mixer.

A Python model of gain, noise, compression and LO feedthrough,
`model/mixer_model.py`, is fitted at each corner and range from block
simulations by `model/bench.py`, the `model` bench of
`signoff/mixer.toml`. Its conversion gain is composed from figures of
separate block runs (the pair's transadmittance at 403 MHz, its drain
capacitance, the quad's source admittance and efficiency from its own LO
run, the loads and the followers), and the bench then simulates the whole
mixer and compares the two conversion gains.

![Drawn core: rf_pair, quad and load](doc/layout_core.png)

The picture is written by `make layout-plot` from the GDS.

## Results

Figures from the CI run of 2026-12-25 (`.ci/run` on a clean clone, which
runs `signoff run` on every configuration in `signoff/`), with rf_pair, quad
and load extracted. Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C,
res and cap high), slow_hot (ss, 1.14 V, 70 C, res and cap low), fast_hot
(ff, 1.26 V, 70 C, res and cap low).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| Conversion gain, high range (dB) | at least 6 | 13.15 | 14.13 | 10.02 | 11.20 | core extracted, conversion |
| Conversion gain, low range (dB) | at least -2 | 5.07 | 6.16 | 2.36 | 3.05 | core extracted, conversion |
| Supply power, high range (uW) | at most 700 | 411.0 |  |  |  | core extracted, conversion |
| Supply power, low range (uW) | at most 220 | 179.5 |  |  |  | core extracted, conversion |
| DSB noise figure estimate, high range (dB) | at most 13 | 8.16 | 7.55 | 10.24 | 9.43 | core extracted, noise |
| LO tone at the IF, worst of 30 samples in each range (mV rms) | at most 2 | 0.209 |  |  |  | core extracted, lo_leak |
| DTMOS body current, -30 dBm, worse range (% of drain) | at most 2 |  |  |  | 0.86 | core extracted, dtmos |
| DTMOS body-source peak, -30 dBm, worse range (V) | at most 0.5 |  |  |  | 0.463 | core extracted, dtmos |
| Bias loop phase margin, worse range (degrees) | at least 45 | 94.2 | 94.8 | 92.8 | 94.1 | core extracted, loop |
| Model gain against transistors, high range (dB) | at most 1 | 0.08 | 0.05 | 0.09 | 0.01 | model and core extracted, model |
| Model gain against transistors, low range (dB) | at most 1 | 0.51 | 0.58 | 0.60 | 0.48 | model and core extracted, model |
| IIP3, high range, stretch (dBm) | at least -18 | -13.5 | -14.1 | -12.4 | -12.7 | model, model |

The project adds rows of its own to `signoff/mixer.toml`, outside the
specification's, where a specification row leaves a real case unread:

| Project row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| DTMOS body current, -30 dBm, every corner, high / low range (% of drain) | -0.1 to 2 | 0.09 / 0.08 | -0.004 / -0.008 | 1.74 / 1.59 | 0.86 / 0.79 | core extracted, dtmos |
| Bias loop phase margin, RF pins open, worse range (degrees) | at least 45 | 88.3 | 84.6 | 92.6 | 93.1 | core extracted, loop |
| Pair current of the model's RF block run against the mixer's, high / low range (%) | -2 to 2 | -1.71 / -1.07 | -1.95 / -1.21 | -1.12 / -0.74 | -1.27 / -0.83 | model and core extracted, model |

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

The drawn blocks have their own configurations and rows, each simulated on
its extraction, from the same CI run. Each ends in SIGNOFF PASS, with zero
DRC errors in Magic and KLayout and an LVS match.

| Block | Row | Limit | tt | slow_cold | slow_hot | fast_hot | Area (um2) |
|---|---|---|---|---|---|---|---|
| rf_pair | Drain capacitance at 403 MHz (fF) | at most 300 | 265.9 | 286.2 | 286.5 | 243.7 | 864 |
| quad | Commutation efficiency, worst of four bias cases | at least 0.7 | 0.980 | 0.982 | 0.976 | 0.977 | 93 |
| load | IF pole, both sides (MHz) | 25 to 80 | 47.0 | 37.7 | 61.1 | 60.2 | 2158 |

Every run, the mixer's and the three blocks', ends in SIGNOFF PASS. Every
row is met with the core extracted, and the planted faults are caught: the
replica's body on its source by converts_tt, two bias nets exchanged in
mixer_core by model_gain_high, and an unstrapped p-well tap by rf_pair's
LVS. The clean-clone run of `.ci/run` took 12 min 21 s on this machine's 8 cores.
`signoff/pending`, which `.ci/run` prints, lists three findings of the
recorded runs that no row bounds: the pair runs 4 to 6% over 16 replicas at
tt and in the low range at fast_hot, against the 3% the design review set;
the body-source peak reaches 0.524 V at a slow and cold crossing, where the
junction draws no current; and the body current at slow_hot (1.74%) misses
the design's aim of 1%, which three recorded attempts did not reach.

The datasheet, `doc/datasheet.rst`, gives the IP's pins, operating
conditions and performance over corners, mismatch, temperature, LO drive, IF
and RF level, with its plots in `doc/plots/`. The recorded runs
(`doc/recorded_runs.rst`) add the corners' crossings, a 30-seed mismatch run,
the LO tone against the transient tolerance, the DTMOS junction at every
corner with the attempts at its aim, the loop margin with other networks on
the RF pins, bias tracking, the RANGE toggle, power-up, RF overdrive, the
two-tone run, compression at every corner, and the model with its factors
against every transistor run.

## Ports

| Port | Direction | Level and load |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V. VSS is the substrate |
| VSSRF | return | Sources of the RF pair. Tie it to VSS next to the block |
| RFP, RFN | input | Biased inside near 0.40 to 0.50 V. Couple the source in with a capacitor |
| LOP, LON | input | AC-coupled inside. 0 dBm available from 50 ohm per side, terminated off the block |
| IFP, IFN | output | Source followers, DC 0.214 to 0.746 V at tt, slow_cold and fast_hot in both ranges, with the LO running (`make power-up`). Load per side 1 pF, and 20 kohm through a coupling capacitor |
| IREF | input | 10 uA sunk into a diode-connected nfet |
| RANGE | input | CMOS level, 1 selects the high range |

## Getting started

You need ngspice 45, Magic and netgen, the SKY130 PDK under `$PDK_ROOT`
(sky130A), Python 3 with numpy, pytest and matplotlib (`requirements.txt`), a Python with
the klayout module for the layout (`$PYTHON_EXE`, or `pip install klayout`),
and `signoff`, the sign-off command installed on this machine. `signoff` is
the project's sign-off: only a run that ends in SIGNOFF PASS is signed off.

Draw the core and run the conversion bench at the typical corner:

    make layout
    make bench BENCH=conversion CORNER=tt

Run the tests of the measurement code:

    make test

`make check` runs the tests, draws the layout and runs `signoff run` on every
configuration in `signoff/` (the mixer and the three drawn blocks), which is
what `.ci/run` calls. `make bench` takes any bench of `signoff/mixer.toml`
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
