#!/usr/bin/env python3
"""Phase-noise sources at one corner, from the oscillator's impulse sensitivity and each device's .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figures are an
estimate: the ramp nodes' impulse sensitivity comes from small charge kicks in one transient, and the
device noise from .noise at operating points frozen across one cycle of that transient."""

import math
import os
import re
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from decks import LEVEL, SUPPLIES, band_levels, oscillator, oscillator_deck  # noqa: E402
from decks import run as run_once  # noqa: E402
from measure import MeasureError, edges, read_wrdata  # noqa: E402
from tuning import window_frequency  # noqa: E402
from model.loop import LoopParams, closed_loop, error_transfer  # noqa: E402
from model.trim import CROSSOVER  # noqa: E402

def run(text, name, folder):
    return run_once(text, name, Path(folder))


RAMPS = ("ramp1", "ramp2", "ramp3", "ramp4")
KICKED = ("ramp1", "ramp2")
KICKS = 10
POINTS = 20
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
SPACING = 3
SETTLE_S = 8e-9
CLEAN = 6
STEP = 2.5e-12
F_LOW = 1e3
# white noise is read at 1 MHz, where the loop's jitter integrand peaks, since a source behind a pole
# between 1 and 10 MHz (the level's cap) would read low at 10 MHz; above 1 MHz this errs high
F_HIGH = 1e6

# oscillator and its loads, the control held at the lock value
OSCILLATOR = oscillator("Vctl ctl 0 dc {vint} ac 1\n", start=False)

RESETS = ("xosc.reset1", "xosc.reset2", "xosc.reset3", "xosc.reset4")
SAVED = ["xdiv.ck", "xdiv.ckb", "clk", *RESETS]


def kick_times(period, first):
    """Kick instants: KICKS on each kicked node, SPACING periods apart, stepping across the cycle."""
    times = []
    for number in range(KICKS * len(KICKED)):
        share = (number % KICKS) / KICKS
        times.append(first + (number * SPACING + share) * period)
    return np.array(times)


def pulses(times):
    """A triangular current pulse of KICK_CHARGE at each instant, as one PWL."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for moment in times:
        points += [f"{moment:.6e} 0", f"{moment + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{moment + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def transient_deck(header, band, vint, period_guess):
    first = SETTLE_S + CLEAN * period_guess
    times = kick_times(period_guess, first)
    stop = times[-1] + (SPACING + 0.5) * period_guess
    kicks = ""
    for index, node in enumerate(KICKED):
        chosen = times[index * KICKS:(index + 1) * KICKS]
        kicks += f"Ik{index + 1} 0 {node} pwl({pulses(chosen)})\n"
    saved = " ".join(f"v({node})" for node in list(RAMPS) + SAVED)
    deck = f"""* impulse sensitivity of the ramp nodes
{header}{SUPPLIES}{band_levels(band)}{OSCILLATOR.format(vint=vint)}
Vst st 0 pwl 0 {{vdd}} 0.5n {{vdd}} 0.55n 0
Rst st start 1k
{kicks}
.option method=trap
.tran {STEP} {stop:.6e} 0 {STEP}
.control
set num_threads=1
save {saved}
run
wrdata kicks.dat {saved}
.endc
.end
"""
    return deck, times


def fit_shifts(t, v, times, period_guess):
    """Period, clean-window edges and the time shift each kick leaves, by one least-squares fit.

    Every crossing of ramp1 against ramp3 and of ramp2 against ramp4, both ways, is modelled as its
    own offset plus a slowly drifting period (cubic in cycles) plus the shift of every kick before it;
    edges in the cycle after a kick are left out while the ring settles."""
    kinds = [edges(t, v[a] - v[b], 0.0, way, hysteresis=0.05)
             for a, b in (("ramp1", "ramp3"), ("ramp2", "ramp4")) for way in ("fall", "rise")]
    reference = kinds[0]
    kept = [kind[kind > SETTLE_S] for kind in kinds]
    if min(len(kind) for kind in kept) < len(times) * SPACING // 2:
        raise MeasureError("the ring stopped or ran far from its expected period during the kicks")
    period = float(np.median(np.diff(kept[0])))
    if abs(period / period_guess - 1) > 0.2:
        raise MeasureError(f"period {period * 1e12:.1f} ps, {period_guess * 1e12:.1f} ps expected")

    rows, values = [], []
    origin = kept[0][0]
    for index, kind in enumerate(kept):
        cycles = np.round((kind - kind[0]) / period)
        for cycle, moment in zip(cycles, kind):
            after = moment - times
            if np.any((after > 0) & (after < 1.1 * period)):
                continue
            scale = (moment - origin) / (times[-1] - origin)
            row = [1.0 if offset == index else 0.0 for offset in range(len(kept))]
            row += [cycle, scale ** 2, scale ** 3]
            row += list((after >= 1.1 * period).astype(float))
            rows.append(row)
            values.append(moment)
    matrix = np.array(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("kick shifts are not separable: too few edges between kicks")
    shifts = solution[len(kept) + 3:]
    residual = np.array(values) - matrix @ solution
    return period, shifts, reference, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(times, reference, period):
    """Each kick's centre as a share of the cycle after the last ramp1-ramp3 falling crossing."""
    centres = times + KICK_WIDTH / 2
    before = reference[np.searchsorted(reference, centres) - 1]
    return ((centres - before) / period) % 1.0


