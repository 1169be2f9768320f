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
bias ─► analog blocks      yucsaw_ctrl (clocks ref and fb) ─► enable, start, preset, cal_sel, band, code, nsel
```

Milestone 1 is in place, and the tune path is built on ratios: every current in it is a share of
a filtered third of vdd12 over rppd, so the bands hold over temperature and Kv follows the band's
frequency. While start is held, ramp4 rests on a follower floor below the threshold, and one detector a
ramp parity steers the dump away if two ramps of that parity are ever low together, so the ring has no
static state. The blocks bench measures every block at the corner and runs the gain trim and the
phase-domain loop model (`model/`). The logic, the regulator and the layout follow.

## Results

Figures from the schematics (no layout exists yet), simulated in ngspice with the kit's models. Every
figure below except the random-jitter estimate comes from the sign-off run of 2026-12-24 (`.ci/run` on
a clean clone, commit 5ac6e23), which ended SIGNOFF OPEN with every met row met and all three planted
faults caught; model figures come from the loop model with the blocks bench's measurements of the
same run, and the trim codes are the ones the calibration logic picked around the real-number models.
Jitter from the transistor runs is deterministic: the simulations are noiseless. The sign-off run
took 32.8 minutes of wall time and 177.0 minutes of CPU on 8 cores while other simulations shared the
machine, over the specification's aim of 30 minutes and the 150 minutes of CPU that let a machine of
two cores finish within CI's 120. The run at 0a9a894, without the logic bench and with nothing else
running, took 22.8 and 140.9 minutes, so the CPU figures vary with the machine's load, and the item
stays on the pending list.

The loop bench takes the specification's two-run route at every corner. The settling run puts the
ring and the dividers in as phase-domain models fitted at the corner, every other block on
transistors, and runs from a 300 ps phase step until the loop model from the same start has settled
within 1 ps, and ten cycles more. The check run puts every block on transistors for ten reference
cycles from lock after a 60 ps offset, and shows the count of 20 ring cycles in every fb period and
a correction of the right sign. The loop model carries the tune path's measured lag, and the gain
trim aims K at 2 pi 1.37 MHz through the detector's measured gain, which puts the bandwidth near
2 MHz.

| row | limit | typical | slow | fast | run | from |
|---|---|---|---|---|---|---|
| range_low: lowest frequency (GHz) | at most 1.5 | 0.834 | 0.697 | 1.027 | `osc` bench | schematic |
| range_high: highest frequency (GHz) | at least 2.1 | 2.961 | 2.355 | 3.582 | `osc` bench | schematic |
| band_overlap: least overlap (%) | at least 10 | 66.6 | 64.2 | 69.6 | `osc` bench | schematic |
| range_low_fast_hot, band_overlap_fast_hot: fast, 125 C, low supplies | 1.5 GHz, 10 % | | | 1.098 GHz, 69.8 % | `osc` bench | schematic |
| device_stress: least margin to the ratings (V) | at least 0 (project row) | 0.088 | 0.137 | 0.029 | `osc` bench | schematic |
| device_stress_ends: the same at -40 and 125 C (V) | at least 0 (project row) | 0.051 | 0.024 | 0.023 | `drift` bench | schematic |
| stall_recovery: forced two-low state to the first full cycle (ns) | at most 20 (project row) | 1.22 | 1.47 | 0.99 | `osc` bench | schematic |
| reset_error: ramp's start against a long reset, share of dV1 (%) | at most 1 (project row) | 2.70 (pending) | 10.88 (pending) | 0.08 | `osc` bench | schematic |
| calibration_held: vint margin at the other temperature end (V) | at least 0.05 | 0.231 | 0.060 | 0.178 | `drift` bench | schematic |
| gain_drift: Kv/f0 at 125 C over -40 C | 0.85 to 1.15 (project row) | 0.928 | 0.911 | 0.941 | `drift` bench | schematic |
| tune path's lag at the lock band, vprop step (ns); 5 % and 90 % reached (ns) | | 4.61; 1.91, 7.60 | 5.58; 2.31, 9.25 | 4.04; 1.62, 6.81 | `blocks` bench | schematic |
| untrimmed and trimmed K over the trim's target; the logic's codes at N = 16, 18, 20 | | 1.19, 0.98; 11, 11, 11 | 1.14, 1.07; 15, 14, 14 | 1.24, 0.95; 9, 9, 11 | `blocks` bench | model from schematic, logic around the real-number models |
| bandwidth_low, bandwidth_high: over N = 16 to 20, with the lag (MHz) | 1.4 to 2.6 | 1.97 to 2.03 | 2.08 to 2.22 | 1.91 to 1.96 | `blocks` bench | model from schematic |
| peaking, with the lag (dB) | at most 1.5 | 0.98 | 0.81 | 1.21 | `blocks` bench | model from schematic |
| vdd12_ripple: 1 mV sine on vdd12, peak to peak (ps) | at most 2 (project row) | 0.85 | 1.15 | 0.78 | `blocks` bench | model from schematic |
| divide_range: fb periods without N/2 clk edges, N = 16 to 20, 10 % below the ring's lowest band to 10 % above its highest | at most 0 (project row) | 0 | 0 | 0 | `divide_range` bench | schematic |
| divide_range_fast_hot: the same at fast, 125 C, low supplies | at most 0 (project row) | | | 0 | `divide_range` bench | schematic |
| logic_bench: failed checks of the logic bench (20 cases, N = 16 to 20, each corner's parameters) | at most 0 | 0 | | | `logic` bench | logic around the real-number models |
| logic_reset: outputs of the logic unknown after reset | at most 0 | 0 | | | `logic` bench, Icarus reset test | logic |
| static_phase_error: fb's offset from ref at which the integral pump balances, at the control that reaches 2.0 GHz (ps) | at most 150 | 2.1 | 3.7 | 1.7 | `pump` bench | schematic |
| static_phase_error_mismatch: the same with vint at vcm, worst of 10 seeds (ps) | at most 150 | 35.2 | | | `pump` bench | schematic |
| ref_spur: at that control and offset (dBc) | at most -35 (stretch -40) | -77.9 | -79.3 | -77.2 | `pump` bench | schematic |
| model_settle_cycles: cycles until the model's phase error stays within 1 ps | | 267 | 306 | 217 | `loop` bench, model from the settling run's start | model |
| lock_typical, lock_corners: drift over the last ten cycles after a 300 ps step (ps); cycles run | at most 10 | 0.07; 285 | 0.08; 358 | 0.22; 230 | `loop` bench, settling run | schematic, ring and dividers as fitted models |
| model_agreement (%) | at most 20 | 9.0 | 9.2 | 7.5 | `loop` bench, settling run and its model | model and schematic |
| deterministic_jitter: output TIE over the last five cycles, peak to peak (ps) | at most 6 | 1.12 | 0.93 | 1.05 | `loop` bench, check run | schematic, all transistors |
| ring cycles in every fb period; sign of the correction | 20; right | 20; right | 20; right | 20; right | `loop` bench, check run | schematic, all transistors |
| open ring's change over the last 10 ns before the loop closes (ppm) | at most 20 (pending) | -70.8 | -76.2 | -54.5 | `loop` bench, check run | schematic, all transistors |
| power without the regulator, 2.5 V domain counted at vdd33 (mW) | | 19.2 | 15.9 | 23.0 | `loop` bench, check run | schematic, all transistors |
| CPU of the loop bench (s): blocks, settling run, check run | 30 min a run (architecture) | 284, 342, 422 | 267, 403, 383 | 410, 293, 665 | `loop` bench | |
| random_jitter (ps rms, estimate) | at most 8 | 31.6 (pending) | 37.5 (pending) | no value (pending) | `blocks` bench with --estimates, design runs at d02f374 | estimate from schematic sensitivities |

The `pump` bench drives ref and fb from matched 200 ohm sources with 50 ps edges, without fb's
20 fF wire of yucsaw_core, and holds vint at one control, so its static_phase_error and ref_spur are
not the corner's worst. Both move with vint over its 0.3 to 0.9 V range, and the static phase error
also with the edges at the detector: elsewhere in that range both can be several times larger, and
div_tspc's own edge on the fb wire puts fb ahead of ref by more than the table gives.

The divide_range bench drives the divider chain from stand-ins of ramp2 and ramp4 through rppd and
counts two fb periods at each N and input step. It once miscounted six periods at fast, 125 C and
low supplies, all at its 1.0 GHz step, since a floating node in the TSPC cells' swallow stack shared
its charge onto a held node. With the stack reordered and the last cell's unused swallow devices
removed, the sign-off run reads 0 at that crossing and at typical, slow and fast. The `blocks` bench counts the clk edges in every fb period of its
tuning runs at N = 16, 18 and 20 and fails unless each holds N/2.

The random-jitter figure is an estimate from the oscillator's impulse sensitivity (charge kicks in one
transient) and `.noise` at frozen points of its cycle, taken through the loop model; ngspice has no
periodic noise analysis and its devices are silent in transient. The reference's own noise is
excluded. The `blocks` bench run with `--estimates` (`make estimates`, outside CI) prints it from its
own band, lock control and trimmed loop (design runs of 2026-12-23 at d02f374, schematic); at fast
the frozen deck finds no operating point, so it prints no value there. Rows not yet met, and parts not yet built, are
listed with their reasons in `signoff/pending`.

![Tuning curves](doc/img/tuning.png)

Tuning curves of the 16 bands at typical, slow and fast, from the `osc` bench in the sign-off run of
2026-12-24 at commit 0a9a894 (schematic). The cells have not changed since, and the run at 5ac6e23 read
the same range and overlap.

![Lock transient](doc/img/lock.png)

The lock transient at typical after the reference's phase step (300 ps planted, 327 ps at its first
edge), the loop bench's settling run
(ring and dividers as phase-domain models fitted at the corner, every other block on transistors)
against the loop model from the same start, from that sign-off run (commit 0a9a894). `make plots`
draws both from the folders of a sign-off run.

![Phase noise by source](doc/img/phase_noise_typical.png)

Phase noise by source at typical, an estimate from the `blocks` bench's noise table (`make estimates`,
design run of 2026-12-23 at d02f374, schematic): -71.2 dBc/Hz at 1 MHz for the free-running
oscillator, against the architecture's budget of -88 dBc/Hz, and 31.6 ps rms after the trimmed loop.
`make plots` draws it from the folders of a `make estimates` run.

## Calibration and lock logic

`yucsaw_ctrl` (`rtl/`, synthesisable SystemVerilog) runs from the reference and counts fb in its own
domain: a 12-bit Gray counter clocked by fb is read through a two-flop synchroniser and decoded in the
reference domain, and a window's count is the difference of its end samples. After reset it holds
`enable` low, vint at the middle preset and `start` high, so the ring stays still, for the power-up
wait that the WAIT register sets (70,400 reference cycles). I0 and vcm pass low-passes of about
64 us on vdd12, while the presets come from an unfiltered ladder, and fb's rate cannot show that they
are still moving, since f0 does not depend on I0. The reset of the logic must therefore follow vdd12's
rise. The logic then pulses `start` and waits until two 64-cycle windows each count between 16 and
256 fb edges. Band search is a binary search over the four band bits, each trial
counted over 256 reference cycles after 16 cycles of settling, and keeps the band whose count lies
nearest 256. The gain trim then counts 1024 cycles at the low and the high preset, and the pump code
is the one whose current, proportional to 16 + code, brings the count difference D to the trim target
T (code = round(32 T / D) - 16). Calibration fails when the code falls outside 0 to 31, or when the
kept band is an end band whose reach over vint's 0.3 to 0.9 V does not hold the target. Otherwise the
loop is closed, and lock is declared after four 64-cycle windows at 64 plus or minus 1 whose summed
fb-minus-ref count stays within 1. A window off by 2 or more, or a sum beyond 1, clears lock and sets
loss_of_lock.

Two watchdogs guard the loop. When 16 fb cycles pass without a reference edge (seen through a marker
that toggles every fourth reference cycle), lock and `enable` fall at once, so the detector idles and
vint is held; when the reference returns, `enable` rises and lock detection starts again. When 16
reference cycles pass without an fb edge, `start` is pulsed again. A stall during calibration also
counts the power-up wait again, since a supply that drops and returns stops the ring too, and the
window that the stall touched is counted again after the rate check. Writing CTRL restarts
calibration, after the wait if it has not ended.

| addr | register | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [1:0] nsel (reset 2, N = 20; N/2 = 8 + 2 nsel[1] + nsel[0]); a write restarts calibration |
| 1 | BAND_OVR | rw | [3:0] band; [4] override enable, which skips band search |
| 2 | CODE_OVR | rw | [4:0] code; [5] override enable, which skips the trim and its reach check |
| 3 | TRIM | rw | [11:0] trim target T in quarter counts (reset 511, 127.75 counts) |
| 4 | STATUS | r, w1c | [0] lock; [1] loss_of_lock; [2] cal_fail; [3] ref_lost; [4] fb_restart; [5] closed; [10:8] state (0 rate check, 1 band search, 2 and 3 trim at the low and high preset, 4 code, 5 closed, 6 failed, 7 power-up wait); bits 1, 3 and 4 stay set until a 1 is written |
| 5 | RESULT | r | [3:0] band in use; [8:4] code in use |
| 6 | COUNT_BAND | r | [11:0] the last band-search count |
| 7 | COUNT_LOW | r | [11:0] the trim count at the low preset |
| 8 | COUNT_HIGH | r | [11:0] the trim count at the high preset |
| 9 | COUNT_LOCK | r | [7:0] the last lock window's count; [15:8] the summed fb-minus-ref count, signed |
| 10 | WAIT | rw | [11:0] power-up wait in units of 64 reference cycles (reset 1100); a smaller value written during the wait ends it once reached |

The bus is synchronous to the reference (address, write data, write enable, read data one cycle
later). A write within the first eight reference cycles after reset is lost in the reset's release
synchroniser.

Real-number models of every analog block (`model/rnm/`, one module a cell) close the loop around the
logic in Icarus. Each takes its parameters from a file that the `blocks` bench writes at its corner
from its own measurements: the band frequencies, the tuning, the tune path's lag, the pumps' code
transfer and detector gain, the loop filter and the dividers' delays. The models of bias and cp_int
can also take I0's and vcm's time constants after vdd12 rises (`tools/settling_cases.py` measures them
on bias and cp_int at typical, slow and fast into `tests/cases/settling_*.txt`); without them I0 and
vcm follow the supplies at once. The ring's gain goes with 1/I0 and its f0 does not move with I0.
Each model asserts its operating
range (vint within 0.3 to 0.9 V with the loop closed, legal codes, supplies and bias present, the
frequency inside the band's reach). The `blocks` bench runs the logic's band search around the models
before its tune decks and the whole calibration after them, and the model rows and the loop bench's
presets use the band and code that the logic picks; the bench also prints the Python emulation of
both, as a check.

## Use

Commands, from the repository's root:

| command | does |
|---|---|
| `make loop` | netlists every cell and runs the closed loop at the typical corner, printing its figures |
| `make crossings` | runs the osc, pump, dividers, divide_range and buffer benches at the crossings of the specification's ranges, outside CI |
| `make phase-noise` | runs the noise bench at typical, outside CI, and draws the phase noise by source |
| `make estimates` | runs the blocks bench with the random-jitter estimate at typical, slow and fast, outside CI |
| `make loop-transistor` | runs the whole loop on transistors for 40 reference cycles after the phase step at typical, slow and fast, outside CI |
| `make plots` | draws the tuning curves and the lock transient from a sign-off run's folders, and the phase noise at typical from `make estimates` (needs matplotlib) |
| `make rtl` | lints the logic with Verilator (every warning fatal), synthesises it with Yosys into generic cells, fails on a latch, and estimates its area on the kit's standard cells |
| `python3 benches/logic.py` | runs the logic bench around the real-number models and the Icarus reset test, printing failures and unknowns |
| `make test` | netlists every cell, lints and synthesises the logic, runs the tests and the whole sign-off (what CI runs through `.ci/run`) |

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys with its built-in slang front end,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| folder | holds |
|---|---|
| `cells/` | one xschem schematic and symbol per leaf cell |
| `spice/` | `yucsaw_core.spice`, the cells and the wires between them |
| `benches/` | ngspice decks, the bench scripts and the measurement code; `benches/models/` holds bench models of some blocks, which are never part of the IP |
| `rtl/` | the calibration and lock logic, one module a file, and its synthesis script |
| `model/` | the phase-domain loop model, the gain trim's emulation, the supply-ripple conversion and the noise budget; `model/rnm/` holds the real-number models |
| `tb/` | the logic bench, the calibration harness that the `blocks` bench runs, the reset test and the logic's unit benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the design review, the design notes and the plots |
| `tools/` | the plot script, the writer of the logic bench's two end-band parameter files, and the settling measurement that writes its power-up time constants |
