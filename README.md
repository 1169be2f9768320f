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

Milestone 1 is in place: every analog block is a transistor-level xschem cell, and the whole loop
locks in ngspice at the typical corner. The logic, the loop model, the regulator and the layout follow.

## Results

Figures from the schematics (no layout exists yet), simulated in ngspice with the kit's models. Each
names the bench that made it. Jitter here is deterministic: the simulations are noiseless, and no
random jitter is claimed.

| row | limit | typical | slow | fast | run | from |
|---|---|---|---|---|---|---|
| range_low: lowest frequency (GHz) | at most 1.5 | 1.134 | 0.939 | 1.320 | `osc` bench, sign-off run of 2026-12-22 (`.ci/run` on a clean clone) | schematic |
| range_high: highest frequency (GHz) | at least 2.1 | 3.323 | 2.375 | 4.295 | `osc` bench, same run | schematic |
| band_overlap: least overlap (%) | at least 10 | 79.6 | 62.0 | 85.0 | `osc` bench, same run | schematic |
| Kv at the band used for 2.0 GHz (GHz/V) | none | 1.040 | 0.592 | 1.431 | `osc` bench, same run | schematic |
| static_phase_error (ps) | at most 150 | 0.009 | 3.113 | 4.889 | `pump` bench, same run | schematic |
| static_phase_error_mismatch: worst of 10 seeds at typical (ps) | at most 150 | 35.7 | | | `pump` bench, same run | schematic |
| ref_spur (dBc) | at most -35 (stretch -40) | -78.5 | -74.9 | -83.4 | `pump` bench, same run | schematic |
| Icp R_p (V) | none | 0.1935 | 0.1820 | 0.2062 | `pump` bench, same run | schematic |
| lock_typical, lock_corners: phase drift over the last ten cycles (ps) | at most 10 | 0.49 | 12.4 (pending) | 2.19 | `loop` bench, same sign-off run | schematic, all transistors |
| deterministic_jitter: output TIE, peak to peak (ps) | at most 6 | 0.41 | 0.89 | 0.12 | `loop` bench, same runs | schematic, all transistors |
| power without the regulator (mW) | 24 with it (pending) | 17.0 | | | `loop` bench, same run | schematic, all transistors |
| CPU time of the lock run (s), ms a step | | 2061, 10.6 | 2013, 10.3 | 2361, 12.0 | `loop` bench, same runs | |

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.

![Tuning curves](doc/img/tuning.png)

Tuning curves of the 16 bands at each corner, from the `osc` bench of the sign-off run of 2026-12-22
(schematic).

![Lock transient](doc/img/lock.png)

The lock transient at typical from its 100 ps phase step, from the `loop` bench of the same sign-off
run (all transistors, schematic). `make plots` draws both from the last sign-off run.

## Use

Two commands, from the repository's root:

| command | does |
|---|---|
| `make loop` | netlists every cell and runs the closed loop at the typical corner, printing its figures |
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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the design review, the design notes and the plots |
| `tools/` | the plot script |
