#!/usr/bin/env python3
"""Closed loop at one corner: the corner's presets, a settling run after a phase step from the lock state
with the ring and dividers as phase-domain models fitted at the corner and every other block on
transistors, until the loop model from the same start has settled, and a check run of ten reference
cycles on transistors alone, started in lock; the loop model's answer to the settling run's start. The
transistor route runs the whole transistor loop for 40 cycles after the step in place of both."""

import argparse
import dataclasses
import json
import multiprocessing
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import blocks as block_bench  # noqa: E402
from agreement import model_gap, settled_offset, settled_shift, vint_changes  # noqa: E402
from decks import LEVEL, ROOT, SUPPLIES, band_levels, header, run, run_attempts  # noqa: E402
from measure import MeasureError, edges, lock_drift, phase_errors, read_wrdata, tie_pp  # noqa: E402
from model.loop import step_response  # noqa: E402
from model.trim import TrimError  # noqa: E402
from tuning import window_frequency  # noqa: E402
from two_run import (correction_sign, counts_per_period, fitted_frequency, frequency_fit,  # noqa: E402
                     settle_cycles)

F_REF = 100e6
N = 20
CYCLES = 40
CHECK_CYCLES = 10
# vint's peak change is about 0.8 mV for this step, some ten times what reltol leaves on vint
LATE_S = 300e-12
# After start the ring's frequency falls by some 1300 ppm, mostly as osc_core's npn warm once the tails
# that start holds off carry current again, and is still some 40 ppm above its final value at 70 ns, so
# the loop closes no earlier.
SETTLED_S = 70e-9
WINDOW_S = 10e-9
PAUSE_AFTER_S = 1e-9
SPAN = 3e-3
# the deck's period covers 18 periods from the window's first edge, the bench's every edge in it, and the
# ring still creeps; they differed by 2.9 ppm at typical
START_GAP_PPM = 10.0
# the locked figures (drift, jitter, power) are judged over the last reference cycles
LOCKED = 10

# check run: a planted offset small enough that its settling adds about 0.5 ps to the TIE over the last
# five cycles (loop model at typical), and large enough that vint moves some 80 uV in ten cycles
CHECK_LATE_S = 60e-12
DJ_CYCLES = 5
LEAST_PHASE_S = CHECK_LATE_S / 4
LEAST_VINT_V = 20e-6

SETTLING_MODELS = ["ring_phase"]
# The settling run's ring moves no node at its own rate, so its step is set by the detector's and the
# pumps' edges alone; 100 ps in place of 50 ps moved lock_drift_ps by 0.08 ps and model_error_pct by
# 0.03 points at typical for 85 % of the CPU (design notes, "Settling run in the phase domain").
SETTLING_STEP = "100p"
# fb periods over which the settling run's open ring is timed before the loop closes
FB_PERIODS = 3
# the model's phase error must stay within this from the cycle that the settling run counts as settled
SETTLED_WITHIN_S = 1e-12
# longest model run that looks for that cycle
MODEL_CYCLES = 2000

# The reference is aligned in the run itself, because the divider's phase after start is not the same
# from one run to the next: enable rises on the first falling feedback edge after the oscillator has
# settled, and the reference's first rising edge comes LATE_S after the next rising feedback edge.
# `held` integrates time in ns until that feedback edge; it carries no current at the operating point,
# where the node shunts alone would set it near 1e10 V and leave the reference's phase to the tolerances.
# The reference's period is the settled ring's, measured in the same run (see PAUSE) and set on Vper.
ALIGNED = """Vper period_ns 0 {guess}
Bod od 0 v={watched}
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
# from PERIODS rising edges, and sets the reference to N of them before the reference starts; the
# settling run times fb itself. A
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


# The lock run's largest time step. Every step is taken at this limit, so the run's CPU is set by it: at 5 ps
# the lock run takes 97k steps against 193k at 2.5 ps, and lock_drift_ps, dj_pp_ps and model_error_pct
# moved by at most 0.05 ps, 0.01 ps and 0.15 points at typical and slow; at fast the drift read 2 ps more
# (design notes, "Lock run at 5 ps and a zero nearer the crossover"). At 10 ps the step is cut below the limit
# and a step costs more.
STEP = "5p"


def core_deck(models, folder, band, code, vint, stop, reference="", saved="v(fb)", first_iteration=False, klu=True,
              pause="", data="core.dat", params="", step=STEP):
    """The whole core at N = 20 and the given pump code, started by `start` with vint preset; `params` holds
    the .param lines of the bench models."""
    code = "".join(LEVEL.format(name=f"c{bit}", value="{vdd}" if code >> bit & 1 else 0) for bit in range(5))
    fixed = LEVEL.format(name="ns1", value="{vdd}") + LEVEL.format(name="ns0", value=0)
    fixed += LEVEL.format(name="pre", value=0) + LEVEL.format(name="cs1", value=0) + LEVEL.format(name="cs0", value=0)
    enable = reference or "Ven en_s 0 0\nRen en_s en 1k\nVrf ref_s 0 0\nRrf ref_s ref 200\n"
    return f"""* yucsaw loop
{header(models, folder)}{params}.include {ROOT / 'spice' / 'yucsaw_core.spice'}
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
.tran {step} {stop}
.control
set num_threads=1
* the XSPICE devices drop trtol to 1, which rejects thousands of steps
set xtrtol=7
save {saved}
{pause or "run"}
wrdata {data} {saved}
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