# Kicks stepped by 1 / KICKS of the guessed period fall at one phase when the ring runs 1 / (3 KICKS) off the
# guess, and cover half the cycle at half that; so placed at slow, the gain read through the weights came out
# 1.5 times the settled gain. The largest gap between a node's kick phases may be at most this many steps;
# at slow the ring's 0.16 % off the guess leaves 1.8 steps, which costs the kicks a second run at 1.6.
COVERAGE_STEPS = 2.5


def coverage_gap(kick_phase):
    """Largest gap between the kick phases of one node around the cycle, the worse of the kicked nodes."""
    kick_phase = np.asarray(kick_phase, dtype=float)
    if kick_phase.size != KICKS * len(KICKED) or not np.all(np.isfinite(kick_phase)):
        raise MeasureError(f"{kick_phase.size} kick phases, {KICKS * len(KICKED)} expected")
    gaps = []
    for node in range(len(KICKED)):
        ordered = np.sort(kick_phase[node * KICKS:(node + 1) * KICKS] % 1.0)
        gaps.append(float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]])))))
    return max(gaps)


def periodic(phases, values, at):
    """Linear interpolation around the cycle."""
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def read_raw(path):
    """Vectors of an ASCII raw file of real values, by name."""
    text = Path(path).read_text(errors="replace")
    head, _, values = text.partition("Values:\n")
    names = []
    for line in head.split("Variables:\n", 1)[-1].splitlines():
        fields = line.split("\t")
        if len(fields) >= 3 and fields[1].strip().isdigit():
            names.append(fields[2])
    counts = re.search(r"No\. Points:\s*(\d+)", head)
    if not names or not counts:
        raise MeasureError(f"{path}: not an ASCII raw file")
    numbers = [float(field) for field in values.split()]
    width = len(names) + 1
    rows = int(counts[1])
    if len(numbers) != rows * width:
        raise MeasureError(f"{path}: {len(numbers)} numbers for {rows} points of {len(names)} vectors")
    table = np.array(numbers).reshape(rows, width)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's own output density, leaving out the parts ngspice also lists by name."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = [index for index, character in enumerate(name) if character == "_"]
        if not any(name[:index] in names for index in parts):
            totals[name] = vectors["onoise_" + name]
    return totals


def ramp_weights(phases, kick_phase, shifts, period):
    """Phase per injected charge (rad/C) of each ramp node at the given phases.

    ramp1 and ramp2 are kicked; ramp3 and ramp4 carry the same loads as ramp1 and ramp2 and run half a
    cycle later, so their sensitivities are those of ramp1 and ramp2 moved by half a cycle."""
    per_charge = -2 * math.pi * np.asarray(shifts) / (period * KICK_CHARGE)
    first, second = per_charge[:KICKS], per_charge[KICKS:]
    one, two = kick_phase[:KICKS], kick_phase[KICKS:]
    return np.column_stack([periodic(one, first, phases), periodic(two, second, phases),
                            periodic(one, first, phases - 0.5), periodic(two, second, phases - 0.5)])


# Each frozen point holds the ramp and reset nodes at their voltages in the transient through noiseless
# 10 ohm resistors. With the reset nodes free, or the ramps held hard, the operating point fails on every
# path ngspice has; with both held through 10 ohm it converges in one Newton run.
HOLD_OHMS = 10
KV_AGREEMENT = 1.3


def frozen_points(t, v, reference, first_kick):
    """Ramp and reset voltages at POINTS instants across the last clean cycle before the kicks."""
    clean = reference[reference < first_kick]
    if len(clean) < 2 or clean[-2] < SETTLE_S:
        raise MeasureError("no whole clean cycle between settling and the first kick")
    start, period = clean[-2], clean[-1] - clean[-2]
    phases = np.arange(POINTS) / POINTS
    return phases, [{node: float(np.interp(start + phase * period, t, v[node])) for node in RAMPS + RESETS}
                    for phase in phases]


