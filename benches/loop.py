#!/usr/bin/env python3
"""Closed loop at one corner: the corner's presets, the whole transistor loop after a phase step from its
lock state, and the loop model's answer to the same start."""

import argparse
import dataclasses
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import blocks as block_bench  # noqa: E402
from agreement import model_gap, settled_offset, vint_changes  # noqa: E402
from decks import LEVEL, ROOT, SUPPLIES, band_levels, header, run_attempts  # noqa: E402
from measure import MeasureError, edges, lock_drift, phase_errors, read_wrdata, tie_pp  # noqa: E402
from model.loop import step_response  # noqa: E402
from model.trim import TrimError  # noqa: E402
from tuning import window_frequency  # noqa: E402

F_REF = 100e6
N = 20
CYCLES = 40
# vint's peak change is about 0.53 mV for this step, some ten times what reltol leaves on vint, while
# the slow pole's tail over cycles 31 to 40 (about 1.4 % of the step) stays well inside lock_drift_ps
LATE_S = 300e-12
# the ring's frequency still creeps up some 100 ppm between 40 and 80 ns after start
SETTLED_S = 70e-9
WINDOW_S = 10e-9
PAUSE_AFTER_S = 1e-9
SPAN = 3e-3
# the deck's period covers 18 periods from the window's first edge, the bench's every edge in it, and the
# ring still creeps; they differed by 2.9 ppm at typical
START_GAP_PPM = 10.0
# the locked figures (drift, jitter, power) are judged over the last reference cycles
LOCKED = 10

# The reference is aligned in the run itself, because the divider's phase after start is not the same
# from one run to the next: enable rises on the first falling feedback edge after the oscillator has
# settled, and the reference's first rising edge comes LATE_S after the next rising feedback edge.
# `held` integrates time in ns until that feedback edge; it carries no current at the operating point,
# where the node shunts alone would set it near 1e10 V and leave the reference's phase to the tolerances.
# The reference's period is the settled ring's, measured in the same run (see PAUSE) and set on Vper.
ALIGNED = """Vper period_ns 0 {guess}
Bod od 0 v=v(outp)-v(outn)
Barm arm 0 v=time > {settled} ? 1 : 0
Aadc [fb arm] [fbd armd] adc_ref
Ainv fbd fbdn inv_ref
Aen armd fbdn null null end endn dff_ref
Afirst end fbd null null firstd firstdn dff_ref
Adac [end firstd] [en_s first] dac_ref
Ren en_s en 1k
Bheld 0 held i=time > 0 && v(first) < {{vdd/2}} ? 1 : 0
Cheld held 0 1n
Brf ref_s 0 v=v(first) > {{vdd/2}} ? {{vdd}}*(0.5+0.5*tanh(50*sin(2*pi*(time-v(held)*1e-9-{late})/(v(period_ns)*1e-9)))) : 0
Rrf ref_s ref 200
.model adc_ref adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1e-12 fall_delay=1e-12)
.model inv_ref d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dff_ref d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dac_ref dac_bridge(out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12)
"""

# The run pauses just after the ring has settled, takes the output's period over the last WINDOW_S
# from PERIODS rising edges, and sets the reference to N of them before the reference starts. A
# separate open run for this frequency cost some 250 s of CPU a corner.
PERIODS = 18
PAUSE = """stop when time > {pause}
run
meas tran window_first when v(od)=0 rise=1 td={start}
meas tran window_last when v(od)=0 rise={last} td={start}
let reference_ns = {divide} * (window_last - window_first) / {periods} * 1e9
set numdgt=12
print reference_ns
alter vper dc = reference_ns
delete all
resume
"""


def core_deck(models, folder, band, code, vint, stop, reference="", saved="v(fb)", first_iteration=False, klu=True,
              pause=""):
    """The whole core at N = 20 and the given pump code, started by `start` with vint preset."""
    code = "".join(LEVEL.format(name=f"c{bit}", value="{vdd}" if code >> bit & 1 else 0) for bit in range(5))
    fixed = LEVEL.format(name="ns1", value="{vdd}") + LEVEL.format(name="ns0", value=0)
    fixed += LEVEL.format(name="pre", value=0) + LEVEL.format(name="cs1", value=0) + LEVEL.format(name="cs0", value=0)
    enable = reference or "Ven en_s 0 0\nRen en_s en 1k\nVrf ref_s 0 0\nRrf ref_s ref 200\n"
    return f"""* yucsaw loop
{header(models, folder)}.include {ROOT / 'spice' / 'yucsaw_core.spice'}
{SUPPLIES}{band_levels(band)}{code}{fixed}{enable}
Vst st 0 pwl 0 {{vdd}} 0.5n {{vdd}} 0.55n 0
Rst st start 1k
Xcore vdd25 vdd12 0 ref en start b3 b2 b1 b0 ns1 ns0 c4 c3 c2 c1 c0 pre cs1 cs0 outp outn fb vbg yucsaw_core
Cop outp 0 100f
Con outn 0 100f
* vint is forced, and given as a node set as well; with the detector disabled vprop sits at vret by
* itself and is not forced
{"" if first_iteration else ".option noopiter"}
{".option klu" if klu else ""}
.nodeset v(xcore.vint)={vint}
.ic v(xcore.vint)={vint}
.tran 2.5p {stop}
.control
set num_threads=1
* the XSPICE devices drop trtol to 1, which rejects thousands of steps
set xtrtol=7
save {saved}
{pause or "run"}
wrdata core.dat {saved}
rusage everything
.endc
.end
"""