def run_core(models, folder, band, code, vint, stop, name, reference="", saved="v(fb)", pause="", params="",
             step=STEP):
    """Run the core deck, with the sparse solver where KLU fails; returns the log, the vint used and the
    tries. The deck writes its vectors to `name`.dat."""
    def deck(attempt):
        offset, first, klu = attempt
        return core_deck(models, folder, band, code, vint + offset, stop, reference, saved, first, klu, pause,
                         f"{name}.dat", params, step)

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


def settled_ppm(out, settled=None, window=WINDOW_S):
    """Change of the open ring's frequency from the window before the last to the last window before
    the loop closes, in ppm."""
    settled = SETTLED_S if settled is None else settled
    out = np.asarray(out, dtype=float)
    if out.ndim != 1 or not np.all(np.isfinite(out)) or np.any(np.diff(out) <= 0):
        raise MeasureError("output edges must be finite and rising")
    if settled < 2 * window or out.size < 2 or out[0] > settled - 2 * window or out[-1] < settled:
        raise MeasureError("the ring's record before the loop closes does not cover two windows")
    early = window_frequency(out, settled - 2 * window, settled - window)
    return (window_frequency(out, settled - window, settled) / early - 1) * 1e6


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


TUNE_CURRENT = """* tune current
{header}{supplies}Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Vcm vcm_s 0 {vcm:.6f}
Rcm vcm_s vcm 1k
Vret vret_s 0 {vret:.6f}
Rret vret_s vret 1k
Vint vint 0 {vint:.6f}
Vprop vprop 0 {vret:.6f}
Xgmp vdd25 0 vprop vret bias_gm itune gm_prop
Xgmi vdd25 0 vint vcm bias_gm itune gm_int
Cw_itune itune 0 12f
Vsense itune sensed 0
Xinputs vdd25 0 sensed bias_osc osc_inputs
.control
set num_threads=1
set numdgt=12
{points}.endc
.end
"""


def tune_current_deck(folder, controls, vcm, vret):
    """The transconductors into osc_core's own input, with vint and vprop at each pair of controls."""
    points = ""
    for index, (vint, vprop) in enumerate(controls):
        points += (f"alter vint dc = {vint:.6f}\nalter vprop dc = {vprop:.6f}\nop\n"
                   f"let current = i(vsense)\nprint current\nlet itune_{index} = current\n"
                   f"echo \"itune_{index} = $&itune_{index}\"\n")
    return TUNE_CURRENT.format(header=header(SETTLING_MODELS, folder), supplies=SUPPLIES, vcm=vcm, vret=vret,
                               vint=controls[0][0], points=points)