def holds(point):
    """Ramp and reset nodes held at one point of the cycle through noiseless resistors."""
    return "".join(f"Vh{k} h{k} 0 dc {point[ramp]:.6f}\nRh{k} h{k} {ramp} {HOLD_OHMS} noisy=0\n"
                   f"Vr{k} r{k} 0 dc {point[reset]:.6f}\nRr{k} r{k} {reset} {HOLD_OHMS} noisy=0\n"
                   for k, (ramp, reset) in enumerate(zip(RAMPS, RESETS), start=1))


def limiter_point(t, v, first_kick):
    """Ramp and reset voltages where ramp2 crosses ramp4 last before a rising edge of the limiter's
    output, in the clean cycles before the kicks."""
    outputs = edges(t, v["xdiv.ck"] - v["xdiv.ckb"], 0.0, "rise", hysteresis=0.05)
    outputs = outputs[(outputs > SETTLE_S) & (outputs < first_kick)]
    inputs = np.sort(np.concatenate([edges(t, v["ramp2"] - v["ramp4"], 0.0, way, hysteresis=0.05)
                                     for way in ("rise", "fall")]))
    for output in outputs[::-1]:
        before = inputs[(inputs < output) & (inputs > SETTLE_S)]
        if len(before):
            moment = before[-1]
            return {node: float(np.interp(moment, t, v[node])) for node in RAMPS + RESETS}
    raise MeasureError("no crossing of ramp2 and ramp4 before a rising limiter edge in the clean cycles")


def frozen_deck(header, band, vint, points, weights):
    """At each point: the share of a current injected at each ramp that its hold takes (two AC runs, the
    second pair of nodes in quadrature), the weights divided by those shares, then .noise of the weighted
    held currents, so every device reads in rad/s per root Hz."""
    held = holds(points[0])
    for k, ramp in enumerate(RAMPS, start=1):
        held += f"It{k} 0 {ramp} dc 0 ac 0 {0 if k % 2 else 90}\nVw{k} w{k} 0 dc 0\n"
    sense = " + ".join(f"v(w{k})*i(Vh{k})" for k in range(1, 5))
    steps = []
    for index, (point, weight) in enumerate(zip(points, weights)):
        for k, (ramp, reset) in enumerate(zip(RAMPS, RESETS), start=1):
            steps += [f"alter @vh{k}[dc] = {point[ramp]:.6f}", f"alter @vr{k}[dc] = {point[reset]:.6f}"]
        for first in (1, 3):
            steps += [f"alter @it{first}[acmag] = 1", f"alter @it{first + 1}[acmag] = 1", "ac lin 1 1e3 1e3"]
            for k, part in ((first, "real"), (first + 1, "imag")):
                steps += [f"let share{k} = abs({part}(i(vh{k})))", f"print share{k}",
                          f"let weight{k} = {weight[k - 1]:.6e} / share{k}", f"alter @vw{k}[dc] = $&weight{k}"]
            steps += [f"alter @it{first}[acmag] = 0", f"alter @it{first + 1}[acmag] = 0"]
        steps += [f"noise v(sense) vctl dec 1 {F_LOW:g} 1e10 1", "setplot previous", f"write frozen{index}.raw"]
    body = "\n".join(steps)
    return f"""* ramp and reset nodes frozen across one cycle
{header}{SUPPLIES}{band_levels(band)}{OSCILLATOR.format(vint=vint)}
Vst start 0 0
{held}Bsense sense 0 v = {sense}
.control
set num_threads=1
set filetype=ascii
{body}
.endc
.end
"""


def crossing_deck(header, band, vint, f_out, point):
    """The ring frozen where ramp2 crosses ramp4, so the divider's limiter sits at its crossing; the
    level shifter is AC-coupled and self-biased, so it sits at its own at any point."""
    return f"""* divider input stages at their crossing
{header}{SUPPLIES}{band_levels(band)}{OSCILLATOR.format(vint=vint)}
Vst start 0 0
{holds(point)}.control
set num_threads=1
noise v(xdiv.ck,xdiv.ckb) vctl dec 10 1e6 {10 * f_out:g}
print onoise_total
noise v(clk) vctl dec 10 1e6 {10 * f_out:g}
print onoise_total
.endc
.end
"""


def printed(text, name, count=None):
    """Values ngspice printed as `name = value`, in order; a line of that name with anything else fails."""
    values = []
    for line in re.findall(rf"(?m)^{re.escape(name)}\s*=.*$", text):
        try:
            values.append(float(line.split("=", 1)[1]))
        except ValueError:
            raise MeasureError(f"ngspice printed a garbled line: {line[:80]}") from None
    if not values or (count is not None and len(values) != count):
        raise MeasureError(f"ngspice printed {len(values)} values of {name}")
    return values


