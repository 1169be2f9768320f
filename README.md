# Yucsaw

Yucsaw is an integer-N clock synthesiser IP for IHP SG13G2. It multiplies a 100 MHz reference by
N = 16, 18 or 20 to 1.6, 1.8 or 2.0 GHz, for the timing recovery of a receiver. Its oscillator is a
four-stage coupled sawtooth oscillator: in each stage an npn13G2 pair steers a tail current into a
cap_cmim ramp node, and the next stage's ramp starts gradually as the previous ramp crosses the
threshold, so threshold noise is integrated rather than sampled. The frequency is linear in the tune
current, which a dual-path loop sets: a proportional and an integral charge pump each drive a
transconductor, and the two currents sum into the oscillator. The reset of each stage is held by the
dump current of the stage two ahead, so the ring needs no comparator.

```
ref ──► pfd ──up/dn──► cp_prop ─vprop/vret─► gm_prop ──┐
         ▲      └────► cp_int ──vint/vcm───► gm_int ───┴─itune─► osc_core ◄─band─ band_bank
         │                                                       │ramp2/4   │ramp1/3
         │                                                       ▼          ▼
         └─fb── div_tspc ◄── cml2cmos ◄──── div2_cml ◄───────────┘      buf_cml ─► clk_out_p/n
             (÷8/9/10)        (2.5→1.2 V)   (HBT CML ÷2)
bias ─► analog blocks
```

Milestone 1 is in place, and the tune path is built on ratios: every current in it is a share of
a filtered third of vdd12 over rppd, so the bands hold over temperature and Kv follows the band's
frequency. The blocks bench measures every block at the corner and runs the gain trim and the
phase-domain loop model (`model/`). The logic, the regulator and the layout follow.

## Results

Figures from the schematics (no layout exists yet), simulated in ngspice with the kit's models, from
the sign-off run of 2026-12-23 (`.ci/run` on a clean clone, commit b0b1578). Model figures come from
the loop model with the blocks bench's measurements of the same run. Jitter from the transistor loop
is deterministic: the simulations are noiseless. The sign-off run took 66.9 minutes of wall time and
241.9 minutes of CPU on 8 cores, over the 45 and 200 minutes aimed at (see `signoff/pending`).

| row | limit | typical | slow | fast | run | from |
|---|---|---|---|---|---|---|
| range_low: lowest frequency (GHz) | at most 1.5 | 0.905 | 0.764 | 1.114 | `osc` bench | schematic |
| range_high: highest frequency (GHz) | at least 2.1 | 3.437 | 2.686 | 4.274 | `osc` bench | schematic |
| band_overlap: least overlap (%) | at least 10 | 56.6 | 55.4 | 59.5 | `osc` bench | schematic |
| range_low_fast_hot, band_overlap_fast_hot: fast, 125 C, low supplies | 1.5 GHz, 10 % | | | 1.236 GHz, 62.9 % | `osc` bench | schematic |
| device_stress: least margin to the ratings (V) | at least 0 (project row) | -0.197 | -0.028 | -0.299 (pending) | `osc` bench | schematic |
| device_stress_ends: the same at -40 and 125 C (V) | at least 0 (project row) | -0.302 | -0.308 | -0.294 (pending) | `drift` bench | schematic |
| calibration_held: vint margin at the other temperature end (V) | at least 0.05 | 0.241 | 0.086 | 0.099 | `drift` bench | schematic |
| gain_drift: Kv/f0 at 125 C over -40 C | 0.85 to 1.15 (project row) | 0.909 | 0.889 | 0.944 | `drift` bench | schematic |
| untrimmed and trimmed K over nominal | trim to within 8 % | 1.03, 1.06 | 0.90, 1.08 | 1.04, 1.01 | `blocks` bench | model from schematic |
| bandwidth_low, bandwidth_high: over N = 16 to 20 (MHz) | 1.4 to 2.6 | 2.22 to 2.27 | 2.32 to 2.36 | 2.09 to 2.14 | `blocks` bench | model from schematic |
| peaking (dB) | at most 1.5 | 0.66 | 0.54 | 0.85 | `blocks` bench | model from schematic |
| vdd12_ripple: 1 mV sine on vdd12, peak to peak (ps) | at most 2 (project row) | 0.99 | 1.36 | 0.89 | `blocks` bench | model from schematic |
| divide_range: fb periods without N/2 clk edges, N = 16 to 20, 10 % below the ring's lowest band to 10 % above its highest | at most 0 (project row) | 0 | 0 | 0 | `divide_range` bench, design runs | schematic |
| divide_range_fast_hot: the same at fast, 125 C, low supplies | at most 0 (project row) | | | 6 (pending) | `divide_range` bench, design run | schematic |
| static_phase_error (ps) | at most 150 | 2.7 | 3.6 | 2.4 | `pump` bench | schematic |
| static_phase_error_mismatch: worst of 10 seeds (ps) | at most 150 | 29.4 | | | `pump` bench | schematic |
| ref_spur (dBc) | at most -35 (stretch -40) | -77.5 | -79.7 | -78.3 | `pump` bench | schematic |
| lock_typical, lock_corners: drift over the last ten cycles after a 300 ps step (ps) | at most 10 | 6.09 | 3.21 | 8.33 | `loop` bench | schematic, all transistors |
| deterministic_jitter: output TIE, peak to peak (ps) | at most 6 | 1.72 | 1.11 | 1.96 | `loop` bench | schematic, all transistors |
| model_agreement (%) | at most 20 | 17.9 | 17.9 | 7.9 | `loop` bench and its model | model and schematic |
| CPU of the loop bench (s), its lock run, ms a step | lock run 30 min a corner (architecture) | 2336, 2162, 11.2 | 2157, 1992, 10.3 | 3417, 3026, 15.7 (over) | `loop` bench | |
| random_jitter (ps rms, estimate) | at most 8 | 38.7 (pending) | no estimate | 34.3 | noise bench, design runs before the threshold path's change | estimate from schematic sensitivities |