def fitted_models(blocks, folder):
    """The settling run's .param lines, and figures of the fit.

    The blocks bench gives the ring's frequency against vint and vprop through the transistor
    transconductors; the transconductors stay transistors in the settling run, so the ring is fitted
    against its tune current, which those same controls give into osc_core's input. vint's three points
    make the fit, and vprop's step, which the fit never sees, checks it. The ring follows its tune current
    through one pole of the measured equivalent delay, to which the divider's delay is added, since the
    model's fb shows the phase's changes without it."""
    tuning = blocks["tuning"][N]
    windows = block_bench.tune_windows(blocks)
    controls = {"low": windows[0], "centre": windows[3], "prop": windows[2], "high": windows[4]}
    text = run(tune_current_deck(folder, list(controls.values()), blocks["vcm"], blocks["vret"]), "tune_current",
               folder)
    currents = {name: figure(text, f"itune_{index}") for index, name in enumerate(controls)}
    fit = frequency_fit([currents["low"], currents["centre"], currents["high"]],
                        [tuning["f_low"], tuning["f_centre"], tuning["f_high"]])
    kv_prop = (fitted_frequency(fit, currents["prop"]) - fitted_frequency(fit, currents["centre"])) / (
        windows[2][1] - windows[3][1])
    lag = blocks["lag_prop"] + tuning["divider_delay"]
    params = {"osc_f0": fit[0], "osc_i0": fit[1], "osc_gain": fit[2], "osc_curve": fit[3], "osc_lag": lag,
              "ring_delay": tuning["divider_delay"]}
    figures = {"fit_itune_ua": currents["centre"] * 1e6, "fit_f0_ghz": fit[0] / 1e9,
               "fit_gain_ghz_per_ma": fit[2] / 1e12,
               "fit_curvature_pct": fit[3] * (currents["high"] - currents["low"]) / fit[2] * 100,
               "fit_kv_prop_ratio": kv_prop / tuning["kv_prop"], "fit_lag_ns": lag * 1e9,
               "fit_ring_delay_ps": tuning["divider_delay"] * 1e12}
    lines = "".join(f".param {name}={value:.10g}\n" for name, value in params.items())
    return lines + ".ic v(ring_phase)=0\n", figures


def reference(late, watched="v(outp)-v(outn)"):
    return ALIGNED.format(guess=1e9 / F_REF, settled=SETTLED_S, late=late, watched=watched)


PAUSED = PAUSE.format(pause=SETTLED_S + PAUSE_AFTER_S, start=SETTLED_S - WINDOW_S, last=PERIODS + 1, divide=N,
                      periods=PERIODS)
# the window holds FB_PERIODS + 1 rising edges whatever fb's phase
FB_WINDOW_S = (FB_PERIODS + 1) / F_REF + 5e-9
PAUSED_FB = PAUSE.format(pause=SETTLED_S + PAUSE_AFTER_S, start=SETTLED_S - FB_WINDOW_S, last=FB_PERIODS + 1,
                         divide=1, periods=FB_PERIODS)


def stop_time(cycles, late):
    """Its first edge comes at most 1.5 periods and `late` after SETTLED_S, and the last needs half a period;
    the reference's own period is measured in the run and may lie some 0.2 % from the target's."""
    return SETTLED_S + (cycles + 1) / (F_REF * (1 - SPAN)) + 2 * late


def start_gap(name, frequency, reference_period):
    """The ring's settled frequency against N reference periods as set in the run, in ppm; a run whose gap
    is over START_GAP_PPM fails."""
    gap = (frequency * reference_period / N - 1) * 1e6
    if not abs(gap) <= START_GAP_PPM:
        raise MeasureError(f"{name}: the reference's period, set in the run, is {gap:.1f} ppm off the ring's "
                           "settled period")
    return gap


def aligned_start(folder, name, t, v, text):
    """The reference's period set in the run, checked against the ring's settled period."""
    reference_period = figure(text, "reference_ns") * 1e-9
    frequency = window_frequency(output_edges(t, v), SETTLED_S - WINDOW_S, SETTLED_S)
    return reference_period, frequency, start_gap(name, frequency, reference_period)


def reference_edges(t, v, vdd, period):
    # a reference edge is judged only with half a period of record after it
    ref = edges(t, v["ref"], vdd / 2, "rise", hysteresis=vdd / 10)
    return ref[ref <= t[-1] - period / 2]