# blocks and groups by instance; bench parts (the control's source resistor and the bench ladders for
# vret and vcm) stand in for the pumps, whose own noise is counted from the pump deck
OSC_GROUPS = (("pairs", ("xqch", "xqdu")), ("tails", ("xqt", "xrt", "xmt", "xqin", "xrin", "xmin", "xrtl", "xctl")),
              ("reset", ("xqf", "xmp", "xqk", "xqdc", "xqpd", "xqpc", "xrpd", "xmpd", "xcr")),
              ("threshold", ("xrc", "xrthr", "xqthr", "xqths", "xrths", "xqbn", "xrbn", "xql", "xrl", "xrlc", "xmb", "xmbc", "xcthr", "xccas",
                             "xrlev", "xqlb", "xrlb", "xrlbc", "xclev")),
              ("timing caps", ("xc",)),
              ("start", ("xms", "xrs", "xmh", "xrh", "xqfl", "xrfl", "xrfk")),
              ("stall detectors", tuple(f"x{kind}{parity}{part}" for parity in ("odd", "even")
                                        for kind, parts in (("q", ("", "c", "k", "r", "s", "t")), ("r", ("r", "s", "t")))
                                        for part in parts)))
TOP_BLOCKS = {"xbias": "bias", "xgp": "transconductors", "xgi": "transconductors", "xbank": "band bank",
              "xdiv": "loads", "xc2c": "loads", "xbuf": "loads"}


def block_of(device):
    """Block of a device named as ngspice lists it (n.xosc.xmt1.nsg13_hv_nmos); None for bench parts."""
    parts = device.split(".")
    if len(parts) < 3:
        return None
    top, inner = parts[1], parts[2]
    if top == "xosc":
        for group, prefixes in OSC_GROUPS:
            if any(re.fullmatch(rf"{prefix}\d*", inner) for prefix in prefixes):
                return group
        raise MeasureError(f"osc_core device {device} belongs to no group")
    return TOP_BLOCKS.get(top)


F_REF = 100e6
CODE_NOMINAL = 16


def pump_levels(up, down):
    code = "".join(LEVEL.format(name=f"c{bit}", value="{vdd}" if CODE_NOMINAL >> bit & 1 else 0) for bit in range(5))
    fixed = "".join(LEVEL.format(name=name, value=0) for name in ("pre", "cs1", "cs0"))
    steering = (f"Vup up 0 {'{vdd}' if up else 0}\nVupb upb 0 {0 if up else '{vdd}'}\n"
                f"Vdn dn 0 {'{vdd}' if down else 0}\nVdnb dnb 0 {0 if down else '{vdd}'}\n")
    return code + fixed + steering


def pump_deck(header, vint):
    """Both pumps with vprop, vret and vint held through noiseless 10 ohm resistors: each held current up
    only, down only and both on (as at lock, for the detector's reset pulse), then the idle loop filter
    with the proportional holds let go."""
    pumps = """Xcpp vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 vprop vret cp_prop
Xcpi vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 pre cs1 cs0 vcm vint cp_int
"""
    held = f"""Vhp hp 0 dc {{vdd/2}}
Rhp hp vprop {HOLD_OHMS} noisy=0
Vhr hr 0 dc {{vdd/2}}
Rhr hr vret {HOLD_OHMS} noisy=0
Vnin nin 0 dc 0 ac 1
Vhi hi 0 dc {vint}
Rhi hi vint {HOLD_OHMS} noisy=0
"""
    def states(up, down, name):
        return f"""* {name}
{header}{SUPPLIES}{pump_levels(up, down)}{pumps}{held}"""

    return states, """
.control
set num_threads=1
op
print i(vhp) i(vhi)
.endc
.end
"""


def pump_jobs(header, vint, held=True):
    """Pump decks as (text, name): the held currents up and down where `held`, then the noise of both
    pumps on and of the idle loop filter."""
    states, tail = pump_deck(header, vint)
    jobs = []
    if held:
        jobs += [(states(up, down, f"pumps held {name}") + tail, f"pump_{name}")
                 for name, up, down in (("up", True, False), ("down", False, True))]
    ascii_tail = tail.replace("set num_threads=1", "set num_threads=1\nset filetype=ascii")
    noise = ascii_tail.replace("print i(vhp) i(vhi)", f"""noise v(hp,vprop) vnin dec 1 {F_LOW:g} {F_HIGH:g}
setplot previous
write pump_prop.raw
noise v(hi,vint) vnin dec 1 {F_LOW:g} {F_HIGH:g}
setplot previous
write pump_int.raw""")
    idle = ascii_tail.replace("op\nprint i(vhp) i(vhi)", f"""alter @rhp[resistance] = 1e12
alter @rhr[resistance] = 1e12
noise v(vprop,vret) vnin dec 1 {F_LOW:g} {F_HIGH:g}
setplot previous
write filter_prop.raw
noise v(vcm) vnin dec 1 {F_LOW:g} {F_HIGH:g}
setplot previous
write filter_int.raw""")
    return jobs + [(states(True, True, "pumps on") + noise, "pump_on"), (states(False, False, "pumps idle") + idle, "pump_idle")]