def figure(text, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    return float(match[1])


# vint forced and a plain first iteration, with KLU and, where KLU finds no operating point, the sparse
# solver; decks.run bounds each operating point's steps
RETRIES = [(0.0, True, True), (0.0, True, False)]


def run_core(models, folder, band, code, vint, stop, name, reference="", saved="v(fb)", pause=""):
    """Run the core deck, with the sparse solver where KLU fails; returns the log, the vint used and the tries."""
    def deck(attempt):
        offset, first, klu = attempt
        return core_deck(models, folder, band, code, vint + offset, stop, reference, saved, first, klu, pause)

    text, (offset, _, _), tries = run_attempts(deck, RETRIES, name, folder)
    return text, vint + offset, tries


def presets(models, folder):
    """The blocks measured at the corner, and the band, pump code and vint that calibration gives at N.

    A saturated trim is reported and its end code used, so that the loop is still run as calibration
    leaves it."""
    # one simulation at a time, since sign-off gives each run one core
    block_bench.PARALLEL = 1
    # the loop needs the blocks at its own N only, and not their supply ripple
    blocks = block_bench.measure(folder, header(models, folder), divides=(N,), ripple=False)
    try:
        preset = block_bench.presets(blocks, N)
        saturated = 0
    except TrimError as error:
        preset = {"band": blocks["bands"][N], "code": error.code, "vint": block_bench.lock_control(blocks, N)}
        saturated = 1
    print(f"trim_saturated = {saturated}")
    return blocks, preset["band"], preset["code"], preset["vint"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def output_edges(t, v):
    return edges(t, v["outp"] - v["outn"], 0.0, "rise", hysteresis=0.05)


def locked_edges(out, ref, period, cycles=LOCKED):
    """Output edges from the reference edge `cycles` before the last to one period after the last."""
    out = np.asarray(out, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if ref.size < cycles or cycles < 1:
        raise MeasureError(f"{ref.size} reference edges, at least {cycles} needed")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(ref))) or not period > 0:
        raise MeasureError("edges must be finite and the period positive")
    return out[(out >= ref[-cycles]) & (out <= ref[-1] + period)]


def locked_figures(errors, out, ref, period, cycles=LOCKED):
    """Lock drift over the last cycles' phase errors, and the time interval error and period of the
    output's edges over the same cycles."""
    jitter, output_period = tie_pp(locked_edges(out, ref, period, cycles))
    return lock_drift(errors, cycles), jitter, output_period


def supply_power(i25, i12, vdd33, vdd):
    """Mean power drawn from both supplies, from the currents of their sources (negative as drawn); the
    2.5 V domain is counted at vdd33."""
    i25 = np.asarray(i25, dtype=float)
    i12 = np.asarray(i12, dtype=float)
    if i25.size == 0 or i12.size == 0 or not (np.all(np.isfinite(i25)) and np.all(np.isfinite(i12))):
        raise MeasureError("supply currents must be finite and not empty")
    return float(-i25.mean() * vdd33 - i12.mean() * vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default="", help="blocks to run as bench models, comma-separated")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the lock run")
    args = parser.parse_args()
    models = [block for block in args.models.split(",") if block]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    target = N * F_REF
    vdd = float(os.environ["SIGNOFF_VDD"])

    blocks, band, code, vint = presets(models, folder)
    gain = blocks["tuning"][N]["kv_int"]
    print(f"blocks_cpu_s = {blocks['cpu_s']:.1f}")
    print(f"lock_band = {band}")
    print(f"lock_code = {code}")
    print(f"preset_vint_v = {vint:.5f}")
    print(f"kv_int_ghz_per_v = {gain / 1e9:.4f}")

    # lock run: the reference starts LATE_S late on an edge of the settled feedback clock
    # its first edge comes at most 1.5 periods and LATE_S after SETTLED_S, and the last needs half a period;
    # the reference's own period is measured in the run and may lie some 0.2 % from the target's
    stop = SETTLED_S + (args.cycles + 1) * N / (target * (1 - SPAN)) + 2 * LATE_S
    saved = "v(ref) v(fb) v(outp) v(outn) v(xcore.vint) i(v25) i(v12) v(od)"
    reference = ALIGNED.format(guess=N / target * 1e9, settled=SETTLED_S, late=LATE_S)
    pause = PAUSE.format(pause=SETTLED_S + PAUSE_AFTER_S, start=SETTLED_S - WINDOW_S, last=PERIODS + 1, divide=N,
                         periods=PERIODS)
    text, lock_vint, lock_tries = run_core(models, folder, band, code, vint, stop, "lock", reference, saved, pause)
    reference_period = figure(text, "reference_ns") * 1e-9
    seconds = figure(text, "Transient analysis time")
    steps = figure(text, "Accepted timepoints")
    print(f"lock_vint_v = {lock_vint:.5f}")
    print(f"lock_op_tries = {lock_tries}")
    print(f"lock_cpu_s = {seconds:.1f}")
    print(f"lock_steps = {steps:.0f}")
    print(f"ms_per_step = {seconds / steps * 1e3:.3f}")

    t, v = read_wrdata(folder / "core.dat", ["ref", "fb", "outp", "outn", "vint", "i25", "i12", "od"])
    out = output_edges(t, v)
    frequency = window_frequency(out, SETTLED_S - WINDOW_S, SETTLED_S)
    gap = (frequency * reference_period / N - 1) * 1e6
    print(f"open_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"reference_offset_ppm = {(N / reference_period / target - 1) * 1e6:.1f}")
    print(f"start_offset_ppm = {gap:.2f}")
    if abs(gap) > START_GAP_PPM:
        raise MeasureError(f"the reference's period, set in the run, is {gap:.1f} ppm off the ring's settled period")
    ref = edges(t, v["ref"], vdd / 2, "rise", hysteresis=vdd / 10)
    # a reference edge is judged only with half a period of record after it
    ref = ref[ref <= t[-1] - reference_period / 2]
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    errors = phase_errors(ref, fb, period=reference_period)
    if len(errors) < args.cycles:
        raise MeasureError(f"{len(errors)} reference cycles measured, {args.cycles} expected")
    changes = vint_changes(t, v["vint"], ref, reference_period)
    np.savetxt(folder / "trajectory.csv", np.column_stack([np.arange(len(errors)), -errors * 1e12, changes * 1e6]),
               fmt=["%d", "%.4f", "%.3f"], delimiter=",", header="cycle,late_ps,vint_change_uv", comments="")

    last = (t >= ref[-LOCKED] - 1e-9)
    drift, jitter, period = locked_figures(errors, out, ref, reference_period)
    # the 2.5 V domain counted at the 3.3 V supply that will feed it through the regulator
    vdd33 = float(os.environ["SIGNOFF_VDD33"])
    power = supply_power(v["i25"][last], v["i12"][last], vdd33, vdd) * 1e3
    peak = changes[np.argmax(np.abs(changes))]

    for cycle, error in enumerate(errors, start=1):
        print(f"phase_error_{cycle}_ps = {error * 1e12:.3f}")
    print(f"lock_drift_ps = {drift * 1e12:.3f}")
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")
    print(f"output_period_ps = {period * 1e12:.4f}")
    print(f"vint_peak_change_mv = {peak * 1e3:.4f}")
    print(f"power_without_ldo_mw = {power:.3f}")

    # the model from the same start, at the reference's own frequency
    late = -errors
    params = dataclasses.replace(block_bench.loop_params(blocks, N, code), f_ref=1 / reference_period)
    (folder / "loop_params.json").write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")

    def respond(step):
        return step_response(params, step, len(late))["phase_error"]

    offset = settled_offset(late, respond)
    model = step_response(params, late[0] - offset, len(late))
    gap = model_gap(late, changes, model["phase_error"], model["vint"], offset)
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"model_step_ps = {(late[0] - offset) * 1e12:.3f}")
    print(f"model_vint_peak_change_mv = {model['vint'][np.argmax(np.abs(model['vint']))] * 1e3:.4f}")
    print(f"model_phase_gap_pct = {gap['phase'] * 100:.2f}")
    print(f"model_phase_gap_cycle = {gap['phase_cycle']}")
    print(f"model_vint_gap_pct = {gap['vint'] * 100:.2f}")
    print(f"model_vint_gap_cycle = {gap['vint_cycle']}")
    print(f"model_error_pct = {gap['worse'] * 100:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
