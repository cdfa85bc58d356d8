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
  IREF, RANGE ──► bias ──► RF gate feeds, LO bias, follower sinks
```

The whole mixer is hand-written SPICE in `circuits/`, one block a file, with
`circuits/mixer.spice` as the top level. Nothing is drawn yet, so every figure
below comes from the schematic, simulated with junction areas and estimated
wire loads.

## Results

Figures from `signoff run signoff/mixer.toml` on the schematic, run
2026-12-25 (`build/signoff/mixer/report.json`). Corners: tt (1.2 V, 27 C),
slow_cold (ss, 1.14 V, 0 C, res and cap high), slow_hot (ss, 1.14 V, 70 C,
res and cap low), fast_hot (ff, 1.26 V, 70 C, res and cap low).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Source |
|---|---|---|---|---|---|---|
| Conversion gain, high range (dB) | at least 6 | 13.44 | 14.52 | 10.41 | 11.44 | schematic, conversion |
| Conversion gain, low range (dB) | at least -2 | 6.24 | 7.39 | 3.76 | 4.25 | schematic, conversion |
| Supply power, high range (uW) | at most 700 | 411 |  |  |  | schematic, conversion |
| Supply power, low range (uW) | at most 220 | 203 |  |  |  | schematic, conversion |
| DSB noise figure estimate, high range (dB) | at most 13 | 8.65 | 8.05 | 10.32 | 9.79 | schematic, noise |
| LO tone at the IF, worst of 30 samples in each range (mV rms) | at most 2 | 0.163 |  |  |  | schematic, lo_leak |
| DTMOS body current, -30 dBm, worse range (% of drain) | at most 2 |  |  |  | 0.78 | schematic, dtmos |
| DTMOS body-source peak, -30 dBm, worse range (V) | at most 0.5 |  |  |  | 0.463 | schematic, dtmos |
| Model gain against transistors, both ranges (dB) | at most 1 | not measured | | | | no model yet |
| IIP3, high range, stretch (dBm) | at least -18 | not measured | | | | no model yet |

The noise figure is an estimate from `.noise` with the quad held in each
switching state (ngspice has no periodic noise analysis). The run ends in
SIGNOFF OPEN: every transistor row is met on the schematic, the rows that
need the Python model are not met yet, and the layout is not drawn. Every
open item is listed, with its reason, in `signoff/pending`.

## Ports

| Port | Direction | Level and load |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V. VSS is the substrate |
| VSSRF | return | Sources of the RF pair. Tie it to VSS next to the block |
| RFP, RFN | input | Biased inside near 0.40 to 0.50 V. Couple the source in with a capacitor |
| LOP, LON | input | AC-coupled inside. 0 dBm available from 50 ohm per side, terminated off the block |
| IFP, IFN | output | Source followers, DC 0.21 to 0.71 V over corners and ranges, with the LO running. Load per side 1 pF, and 20 kohm through a coupling capacitor |
| IREF | input | 10 uA sunk into a diode-connected nfet |
| RANGE | input | CMOS level, 1 selects the high range |

## Getting started

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with
numpy and pytest (`requirements.txt`), and `signoff`, the sign-off command
installed on this machine. `signoff` is the project's sign-off: only a run
that ends in SIGNOFF PASS is signed off.

Run the conversion bench at the typical corner:

    make bench BENCH=conversion CORNER=tt

Run the tests of the measurement code:

    make test

`make check` runs the tests and then the whole sign-off,
`signoff run signoff/mixer.toml`, which is what `.ci/run` calls. `make bench`
takes any bench of `signoff/mixer.toml` and any corner. The recorded sweeps
are `make dtmos-sweep`, `make bias-track` and `make range-toggle`, whose
results are in `doc/recorded_runs.rst`.

## Documents

- `doc/design_review.rst`: the review of the plan and the test or run that
  covers each finding.
- `doc/design_failures.rst`: failures seen while the first cut was brought
  up, with cause and fix.
- `doc/recorded_runs.rst`: sweeps too long for CI, with their results.