def held_currents(up, down):
    """Each pump's current, half the difference of its held currents up and down, from the two logs."""
    currents = [(printed(text, "i(vhp)")[-1], printed(text, "i(vhi)")[-1]) for text in (up, down)]
    return {path: abs(currents[0][index] - currents[1][index]) / 2 for index, path in enumerate(("prop", "int"))}


def pump_rows(folder, icp, width, kv):
    """Pump current noise while both pumps are on, referred to the detector's input through each pump's
    current and the reset pulse's share of the period, and the idle loop filter's voltage noise into the
    transconductors."""
    duty = width * F_REF
    rows = []
    for path in ("prop", "int"):
        white, flicker = split(read_raw(folder / f"pump_{path}.raw")["onoise_spectrum"] ** 2 / HOLD_OHMS ** 2)
        scale = (2 * math.pi / icp[path]) ** 2 / 2
        rows.append(row(f"cp_{path} current", "pumps", "input", floor=duty * white * scale,
                        pink=duty ** 2 * flicker * scale))
        white, flicker = split(read_raw(folder / f"filter_{path}.raw")["onoise_spectrum"] ** 2)
        node = "R_p" if path == "prop" else "vcm ladder"
        rows.append(row(f"cp_{path} {node}", "pumps", "oscillator", white=kv ** 2 * white / 2,
                        flicker=kv ** 2 * flicker / 2))
    return rows


def reset_width(folder, header):
    """Reset width and delay of the detector when reference and feedback arrive together."""
    period = 1 / F_REF
    deck = f"""* detector reset width
{header}{SUPPLIES}{pump_levels(False, False).split("Vup")[0]}Vref ref_s 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12} {period})
Rref ref_s ref 200
Vfb fb_s 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12} {period})
Rfb fb_s fb 200
Ven en 0 {{vdd}}
Xpfd vdd12 0 ref fb en up upb dn dnb pfd
Xcpp vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 vprop vret cp_prop
Xcpi vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 pre cs1 cs0 vcm vint cp_int
.ic v(vint)=0.6
.tran 5p {2e-9 + 2 * period}
.control
set num_threads=1
run
wrdata reset.dat v(ref) v(up) v(dn)
.endc
.end
"""
    run(deck, "reset_width", folder)
    t, v = read_wrdata(folder / "reset.dat", ["ref", "up", "dn"])
    return detector_timing(t, v, float(os.environ["SIGNOFF_VDD"]), 2e-9 + period / 2)


def detector_timing(t, v, vdd, after):
    """Reset width (the wider of the up and dn pulses) and delay from the reference edge to the first
    pulse's start, at the first reference edge after `after`, all at vdd / 2."""
    starts, widths = [], []
    references = edges(t, v["ref"], vdd / 2, "rise", hysteresis=vdd / 10)
    references = references[references > after]
    if not len(references):
        raise MeasureError("no reference edge after the first cycle")
    for node in ("up", "dn"):
        rises = edges(t, v[node], vdd / 2, "rise", hysteresis=vdd / 10)
        falls = edges(t, v[node], vdd / 2, "fall", hysteresis=vdd / 10)
        rises = rises[rises > references[0]]
        if not len(rises):
            raise MeasureError(f"no {node} pulse after the reference edge")
        ends = falls[falls > rises[0]]
        if not len(ends):
            raise MeasureError(f"the {node} pulse does not end")
        starts.append(rises[0])
        widths.append(ends[0] - rises[0])
    return max(widths), min(starts) - references[0]


def split(density):
    """White level and flicker coefficient (density = white + flicker / f) from F_LOW and F_HIGH."""
    low, high = float(density[0]), float(density[-1])
    flicker = max(low - high, 0.0) * F_LOW / (1 - F_LOW / F_HIGH)
    return max(high - flicker / F_HIGH, 0.0), flicker


def row(source, block, path, floor=0.0, pink=0.0, white=0.0, flicker=0.0):
    return {"source": source, "block": block, "path": path, "l_floor": float(floor), "l_pink": float(pink),
            "l_white": float(white), "l_flicker": float(flicker)}