The divide_range rows come from design runs of the `divide_range` bench on this revision's
schematics (2026-12-23, `signoff sim` at commit 05d4d52, one run a corner, 155, 143 and 163 s of CPU
at typical, slow and fast, 143 s at fast, 125 C and low supplies), not from the sign-off run. The
bench drives the divider chain from stand-ins of ramp2 and ramp4 through rppd and counts two fb
periods at each N and input step. At fast, 125 C and low supplies all six miscounted periods fall
at its 1.0 GHz step. Hand runs of the same deck there also miscount at 1.11 and 1.24 GHz, the
ring's lowest band at that crossing, and divide correctly at 1.68 GHz. The `blocks` bench counts
the clk edges in every fb period of its tuning runs at N = 16, 18 and 20 and fails unless each
holds N/2; a design run at typical on commit 114895e found three periods at each N, all right.

The random-jitter figure is an estimate from the oscillator's impulse sensitivity (charge kicks in one
transient) and `.noise` at frozen points of its cycle, taken through the loop model; ngspice has no
periodic noise analysis and its devices are silent in transient. The reference's own noise is
excluded. The noise bench runs outside CI (`make phase-noise`). Rows not yet met, and parts not yet
built, are listed with their reasons in `signoff/pending`.

![Tuning curves](doc/img/tuning.png)

Tuning curves of the 16 bands at typical, slow and fast, from design runs of the `osc` bench on this
revision's schematics (2026-12-23).

![Lock transient](doc/img/lock.png)

The lock transient at typical after the reference's phase step, all transistors, against the loop
model from the same start, from a design run of the `loop` bench on this revision's schematics
(2026-12-23). `make plots` draws both from the folders of a sign-off run.

![Phase noise by source](doc/img/phase_noise_typical.png)

Phase noise by source at typical, an estimate from the noise bench (`make phase-noise`, outside CI)
on the schematics with the filtered I0, before the threshold path's change of this revision.

## Use

Two commands, from the repository's root:

| command | does |
|---|---|
| `make loop` | netlists every cell and runs the closed loop at the typical corner, printing its figures |
| `make crossings` | runs the osc, pump, dividers, divide_range and buffer benches at the crossings of the specification's ranges, outside CI |
| `make phase-noise` | runs the noise bench at typical, outside CI, and draws the phase noise by source |
| `make plots` | draws the tuning curves and the lock transient from a sign-off run's folders (needs matplotlib) |
| `make test` | netlists every cell, runs the tests and the whole sign-off (what CI runs through `.ci/run`) |

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one xschem schematic and symbol per leaf cell |
| `spice/` | `yucsaw_core.spice`, the cells and the wires between them |
| `benches/` | ngspice decks, the bench scripts and the measurement code; `benches/models/` holds bench models of some blocks, which are never part of the IP |
| `model/` | the phase-domain loop model, the gain trim, the supply-ripple conversion and the noise budget |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the design review, the design notes and the plots |
| `tools/` | the plot script |