def model_figures(blocks, code, reference_period, errors, changes, folder):
    """The loop model from the run's own start, at the reference's own frequency, against the run's phase
    errors and vint changes.

    The run settles to a static phase offset, and its vint to a shift that cancels the proportional
    path's mean offset once the detector runs (the pumps' mismatch charge on R_p), where the model settles
    to zero in both; the model is given both, measured at the run's end, so that the two are compared on
    the step's dynamics."""
    late = -errors
    params = dataclasses.replace(block_bench.loop_params(blocks, N, code), f_ref=1 / reference_period)
    (folder / "loop_params.json").write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")

    shift = 0.0
    for _ in range(3):
        offset = settled_offset(late, lambda step: step_response(params, step, len(late), shift)["phase_error"])
        shift = settled_shift(changes, lambda moved: step_response(params, late[0] - offset, len(late), moved)["vint"],
                              params.kv_int)
    model = step_response(params, late[0] - offset, len(late), shift)
    gap = model_gap(late, changes, model["phase_error"], model["vint"], offset)
    settle = settle_cycles(step_response(params, late[0] - offset, MODEL_CYCLES, shift)["phase_error"],
                           SETTLED_WITHIN_S)
    return {"static_offset_ps": offset * 1e12, "model_step_ps": (late[0] - offset) * 1e12,
            "model_shift_khz": shift / 1e3, "model_prop_shift_uv": shift / params.kv_prop * 1e6,
            "model_settle_cycles": settle, "model_last_error_ps": model["phase_error"][-1] * 1e12,
            "model_vint_peak_change_mv": model["vint"][np.argmax(np.abs(model["vint"]))] * 1e3,
            "model_phase_gap_pct": gap["phase"] * 100, "model_phase_gap_cycle": gap["phase_cycle"],
            "model_vint_gap_pct": gap["vint"] * 100, "model_vint_gap_cycle": gap["vint_cycle"],
            "model_error_pct": gap["worse"] * 100}


def settling_run(folder, band, code, vint, params, blocks, cycles):
    """The loop with the ring and dividers as phase-domain models fitted at the corner, for `cycles` after the
    planted step, and the model from the same start."""
    used = cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # od is the pause's clock and must be saved for it
    saved = "v(ref) v(fb) v(xcore.vint) v(od)"
    text, start_vint, tries = run_core(SETTLING_MODELS, folder, band, code, vint, stop_time(cycles, LATE_S),
                                       "settling", reference(LATE_S, "v(fb)-{vdd/2}"), saved, PAUSED_FB, params,
                                       SETTLING_STEP)
    t, v = read_wrdata(folder / "settling.dat", ["ref", "fb", "vint", "od"])
    reference_period = figure(text, "reference_ns") * 1e-9
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    frequency = N * window_frequency(fb, SETTLED_S - FB_WINDOW_S, SETTLED_S)
    gap = start_gap("settling", frequency, reference_period)
    ref = reference_edges(t, v, vdd, reference_period)
    errors = phase_errors(ref, fb, period=reference_period)
    if len(errors) < cycles:
        raise MeasureError(f"settling: {len(errors)} reference cycles measured, {cycles} expected")
    changes = vint_changes(t, v["vint"], ref, reference_period)
    np.savetxt(folder / "trajectory.csv", np.column_stack([np.arange(len(errors)), -errors * 1e12, changes * 1e6]),
               fmt=["%d", "%.4f", "%.3f"], delimiter=",", header="cycle,late_ps,vint_change_uv", comments="")

    figures = {"settling_vint_v": start_vint, "settling_op_tries": tries,
               "settling_open_frequency_ghz": frequency / 1e9,
               "settling_reference_offset_ppm": (N / reference_period / (N * F_REF) - 1) * 1e6,
               "settling_start_offset_ppm": gap, "settling_cycles": len(errors),
               "settling_last_error_ps": errors[-1] * 1e12}
    figures.update({f"phase_error_{cycle}_ps": error * 1e12 for cycle, error in enumerate(errors, start=1)})
    figures.update({
        "lock_drift_ps": lock_drift(errors) * 1e12,
        "vint_peak_change_mv": changes[np.argmax(np.abs(changes))] * 1e3,
        **model_figures(blocks, code, reference_period, errors, changes, folder),
        "settling_transient_s": figure(text, "Transient analysis time"),
        "settling_steps": figure(text, "Accepted timepoints"),
    })
    figures["settling_ms_per_step"] = figures["settling_transient_s"] / figures["settling_steps"] * 1e3
    figures["settling_cpu_s"] = cpu_seconds() - used
    return figures