def oscillator_sources(folder, header, band, vint, period_guess, f_out, run_all, beside=()):
    """Kicks for the ramp nodes' sensitivity, then every device's noise at the frozen points and the
    divider's crossing. `run_all` runs (text, name) jobs side by side; the jobs `beside` run with the kicks,
    and their logs are returned last."""
    deck, times = transient_deck(header, band, vint, period_guess)
    texts = run_all([(deck, "kicks"), *beside])
    t, v = read_wrdata(folder / "kicks.dat", list(RAMPS) + SAVED)
    period, shifts, reference, residual = fit_shifts(t, v, times, period_guess)
    kicked = kick_phases(times, reference, period)
    placed = 1
    if coverage_gap(kicked) > COVERAGE_STEPS / KICKS:
        placed = 2
        deck, times = transient_deck(header, band, vint, period)
        run_all([(deck, "kicks")])
        t, v = read_wrdata(folder / "kicks.dat", list(RAMPS) + SAVED)
        period, shifts, reference, residual = fit_shifts(t, v, times, period)
        kicked = kick_phases(times, reference, period)
    gap = coverage_gap(kicked)
    if gap > COVERAGE_STEPS / KICKS:
        raise MeasureError(f"the kicks leave {gap:.3f} of the cycle unsampled on one node after {placed} placings")
    phases, points = frozen_points(t, v, reference, times[0])
    weights = ramp_weights(phases, kicked, shifts, period)

    text, crossing = run_all([(frozen_deck(header, band, vint, points, weights), "frozen"),
                              (crossing_deck(header, band, vint, f_out, limiter_point(t, v, times[0])), "crossing")])
    shares = np.array([printed(text, f"share{k}", POINTS) for k in range(1, 5)])
    if shares.min() < 0.2 or shares.max() > 1.01:
        raise MeasureError(f"held shares of the ramp currents run from {shares.min():.3f} to {shares.max():.3f}")

    # white from the cycle's mean square; flicker from the mean of the root, as the sign is not read
    white, flicker, gains = {}, {}, []
    for index in range(POINTS):
        vectors = read_raw(folder / f"frozen{index}.raw")
        totals = device_totals(vectors)
        check_sum(vectors, totals, f"frozen{index}.raw")
        high = int(np.argmin(np.abs(vectors["frequency"] - F_HIGH)))
        for device, density in totals.items():
            power = density ** 2
            corner = max(power[0] - power[high], 0.0) * F_LOW / (1 - F_LOW / F_HIGH)
            white[device] = white.get(device, 0.0) + max(power[high] - corner / F_HIGH, 0.0) / POINTS
            flicker[device] = flicker.get(device, 0.0) + math.sqrt(corner) / POINTS
        gains.append(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0])
    kv = float(np.mean(gains)) / (2 * math.pi)

    grouped = {}
    for device in white:
        block = block_of(device)
        if block is None:
            continue
        entry = grouped.setdefault(block, [0.0, 0.0])
        entry[0] += white[device]
        entry[1] += flicker[device] ** 2
    scale = 1 / (2 * (2 * math.pi) ** 2)
    rows = [row(block, block, "oscillator", white=power * scale, flicker=corner * scale)
            for block, (power, corner) in sorted(grouped.items())]
    devices = [row(device, block_of(device), "oscillator", white=white[device] * scale,
                   flicker=flicker[device] ** 2 * scale) for device in sorted(white) if block_of(device)]

    swing = float(np.ptp(v["ramp1"][t > SETTLE_S]))
    per_charge = np.concatenate([weights[:, 0], weights[:, 1]])
    figures = {"period_ps": period * 1e12, "kick_fit_residual_ps": residual * 1e12, "ramp_swing_v": swing,
               "isf_rms_rad_per_fc": float(np.sqrt(np.mean(per_charge ** 2))) * 1e-15,
               "isf_dc_rad_per_fc": float(np.mean(per_charge)) * 1e-15, "isf_kv_ghz_per_v": kv / 1e9,
               "hold_share_min": float(shares.min()), "kick_gap": gap, "kick_placings": placed}

    # divider edges: noise at the crossing over the slew there
    jitters = {}
    integrated = printed(crossing, "onoise_total", 2)
    for (name, node), sigma in zip((("limiter", ("xdiv.ck", "xdiv.ckb")), ("shifter", ("clk", None))), integrated):
        signal = v[node[0]] - (v[node[1]] if node[1] else 0.0)
        level = 0.0 if node[1] else float(os.environ["SIGNOFF_VDD"]) / 2
        jitters[name] = sigma / crossing_slew(t, signal, level)
        figures[f"{name}_edge_fs"] = jitters[name] * 1e15
    return rows, figures, kv, jitters, devices, texts[1:]


def crossing_slew(t, signal, level):
    """Median slope (V/s) of the rising crossings of level after settling."""
    times = edges(t, signal, level, "rise", hysteresis=0.05)
    times = times[times > SETTLE_S]
    if len(times) < 3:
        raise MeasureError("too few edges to read a slew")
    slopes = np.interp(times, t[1:], np.diff(signal) / np.diff(t))
    return float(np.median(np.abs(slopes)))