def check_run(folder, band, code, vint):
    """Every block on transistors for CHECK_CYCLES reference cycles from lock, after a small planted offset."""
    used = cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    saved = "v(ref) v(fb) v(outp) v(outn) v(xcore.vint) i(v25) i(v12) v(od)"
    # the output's record runs on past the last fb edge, which comes up to 1.1 ns after its ring edge at
    # slow, so that the count covers every fb period
    stop = stop_time(CHECK_CYCLES, CHECK_LATE_S) + 2e-9
    text, start_vint, tries = run_core([], folder, band, code, vint, stop, "check", reference(CHECK_LATE_S), saved,
                                       PAUSED)
    t, v = read_wrdata(folder / "check.dat", ["ref", "fb", "outp", "outn", "vint", "i25", "i12", "od"])
    reference_period, frequency, gap = aligned_start(folder, "check", t, v, text)
    out = output_edges(t, v)
    ref = reference_edges(t, v, vdd, reference_period)
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    errors = phase_errors(ref, fb, period=reference_period)
    if len(errors) < CHECK_CYCLES:
        raise MeasureError(f"check: {len(errors)} reference cycles measured, {CHECK_CYCLES} expected")
    errors = errors[:CHECK_CYCLES]
    ref = ref[:CHECK_CYCLES]

    counts = counts_per_period(fb[fb >= SETTLED_S], out)
    changes = vint_changes(t, v["vint"], ref, reference_period)
    sign = correction_sign(errors, changes, LEAST_PHASE_S, LEAST_VINT_V)

    # TIE and power over the last cycles
    jitter, period = tie_pp(locked_edges(out, ref, reference_period, DJ_CYCLES))
    last = t >= ref[-DJ_CYCLES]
    # the 2.5 V domain counted at the 3.3 V supply that will feed it through the regulator
    vdd33 = float(os.environ["SIGNOFF_VDD33"])
    power = supply_power(v["i25"][last], v["i12"][last], vdd33, vdd) * 1e3

    figures = {"check_vint_v": start_vint, "check_op_tries": tries, "check_open_frequency_ghz": frequency / 1e9,
               "check_start_offset_ppm": gap, "check_settled_ppm": settled_ppm(out)}
    figures.update({f"check_phase_error_{cycle}_ps": error * 1e12 for cycle, error in enumerate(errors, start=1)})
    figures.update({
        "check_last_error_ps": errors[-1] * 1e12,
        "check_vint_change_mv": changes[-1] * 1e3,
        "check_fb_periods": len(counts),
        "check_count_min": int(counts.min()),
        "check_count_max": int(counts.max()),
        "check_count_ok": int(np.all(counts == N)),
        "check_correction_sign": sign,
        "dj_pp_ps": jitter * 1e12,
        "output_period_ps": period * 1e12,
        "power_without_ldo_mw": power,
        "check_transient_s": figure(text, "Transient analysis time"),
        "check_steps": figure(text, "Accepted timepoints"),
    })
    figures["check_ms_per_step"] = figures["check_transient_s"] / figures["check_steps"] * 1e3
    figures["check_cpu_s"] = cpu_seconds() - used
    return figures


def lock_route(folder, blocks, band, code, vint, models, cycles):
    """The whole loop for `cycles` reference cycles after the planted step, every block on transistors unless
    `models` names it, and the model from the same start."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the reference starts LATE_S late on an edge of the settled feedback clock
    stop = stop_time(cycles, LATE_S)
    saved = "v(ref) v(fb) v(outp) v(outn) v(xcore.vint) i(v25) i(v12) v(od)"
    text, lock_vint, lock_tries = run_core(models, folder, band, code, vint, stop, "lock", reference(LATE_S), saved,
                                           PAUSED)
    reference_period = figure(text, "reference_ns") * 1e-9
    seconds = figure(text, "Transient analysis time")
    steps = figure(text, "Accepted timepoints")
    print(f"lock_vint_v = {lock_vint:.5f}")
    print(f"lock_op_tries = {lock_tries}")
    print(f"lock_cpu_s = {seconds:.1f}")
    print(f"lock_steps = {steps:.0f}")
    print(f"ms_per_step = {seconds / steps * 1e3:.3f}")

    t, v = read_wrdata(folder / "lock.dat", ["ref", "fb", "outp", "outn", "vint", "i25", "i12", "od"])
    out = output_edges(t, v)
    frequency = window_frequency(out, SETTLED_S - WINDOW_S, SETTLED_S)
    print(f"open_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"reference_offset_ppm = {(1 / reference_period / F_REF - 1) * 1e6:.1f}")
    print(f"settled_ppm = {settled_ppm(out):.2f}")
    print(f"start_offset_ppm = {start_gap('lock', frequency, reference_period):.2f}")
    ref = reference_edges(t, v, vdd, reference_period)
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    errors = phase_errors(ref, fb, period=reference_period)
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} reference cycles measured, {cycles} expected")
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
    formats = {"static_offset_ps": ".3f", "model_step_ps": ".3f", "model_shift_khz": ".2f",
               "model_prop_shift_uv": ".2f", "model_settle_cycles": "",
               "model_last_error_ps": ".3f", "model_vint_peak_change_mv": ".4f",
               "model_phase_gap_pct": ".2f", "model_phase_gap_cycle": "", "model_vint_gap_pct": ".2f",
               "model_vint_gap_cycle": "", "model_error_pct": ".2f"}
    for name, value in model_figures(blocks, code, reference_period, errors, changes, folder).items():
        print(f"{name} = {value:{formats[name]}}")


def show(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value:d}")
        else:
            print(f"{name} = {value:.4f}")


def two_run_route(folder, blocks, band, code, vint, cycles):
    """The settling run and the check run, and the figures each gives, each under its run's name."""
    # The two runs go side by side, each in a process of its own, since the check run is as long as the
    # settling run and together they would set CI's wall time; YUCSAW_LOOP_JOBS=1 runs them one after the
    # other.
    jobs = int(os.environ.get("YUCSAW_LOOP_JOBS", "2"))
    if jobs not in (1, 2):
        raise MeasureError(f"YUCSAW_LOOP_JOBS is {jobs}, not 1 or 2")
    params, fit = fitted_models(blocks, folder)
    print("settling run's bench models fitted to the blocks above")
    show(fit)

    # the settling run goes on until the model from the planted step has settled, and ten cycles more
    planned = settle_cycles(step_response(block_bench.loop_params(blocks, N, code), LATE_S, MODEL_CYCLES)
                            ["phase_error"], SETTLED_WITHIN_S)
    cycles = max(cycles, planned + LOCKED)
    print(f"settling_planned_cycles = {cycles}")

    with ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        settling = pool.submit(settling_run, folder, band, code, vint, params, blocks, cycles)
        check = pool.submit(check_run, folder, band, code, vint)
        settled, checked = settling.result(), check.result()

    # The behavioural ring settles at once, so the frequency still creeping on transistors after start
    # (design review R4-6) stays out of the settling run and of model_error_pct.
    print("settling run: osc_core, band_bank, the dividers and buf_cml as phase-domain bench models fitted at "
          f"this corner, every other block on transistors, {cycles} reference cycles after a "
          f"{LATE_S * 1e12:.0f} ps step")
    show(settled)
    print(f"check run: every block on transistors, {CHECK_CYCLES} reference cycles from lock after a "
          f"{CHECK_LATE_S * 1e12:.0f} ps offset; dj_pp_ps and power over the last {DJ_CYCLES}")
    show(checked)
    print(f"cpu_s = {cpu_seconds():.1f}")
    if not checked["check_count_ok"]:
        raise MeasureError(f"check: {checked['check_count_min']} to {checked['check_count_max']} ring cycles in "
                           f"an fb period, not {N} in every one")
    if checked["check_correction_sign"] != 1:
        raise MeasureError("check: the planted phase offset is not corrected the right way")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # The transistor run would need the zero's whole tail, some hundreds of cycles, to show a settled
    # lock, over 30 minutes a corner (design notes, "Two-run route"), so the two-run route is the bench's own.
    parser.add_argument("--route", choices=("transistor", "two-run"), default="two-run",
                        help="the whole transistor loop, or the settling and check runs")
    parser.add_argument("--models", default="", help="blocks to run as bench models in the transistor route")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the planted step")
    args = parser.parse_args()
    models = [block for block in args.models.split(",") if block]
    if models and args.route != "transistor":
        raise MeasureError("--models applies to the transistor route only")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    blocks, band, code, vint = presets(models, folder)
    print(f"blocks_cpu_s = {blocks['cpu_s']:.1f}")
    print(f"lock_band = {band}")
    print(f"lock_code = {code}")
    print(f"preset_vint_v = {vint:.5f}")
    print(f"kv_int_ghz_per_v = {blocks['tuning'][N]['kv_int'] / 1e9:.4f}")
    if args.route == "two-run":
        two_run_route(folder, blocks, band, code, vint, args.cycles)
    else:
        lock_route(folder, blocks, band, code, vint, models, args.cycles)
        print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