def check_sum(vectors, totals, name):
    """The devices' densities add up to ngspice's own total, so none is missed."""
    listed = np.sqrt(sum(density ** 2 for density in totals.values()))
    total = vectors["onoise_spectrum"]
    if np.any(np.abs(listed - total) > 0.02 * total + 1e-30):
        raise MeasureError(f"{name}: the devices' noise does not add up to the total")


def sources(folder, header, band, vint, kv=None, f_out=2e9, n=20, pumps=None, run_all=None):
    """Table of phase-noise sources at one corner (see model/noise.py for its columns), figures, and the
    oscillator's sources by device.

    kv is the oscillator's gain in Hz/V of vint; without it the gain read from the kicks and the frozen
    points is used for the loop filter's noise. `pumps` is each pump's current at the nominal code
    ({"prop": A, "int": A}) and the detector's reset width (s) where the caller has measured them;
    without it the held pump decks and a detector deck measure them here. `run_all` runs (text, name)
    jobs side by side and returns their logs; without it they run one after another."""
    folder = Path(folder)
    if run_all is None:
        def run_all(jobs):
            return [run(text, name, folder) for text, name in jobs]
    rows, figures, kv_isf, jitters, devices, logs = oscillator_sources(
        folder, header, band, vint, 1 / f_out, f_out, run_all, pump_jobs(header, vint, held=pumps is None))

    # the weighted transfer from vint must give back the oscillator's own gain, or the device noise
    # read through the same weights is not to be trusted
    if kv and not 1 / KV_AGREEMENT < kv_isf / kv < KV_AGREEMENT:
        raise MeasureError(f"gain read through the sensitivity weights is {kv_isf / 1e9:.3g} GHz/V against "
                           f"{kv / 1e9:.3g} GHz/V from the tuning fit")
    if pumps is None:
        icp = held_currents(*logs[:2])
        width, delay = reset_width(folder, header)
        figures["detector_delay_ps"] = delay * 1e12
    else:
        icp, width = pumps
    figures.update({"icp_prop_ua": icp["prop"] * 1e6, "icp_int_ua": icp["int"] * 1e6, "reset_width_ps": width * 1e12})
    rows += pump_rows(folder, icp, width, kv if kv else kv_isf)

    # the feedback edge: limiter and level shifter at the oscillator and half its rate; the TSPC
    # divider's last stage is taken as one more level-shifter edge (same 1.2 V devices), not simulated
    edge = math.sqrt(jitters["limiter"] ** 2 + 2 * jitters["shifter"] ** 2)
    figures["feedback_edge_fs"] = edge * 1e15
    rows.append(row("dividers", "dividers", "input", floor=(2 * math.pi * F_REF * edge) ** 2 / F_REF))
    return rows, figures, devices


# The tune path settles over some 30 ns after a step of vint at slow (a 2 ns delay, then an overshoot),
# and the ring creeps for 20 ns after start, so the gain is read at the end of 30 ns windows.
GAIN_CONTROLS = (0.42, 0.58)
GAIN_WINDOW = 30e-9
GAIN_MEASURED = 6e-9
SETTLED_SHARE = 0.02


def settled_gain(crossings, starts, vdd, target):
    """Control (V) that reaches the target and gain (Hz/V) from the ends of the two control windows;
    each window's two last half-measures must agree within SETTLED_SHARE of the step."""
    ends = [start + GAIN_WINDOW for start in starts]
    halves = [(window_frequency(crossings, end - GAIN_MEASURED, end - GAIN_MEASURED / 2),
               window_frequency(crossings, end - GAIN_MEASURED / 2, end)) for end in ends]
    low, high = (window_frequency(crossings, end - GAIN_MEASURED, end) for end in ends)
    step = high - low
    if step <= 0:
        raise MeasureError(f"the frequency does not rise with the control ({low / 1e9:.4g} to {high / 1e9:.4g} GHz)")
    for (early, late), level in zip(halves, GAIN_CONTROLS):
        if abs(late - early) > SETTLED_SHARE * step:
            raise MeasureError(f"not settled at {level} vdd: {early / 1e9:.4g} then {late / 1e9:.4g} GHz")
    gain = step / ((GAIN_CONTROLS[1] - GAIN_CONTROLS[0]) * vdd)
    return GAIN_CONTROLS[0] * vdd + (target - low) / gain, gain


def gain_deck(folder, band):
    first = 2e-9
    low, high = GAIN_CONTROLS
    body = band_levels(band) + (f"Vctl ctl 0 pwl 0 {{{low}*vdd}} {first + GAIN_WINDOW} {{{low}*vdd}} "
                                f"{first + GAIN_WINDOW + 50e-12} {{{high}*vdd}}\n")
    return oscillator_deck([], folder, f"{first + 2 * GAIN_WINDOW}", body), [first, first + GAIN_WINDOW]


def measured_gain(folder, band, target):
    deck, starts = gain_deck(folder, band)
    run(deck, "gain", folder)
    t, v = read_wrdata(folder / "fit.dat", ["ramp1", "ramp3"])
    crossings = edges(t, v["ramp1"] - v["ramp3"], 0.0, "fall", hysteresis=0.05)
    return settled_gain(crossings, starts, float(os.environ["SIGNOFF_VDD"]), target)


# the loop filter as built (cp_int's three plates) and the crossover; the gain trim scales both pumps together
# to meet K
R_P = 1.95e3
C_P = 6.5e-12
C_I = 45e-12


def trimmed_loop(figures, kv, n):
    """Oscillator and input transfers of the loop model at N, with the pumps' measured currents, reset
    and delay scaled together as the trim does, so that K meets the crossover."""
    try:
        measured = LoopParams(f_ref=F_REF, n=n, kv_prop=kv, kv_int=kv, icp_prop=figures["icp_prop_ua"] * 1e-6,
                              icp_int=figures["icp_int_ua"] * 1e-6, r_p=R_P, c_p=C_P, c_i=C_I,
                              delay=figures["detector_delay_ps"] * 1e-12, reset=figures["reset_width_ps"] * 1e-12)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"no loop from the noise figures: {error!r}") from None
    scale = CROSSOVER / measured.crossover
    p = replace(measured, icp_prop=measured.icp_prop * scale, icp_int=measured.icp_int * scale)
    return (lambda f: error_transfer(p, f)), (lambda f: n * closed_loop(p, f))


def cpu_seconds():
    """CPU of this process and of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def estimate(folder, header, band, vint, kv, pumps, loop, run_all=None):
    """Random jitter through a loop measured elsewhere (LoopParams at the band's N), its table by block,
    the free-running oscillator's phase noise at 1 MHz, the checks of the run and its CPU. Every figure
    is an estimate; the table is written to noise_table.json."""
    import json
    from dataclasses import asdict
    from model.noise import budget, by_block, free_running_dbc

    used = cpu_seconds()
    folder = Path(folder)
    f_out = loop.n * loop.f_ref
    table, figures, devices = sources(folder, header, band, vint, kv, f_out, loop.n, pumps, run_all)
    transfers = (lambda f: error_transfer(loop, f)), (lambda f: loop.n * closed_loop(loop, f))
    rj, shares = budget(table, *transfers, f_out)
    _, by_device = budget(devices, *transfers, f_out)
    result = {"rj_ps": rj}
    for block, value in sorted(by_block(table, shares).items(), key=lambda item: -item[1]):
        result[f"rj_{block.replace(' ', '_')}_ps"] = value
    result["pn_1mhz_dbc"] = free_running_dbc(table, 1e6)
    result.update({f"noise_{name}": figures[name] for name in ("isf_kv_ghz_per_v", "hold_share_min", "kick_gap",
                                                              "kick_placings", "kick_fit_residual_ps",
                                                              "period_ps")})
    (folder / "noise_table.json").write_text(json.dumps({"band": band, "vint": vint, "kv": kv, "rows": table,
                                                         "figures": figures, "loop": asdict(loop),
                                                         "devices": dict(sorted(by_device.items(), key=lambda item: -item[1]))},
                                                        indent=1))
    result["noise_cpu_s"] = cpu_seconds() - used
    return result


def main():
    import argparse
    import json
    from decks import header, tuning_fit
    from model.noise import budget, by_block

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code; with --vint skips the tuning fit")
    parser.add_argument("--vint", type=float)
    parser.add_argument("--kv", type=float, help="oscillator gain in Hz/V from the tuning fit")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    f_out, n = 2e9, 20
    kv = args.kv
    if args.band is None or args.vint is None:
        band, *_ = tuning_fit([], folder, f_out)
        vint, kv = measured_gain(folder, band, f_out)
    else:
        band, vint = args.band, args.vint
    table, figures, devices = sources(folder, header([], folder), band, vint, kv, f_out, n)
    h_osc, h_in = trimmed_loop(figures, kv if kv else figures["isf_kv_ghz_per_v"] * 1e9, n)
    rj, shares = budget(table, h_osc, h_in, f_out)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for block, value in sorted(by_block(table, shares).items(), key=lambda item: -item[1]):
        print(f"rj_{block.replace(' ', '_')}_ps = {value:.4g}")
    print(f"rj_ps = {rj:.4g}")
    _, by_device = budget(devices, h_osc, h_in, f_out)
    by_device = dict(sorted(by_device.items(), key=lambda item: -item[1]))
    (folder / "noise_table.json").write_text(json.dumps({"band": band, "vint": vint, "kv": kv, "rows": table,
                                                         "figures": figures, "devices": by_device}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
