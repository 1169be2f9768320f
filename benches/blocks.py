#!/usr/bin/env python3
"""Every block measured at the corner, the gain trim, and the loop model over N = 16, 18 and 20."""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import calibration  # noqa: E402
import lag  # noqa: E402
from decks import (BANDS, LEVEL, SUPPLIES, band_levels, header as deck_header, oscillator, run,  # noqa: E402
                   run_attempts, solver_options)
from measure import MeasureError, crossings, divide_counts, edges, miscounted, read_wrdata  # noqa: E402
from model.loop import LoopParams, bandwidth_peaking  # noqa: E402
from model.supply import ripple_jitter_pp  # noqa: E402
from model.trim import (CODE_NOMINAL, CROSSOVER, TrimError, code_transfer, count, nominal_difference,  # noqa: E402
                        trim_code)
from tuning import window_frequency  # noqa: E402

F_REF = 100e6
DIVIDES = (16, 18, 20)
CODES = (0, 8, 16, 24, 31)
SEARCH_WINDOW = 256
PROP_STEP = 0.05
OFFSETS_PS = (0.0, -20.0, -5.0, 5.0, 20.0, 0.0)
# one ac sweep, two points a decade from 10 kHz to 100 MHz, so that the deck solves its operating point
# once for the sweep and not once a frequency
RIPPLE_PER_DECADE = 2
RIPPLE_HZ = tuple(10 ** (4 + k / RIPPLE_PER_DECADE) for k in range(4 * RIPPLE_PER_DECADE + 1))
RIPPLE_V = 1e-3
PARALLEL = 2

# band sweep: 3.5 ns a band at 10 ps, two counted, since the lowest band runs near 0.8 GHz at slow; tuning: 7.5 ns to settle and 1.5 ns counted a window,
# since the tune path settles with a time constant near 2.5 ns behind about 1 ns of delay
# tuning at a 5 ps step moved f0 by -0.03 %, Kv by 0.6 % and the bandwidths by 0.4 % from 2.5 ps at typical, for 60 % of the CPU
TUNE_STEP = "5p"
SWEEP_START, SWEEP_WIDTH, SWEEP_COUNTED = 2e-9, 3.5e-9, 2e-9
TUNE_START, TUNE_WIDTH, TUNE_COUNTED = 3e-9, 9e-9, 1.5e-9
DIVIDED_PERIODS = 3


# pure measurements

def figure(text, name):
    """Value that a deck echoed as `name = value`."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        value = float(match[1])
    except ValueError:
        raise MeasureError(f"{name} = {match[1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def pump_current(idle, up, down):
    """Pump current from the output currents held up, held down and idle (positive into the output).

    Up pushes current out of the pump and down draws it in; the mean of the two is the pump's current,
    and each must have its sign."""
    sourced, sunk = up - idle, idle - down
    if not sourced > 0 or not sunk > 0:
        raise MeasureError(f"pump currents have the wrong sign (up {sourced:.4g} A, down {sunk:.4g} A)")
    return (sourced + sunk) / 2


def admittance_rc(frequency, admittance):
    """Parallel R and C from an admittance at one frequency."""
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    if not admittance.real > 0 or not admittance.imag > 0:
        raise MeasureError(f"admittance {admittance:.4g} at {frequency:.4g} Hz is not a lossy capacitor")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def stage_delay(input_edges, output_edges):
    """Median time from the latest input edge to each output edge that follows one."""
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size < 2 or output_edges.size < 2:
        raise MeasureError(f"{input_edges.size} input and {output_edges.size} output edges, at least 2 each")
    latest = np.searchsorted(input_edges, output_edges) - 1
    valid = latest >= 0
    if np.count_nonzero(valid) < 2:
        raise MeasureError("no output edge follows an input edge")
    return float(np.median(output_edges[valid] - input_edges[latest[valid]]))


def detector_gain(offsets, charges):
    """Charge per second of offset near zero and over the widest offsets, from charges at offsets given
    as pairs either side of zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasureError("one finite charge is needed for each offset")
    small = np.min(np.abs(offsets[offsets != 0]))
    wide = np.max(np.abs(offsets))

    def slope(size):
        late = charges[offsets == size].mean()
        early = charges[offsets == -size].mean()
        return (late - early) / (2 * size)

    if not np.any(offsets == small) or not np.any(offsets == -small) or not np.any(offsets == -wide):
        raise MeasureError("offsets must come in pairs either side of zero")
    return slope(small), slope(wide)


def worst_ratio(ratios):
    """The ratio farthest from 1 on a log scale."""
    ratios = np.asarray(list(ratios), dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise MeasureError(f"ratios must be finite and positive: {ratios}")
    return float(ratios[np.argmax(np.abs(np.log(ratios)))])


def nearest_band(frequencies, target, f_ref=F_REF, n=None, window=SEARCH_WINDOW):
    """The band whose count over the search window lies nearest the target's."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    n = n or target / f_ref
    counts = np.floor(window * frequencies / (n * f_ref))
    return int(np.argmin(np.abs(counts - window)))


def control_for(controls, frequencies, target):
    """Control that reaches the target on the quadratic through the measured points."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size != 3 or frequencies.size != 3 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("three points with the frequency rising along the control are needed")
    a, b, c = np.polyfit(controls, frequencies - target, 2)
    roots = np.roots([a, b, c]) if abs(a) > 0 else np.array([-c / b])
    real = roots[np.abs(roots.imag) < 1e-12].real
    if not real.size:
        raise MeasureError("the fit does not reach the target")
    return float(real[np.argmin(np.abs(real - controls[1]))])


def offset_charges(t, current, count, period, first=2e-9):
    """Charge of each offset's second cycle: one period from 2 ns before its reference edge, the
    offsets held two cycles each from the first edge at `first`."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise MeasureError("time and current must be one-dimensional and of one length")
    if count < 1 or not period > 0:
        raise MeasureError("at least one offset and a positive period are needed")
    if t.size == 0 or t[-1] < first + 2 * count * period - 2e-9:
        raise MeasureError("the record ends before the last offset's cycle")
    charges = []
    for index in range(count):
        start = first + (2 * index + 1) * period - 2e-9
        inside = (t >= start) & (t <= start + period)
        charges.append(np.trapezoid(current[inside], t[inside]))
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a held charge is not finite")
    return charges


def pulse_timing(pulses, cycles, period, first=2e-9):
    """Mean width of the detector's pulses and mean delay from each clock edge to its pulse, over the
    given cycles; each entry of `pulses` is (rising edges, falling edges, clock edges) of one output."""
    widths, delays = [], []
    for cycle in cycles:
        t0 = first + cycle * period - 1e-9
        t1 = t0 + period / 2
        for rise, fall, edge in pulses:
            rise, fall, edge = (np.asarray(times, dtype=float) for times in (rise, fall, edge))
            rising = rise[(rise >= t0) & (rise < t1)]
            falling = fall[(fall >= t0) & (fall < t1)]
            clock = edge[(edge >= t0) & (edge < t1)]
            if not (rising.size and falling.size and clock.size):
                raise MeasureError(f"cycle {cycle}: no detector pulse at zero offset")
            widths.append(falling[0] - rising[0])
            delays.append(rising[0] - clock[0])
    if not widths:
        raise MeasureError("no cycle at zero offset")
    return float(np.mean(widths)), float(np.mean(delays))


def gain_ratios(near, wide, static):
    """The detector's wide gain over the pump's static current, and its gain near zero over the wide."""
    values = np.array([near, wide, static], dtype=float)
    if not np.all(np.isfinite(values)) or wide == 0 or static == 0:
        raise MeasureError(f"detector gains {near:.4g} and {wide:.4g} A against {static:.4g} A")
    return wide / static, near / wide


def tune_gains(frequencies, windows):
    """Kv of vint between the low and the high preset, and Kv of vprop from its step against the mean
    of the centre windows either side, which leaves out a linear drift."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (5,) or len(windows) != 5 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("five finite window frequencies are needed")
    f = frequencies
    if windows[4][0] == windows[0][0] or windows[2][1] == windows[1][1]:
        raise MeasureError("the tune windows do not step vint or vprop")
    kv_int = (f[4] - f[0]) / (windows[4][0] - windows[0][0])
    kv_prop = (f[2] - (f[1] + f[3]) / 2) / (windows[2][1] - windows[1][1])
    return float(kv_int), float(kv_prop)


def supply_sensitivity(tune, level, gm, level_dc, kv, f0):
    """df/f per volt of supply: the tune current over gm_int's slope through Kv/f0, less the change of
    dV1 (vdd25 less the level) as a share of dV1."""
    tune = np.asarray(tune, dtype=complex)
    level = np.asarray(level, dtype=complex)
    if tune.shape != level.shape or tune.size == 0:
        raise MeasureError("one dV1 change is needed for each tune current")
    if not (np.all(np.isfinite(tune)) and np.all(np.isfinite(level)) and np.isfinite(gm)
            and math.isfinite(level_dc) and math.isfinite(kv) and math.isfinite(f0)):
        raise MeasureError("ripple currents and gains must be finite")
    if not abs(gm) > 0 or not level_dc > 0:
        raise MeasureError("gm_int carries no signal or the level is not below vdd25")
    if not f0 > 0:
        raise MeasureError("the centre frequency must be positive")
    return tune / gm * kv / f0 - level / level_dc


def model_figures(results):
    """Lowest and highest bandwidth and highest peaking over the (bandwidth, peaking) of each N."""
    results = np.asarray(results, dtype=float)
    if results.ndim != 2 or results.shape[0] == 0 or results.shape[1] != 2 or not np.all(np.isfinite(results)):
        raise MeasureError("one finite bandwidth and peaking is needed for each N")
    return {"bw_min_mhz": min(r[0] for r in results) / 1e6, "bw_max_mhz": max(r[0] for r in results) / 1e6,
            "peaking_db": max(r[1] for r in results)}


def worst_code(codes, nominal=CODE_NOMINAL):
    """The trim code farthest from the nominal."""
    codes = list(codes)
    if not codes:
        raise MeasureError("no trim codes")
    return max(codes, key=lambda code: abs(code - nominal))


def worst_ripple(jitter):
    """Index of the largest jitter."""
    jitter = np.asarray(jitter, dtype=float)
    if jitter.ndim != 1 or jitter.size == 0 or not np.all(np.isfinite(jitter)):
        raise MeasureError("ripple jitter must be a finite list")
    return int(np.argmax(jitter))


# decks

def code_levels(prefix, code):
    return "".join(LEVEL.format(name=f"{prefix}{bit}", value="{vdd}" if code >> bit & 1 else 0) for bit in range(5))


def pins(prefix):
    return " ".join(f"{prefix}{bit}" for bit in (4, 3, 2, 1, 0))


def pumps_deck(header):
    """Both pumps with their outputs held at mid-rail, up, down and idle at each code; the proportional
    pump held up and down into its own R_p; the integral pump's presets."""
    lines = ["* pump currents and presets", header + SUPPLIES,
             "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Vrt rt 0 {vdd/2}"]
    states = {"u": "hi lo lo hi", "d": "lo hi hi lo", "o": "lo hi lo hi"}
    for code in CODES:
        lines.append(code_levels(f"k{code}_", code))
        for state, drive in states.items():
            lines += [f"Vp{state}{code} p{state}{code} 0 {{vdd/2}}",
                      f"Xp{state}{code} vdd12 0 {drive} {pins(f'k{code}_')} p{state}{code} rt cp_prop",
                      f"Vi{state}{code} i{state}{code} 0 {{vdd/2}}",
                      f"Xi{state}{code} vdd12 0 {drive} {pins(f'k{code}_')} lo lo lo cm{state}{code} "
                      f"i{state}{code} cp_int"]
    for state in ("u", "d"):
        lines.append(f"Xr{state} vdd12 0 {states[state]} {pins('k16_')} vp{state} vr{state} cp_prop")
    lines.append(f"Xro vdd12 0 {states['o']} {pins('k16_')} vpo vret cp_prop")
    for name, select in (("low", "lo hi"), ("high", "hi lo"), ("mid", "lo lo")):
        lines.append(f"Xs{name} vdd12 0 {states['o']} {pins('k16_')} hi {select} vcm{name} v{name} cp_int")
    echoes = ["vret = v(vret)", "vcm = v(vcmmid)", "vpreset_low = v(vlow)", "vpreset_high = v(vhigh)",
              "vpreset_mid = v(vmid)", "icp_rp_up = v(vpu) - v(vru)", "icp_rp_down = v(vrd) - v(vpd)"]
    for code in CODES:
        for pump in ("p", "i"):
            for state in states:
                echoes.append(f"{pump}{state}{code} = i(v{pump}{state}{code})")
    control = "\n".join(f"let e{k} = {expression.split(' = ')[1]}\necho \"{expression.split(' = ')[0]} = $&e{k}\""
                        for k, expression in enumerate(echoes))
    return "\n".join(lines) + f"""
.control
set num_threads=1
op
{control}
.endc
.end
"""


def filters_deck(header):
    """Small-signal admittance of R_p parallel C_p between vprop and vret, and of C_i at vint."""
    idle = "lo hi lo hi"
    deck = f"""* loop filter elements
{header}{SUPPLIES}Vhi hi 0 {{vdd}}
Vlo lo 0 0
{code_levels("k", CODE_NOMINAL)}
Xcpp vdd12 0 {idle} {pins("k")} vprop vret cp_prop
Iprop vret vprop dc 0 ac 1
Xcpi vdd12 0 {idle} {pins("k")} lo lo lo vcm vint cp_int
Rint vint vcm 1e9
Iint 0 vint dc 0 ac 1
.control
set num_threads=1
"""
    for name, frequency in (("rp", 1e3), ("cp", 12.6e6), ("ci", 100e3)):
        node = "v(vprop)-v(vret)" if name != "ci" else "v(vint)"
        deck += (f"ac lin 1 {frequency} {frequency}\nlet y = 1/({node})\nlet yr = real(y)\nlet yi = imag(y)\n"
                 f"echo \"{name}_re = $&yr\"\necho \"{name}_im = $&yi\"\n")
    return deck + "rusage everything\n.endc\n.end\n"


def detector_deck(header, vint, vret):
    """Reference at 100 MHz and feedback stepped through the offsets, two cycles each, into the detector
    and both pumps at the nominal code; vint, vprop and vret are held by sources that take the pumps' charge,
so that none of it returns through R_p within the cycle."""
    period = 1 / F_REF
    points = ["0 0"]
    for index, offset in enumerate(OFFSETS_PS):
        for repeat in range(2):
            start = 2e-9 + (2 * index + repeat) * period + offset * 1e-12
            points.append(f"{start:.6e} 0 {start + 50e-12:.6e} {{vdd}} {start + period / 2:.6e} {{vdd}} "
                          f"{start + period / 2 + 50e-12:.6e} 0")
    stop = 2e-9 + 2 * len(OFFSETS_PS) * period
    idle = LEVEL.format(name="pre", value=0) + LEVEL.format(name="cs1", value=0) + LEVEL.format(name="cs0", value=0)
    return f"""* detector gain, reset and delay
{header}.options klu
{SUPPLIES}{code_levels("c", CODE_NOMINAL)}{idle}
Vref ref_s 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12} {period})
Rref ref_s ref 200
Vfb fb_s 0 pwl({" ".join(points)})
Rfb fb_s fb 200
Cw_fb fb 0 20f
Ven en 0 {{vdd}}
Vst st 0 {{vdd}}
Rst st start 1k
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Xpfd vdd12 0 ref fb en up upb dn dnb pfd
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Xcpp vdd12 0 up upb dn dnb {pins("c")} vprop vret cp_prop
Xcpi vdd12 0 up upb dn dnb {pins("c")} pre cs1 cs0 vcm vint cp_int
Xgmp vdd25 0 vprop vret bias_gm itune gm_prop
Xgmi vdd25 0 vint vcm bias_gm itune gm_int
Xosc vdd25 0 itune bias_osc start r1 r2 r3 r4 osc_core
Vhold vint_s 0 {vint}
Rhold vint_s vint 1
Vholdp vprop_s 0 {vret}
Rholdp vprop_s vprop 1
Vholdr vret_s 0 {vret}
Rholdr vret_s vret 1
* quiet between the edges, so the step may grow to 50 ps there
.ic v(vint)={vint}
.tran 5p {stop} 0 50p
.control
set num_threads=1
run
wrdata detector.dat v(ref) v(fb) v(up) v(dn) i(vhold) i(vholdp)
.endc
.end
"""


# the divide by N after the level shifter, as the feedback clock's load
FEEDBACK = """Cw_clk clk 0 4f
Xdivn vdd12 0 clk ns1 ns0 fb div_tspc
Cw_fb fb 0 20f
"""


def oscillator_deck(header, band, divide, body, stop, step, saved, data, references, attempt=(0.0, False, False)):
    """The oscillator with its loads, its dividers and the buffer; vcm and vret at the pumps' own levels
    through 1k, vint and vprop driven as `body` says. `attempt` moves vint at the operating point by a
    little, gone after 0.2 ns, and chooses a plain first iteration and the solver."""
    nsel = divide // 2 - 8
    nudge, first, klu = attempt
    netlist = oscillator(references=references, proportional=True, nudge=nudge, wires=True,
                         half=("half_p", "half_n"), clock=FEEDBACK)
    return f"""* oscillator tuning
{header}{solver_options(first, klu)}
{SUPPLIES}{band_levels(band) if band is not None else ""}{LEVEL.format(name="ns1", value="{vdd}" if nsel >> 1 & 1 else 0)}{LEVEL.format(name="ns0", value="{vdd}" if nsel & 1 else 0)}
{netlist}{body}
.tran {step} {stop}
.control
set num_threads=1
save {saved}
run
wrdata {data} {saved}
.endc
.end
"""


def steps(levels, start, width):
    """PWL through the levels, one a window, with 50 ps between them."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        edge = start + index * width
        points.append(f"{edge:.6e} {levels[index - 1]:.6f} {edge + 50e-12:.6e} {levels[index]:.6f}")
    return "pwl(" + " ".join(points) + ")"


def ripple_deck(header, band, vint, frequencies):
    """Tune path from vdd12 to the oscillator's inputs, and a copy of it driven at vint for gm_int."""
    copies = []
    for copy, supply in (("a", "dc {vdd} ac 1"), ("b", "dc {vdd}")):
        drive = (f"Rhold{copy} hold{copy} vint{copy} 1e9\nVhold{copy} hold{copy} 0 {vint}" if copy == "a"
                 else f"Vdrive{copy} vint{copy} 0 dc {vint} ac 1")
        copies.append(f"""V12{copy} vdd12{copy} 0 {supply}
Xbias{copy} vdd25 vdd12{copy} 0 bias_osc{copy} bias_gm{copy} bias_divider{copy} bias_buffer{copy} vbg{copy} bias
Xcpp{copy} vdd12{copy} 0 lo hi lo hi {pins("k")} vprop{copy} vret{copy} cp_prop
Xcpi{copy} vdd12{copy} 0 lo hi lo hi {pins("k")} lo lo lo vcm{copy} vint{copy} cp_int
{drive}
Cw_vprop{copy} vprop{copy} 0 12f
Cw_vret{copy} vret{copy} 0 12f
Cw_vint{copy} vint{copy} 0 16f
Cw_vcm{copy} vcm{copy} 0 16f
Xgmp{copy} vdd25 0 vprop{copy} vret{copy} bias_gm{copy} itune{copy} gm_prop
Xgmi{copy} vdd25 0 vint{copy} vcm{copy} bias_gm{copy} itune{copy} gm_int
Cw_itune{copy} itune{copy} 0 12f
Vtune{copy} itune{copy} tune{copy} 0
Xosc{copy} vdd25 0 tune{copy} bias_osc{copy} hi ra1{copy} ra2{copy} ra3{copy} ra4{copy} osc_core
Xbank{copy} vdd25 0 ra1{copy} ra2{copy} ra3{copy} ra4{copy} b3 b2 b1 b0 band_bank
""")
    control = ["op", "let itune_dc = i(vtunea)", "let dv1_dc = v(vdd25) - v(xosca.nlev)", 'echo "itune_dc = $&itune_dc"',
               'echo "dv1_dc = $&dv1_dc"']
    control += [f"ac dec {RIPPLE_PER_DECADE} {frequencies[0]:.6g} {frequencies[-1]:.6g}", "let dv1 = -v(xosca.nlev)"]
    for index in range(len(frequencies)):
        control += [f"let f = real(frequency[{index}])", f'echo "f{index} = $&f"']
        for name, vector in (("tune", "i(vtunea)"), ("dv1", "dv1"), ("gm", "i(vtuneb)")):
            control += [f"let r = real({vector}[{index}])", f"let m = imag({vector}[{index}])",
                        f'echo "{name}{index}_re = $&r"', f'echo "{name}{index}_im = $&m"']
    return f"""* vdd12 to the tune input
{header}V25 vdd25 0 {{vdd25}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
{code_levels("k", CODE_NOMINAL)}{band_levels(band)}{"".join(copies)}
.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""


# runs

# a deck that moves vint itself runs without the move, with the sparse solver
ATTEMPT = (0.0, True, False)
KLU_CARD = re.compile(r"(?m)^\.options? klu\n")


class Bench:
    """Runs decks in a folder, two at a time."""

    def __init__(self, folder, header):
        self.folder = Path(folder)
        self.header = header

    def run(self, deck, name):
        """Run a deck text, or deck(ATTEMPT) for a deck that takes the attempt; a deck on KLU runs once
        more on the sparse solver where KLU finds no operating point (the detector deck at fast with
        slow passives)."""
        text = deck(ATTEMPT) if callable(deck) else deck
        tries = [text]
        if KLU_CARD.search(text):
            tries.append(KLU_CARD.sub("", text))
        return run_attempts(lambda attempt: attempt, tries, name, self.folder, runner=run)[0]

    @staticmethod
    def cpu():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    def run_all(self, jobs):
        with ThreadPoolExecutor(PARALLEL) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def measure_pumps(bench):
    text = bench.run(pumps_deck(bench.header), "pumps")
    result = {name: figure(text, name) for name in ("vret", "vcm", "vpreset_low", "vpreset_high",
                                                    "vpreset_mid", "icp_rp_up", "icp_rp_down")}
    for pump, name in (("p", "cp_prop"), ("i", "cp_int")):
        currents = {code: pump_current(figure(text, f"{pump}o{code}"), figure(text, f"{pump}u{code}"),
                                       figure(text, f"{pump}d{code}")) for code in CODES}
        code_transfer(currents)
        result[name] = currents
    return result


def measure_filters(bench):
    text = bench.run(filters_deck(bench.header), "filters")
    values = {}
    for name, frequency in (("rp", 1e3), ("cp", 12.6e6), ("ci", 100e3)):
        values[name] = admittance_rc(frequency, complex(figure(text, f"{name}_re"), figure(text, f"{name}_im")))
    return {"r_p": values["rp"][0], "c_p": values["cp"][1], "c_i": values["ci"][1]}


def measure_detector(bench, pumps):
    """Charge each pump delivers per second of phase offset, against its static current; the reset pulse
    and the detector's delay from its inputs to the pump switches."""
    bench.run(detector_deck(bench.header, pumps["vcm"], pumps["vret"]), "detector")
    t, v = read_wrdata(bench.folder / "detector.dat", ["ref", "fb", "up", "dn", "ihold", "iholdp"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / F_REF
    gains = {}
    for pump, current in (("int", "ihold"), ("prop", "iholdp")):
        charges = offset_charges(t, v[current], len(OFFSETS_PS), period)
        gains[pump] = detector_gain(np.array(OFFSETS_PS) * 1e-12, charges)

    # reset and delays in the zero-offset cycles
    ref = edges(t, v["ref"], vdd / 2, "rise")
    fb = edges(t, v["fb"], vdd / 2, "rise")
    up_rise, up_fall = edges(t, v["up"], vdd / 2, "rise"), edges(t, v["up"], vdd / 2, "fall")
    dn_rise, dn_fall = edges(t, v["dn"], vdd / 2, "rise"), edges(t, v["dn"], vdd / 2, "fall")
    cycles = [2 * k + 1 for k, offset in enumerate(OFFSETS_PS) if offset == 0]
    reset, delay = pulse_timing(((up_rise, up_fall, ref), (dn_rise, dn_fall, fb)), cycles, period)
    figures = {"reset": reset, "detector_delay": delay}
    for pump in ("int", "prop"):
        ratio, zero_ratio = gain_ratios(*gains[pump], pumps[f"cp_{pump}"][CODE_NOMINAL])
        figures[f"pd_gain_{pump}_ratio"] = ratio
        figures[f"pd_gain_{pump}_zero_ratio"] = zero_ratio
    return figures


def sweep_bands(bench, vcm, vret):
    body = f"Vctl ctl 0 {vcm:.6f}\nVctlp ctlp 0 {vret:.6f}\n"
    for bit in range(4):
        period = SWEEP_WIDTH * 2 ** (bit + 1)
        body += (f"Vb{bit} b{bit}_s 0 pulse(0 {{vdd}} {SWEEP_START + SWEEP_WIDTH * 2 ** bit} 500p 500p "
                 f"{period / 2 - 500e-12} {period})\nRb{bit} b{bit}_s b{bit} 1k\n")
    stop = SWEEP_START + BANDS * SWEEP_WIDTH
    bench.run(lambda attempt: oscillator_deck(bench.header, None, 20, body, stop, "10p", "v(ramp1) v(ramp3)",
                                              "sweep.dat", (vcm, vret), attempt), "sweep")
    t, v = read_wrdata(bench.folder / "sweep.dat", ["ramp1", "ramp3"])
    halves = crossings(t, v["ramp1"] - v["ramp3"], 0.05)
    return [window_frequency(halves, SWEEP_START + (k + 1) * SWEEP_WIDTH - SWEEP_COUNTED,
                             SWEEP_START + (k + 1) * SWEEP_WIDTH) / 2 for k in range(BANDS)]


def tune_windows(pumps):
    """(vint, vprop) in each window: the low preset, centre, vprop above vret, centre again, the high
    preset.

    The run starts at the low preset and steps vint by 0.15 V at most, since the tune path settles
    with a time constant near 2.5 ns. vprop's small step stands between two centre windows, so that
    neither the settling tail of a vint step nor the slow drift after start falls into its
    difference."""
    vcm, vret = pumps["vcm"], pumps["vret"]
    return [(pumps["vpreset_low"], vret), (vcm, vret), (vcm, vret + PROP_STEP), (vcm, vret),
            (pumps["vpreset_high"], vret)]


def tune_deck(bench, band, divide, pumps):
    windows = tune_windows(pumps)
    body = (f"Vctl ctl 0 {steps([w[0] for w in windows], TUNE_START, TUNE_WIDTH)}\n"
            f"Vctlp ctlp 0 {steps([w[1] for w in windows], TUNE_START, TUNE_WIDTH)}\n")
    stop = TUNE_START + len(windows) * TUNE_WIDTH
    saved = "v(ramp1) v(ramp3) v(ramp2) v(ramp4) v(half_p) v(half_n) v(clk) v(fb)"
    return (lambda attempt: oscillator_deck(bench.header, band, divide, body, stop, TUNE_STEP, saved,
                                            f"tune{divide}.dat", (pumps["vcm"], pumps["vret"]), attempt),
            f"tune{divide}")


def read_tuning(bench, divide, pumps):
    t, v = read_wrdata(bench.folder / f"tune{divide}.dat",
                       ["ramp1", "ramp3", "ramp2", "ramp4", "half_p", "half_n", "clk", "fb"])
    # ramp3 is ramp1 half a period later, so ramp1 - ramp3 crosses zero every half period either way
    halves = crossings(t, v["ramp1"] - v["ramp3"], 0.05)
    windows = tune_windows(pumps)
    f = [window_frequency(halves, TUNE_START + (k + 1) * TUNE_WIDTH - TUNE_COUNTED,
                          TUNE_START + (k + 1) * TUNE_WIDTH) / 2 for k in range(len(windows))]
    kv_int, kv_prop = tune_gains(f, windows)
    if not kv_int > 0 or not kv_prop > 0:
        raise MeasureError(f"N = {divide}: the frequency does not rise with vint or vprop "
                           f"({kv_int:.4g}, {kv_prop:.4g} Hz/V)")

    # divider delays over the settled part of the centre window
    vdd = float(os.environ["SIGNOFF_VDD"])
    inside = t >= TUNE_START
    t, v = t[inside], {name: values[inside] for name, values in v.items()}
    ring = crossings(t, v["ramp2"] - v["ramp4"], 0.05)
    half = crossings(t, v["half_p"] - v["half_n"], 0.05)
    clk = crossings(t, v["clk"] - vdd / 2, 0.1)
    # the TSPC cells take the rising clock edge, and take longer than half a clock period
    clocked = edges(t, v["clk"], vdd / 2, "rise", 0.1)
    fb = edges(t, v["fb"], vdd / 2, "rise", 0.1)
    delays = stage_delay(ring, half), stage_delay(half, clk), stage_delay(clocked, fb)
    return {"f_centre": f[3], "f_low": f[0], "f_high": f[4], "kv_int": kv_int, "kv_prop": kv_prop,
            "divider_delay": sum(delays), "delay_div2": delays[0], "delay_cml2cmos": delays[1],
            "delay_tspc": delays[2]}


def count_division(bench, divide):
    """Rising clk edges in each complete fb period of the tuning run at N."""
    t, v = read_wrdata(bench.folder / f"tune{divide}.dat",
                       ["ramp1", "ramp3", "ramp2", "ramp4", "half_p", "half_n", "clk", "fb"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clocked = edges(t, v["clk"], vdd / 2, "rise", 0.1)
    fb = edges(t, v["fb"], vdd / 2, "rise", 0.1)
    return divide_counts(clocked, fb, DIVIDED_PERIODS)


def measure_ripple(bench, band, vint, tuning, frequencies=RIPPLE_HZ):
    """df/f per volt of vdd12 at each frequency: the itune path through gm_int's measured slope and the
    oscillator's Kv, and dV1 (vdd25 less the level) as a share of itself."""
    text = bench.run(ripple_deck(bench.header, band, vint, frequencies), "ripple")
    swept = np.array([figure(text, f"f{k}") for k in range(len(frequencies))])
    if not np.allclose(swept, frequencies, rtol=1e-6):
        raise MeasureError(f"the ac sweep ran at {swept} Hz, not at {frequencies}")
    tune = np.array([complex(figure(text, f"tune{k}_re"), figure(text, f"tune{k}_im")) for k in range(len(frequencies))])
    dv1 = np.array([complex(figure(text, f"dv1{k}_re"), figure(text, f"dv1{k}_im")) for k in range(len(frequencies))])
    gm = complex(figure(text, "gm0_re"), figure(text, "gm0_im"))
    level = figure(text, "dv1_dc")
    return supply_sensitivity(tune, dv1, gm, level, tuning["kv_int"], tuning["f_centre"])


# The tune path's lag is measured on vprop, which sets the crossover's phase, and the integral path is
# given the same: the two share the path from itune on, and their lags differed by 0.03, 0.07 and 0.08 ns
# at typical, slow and fast where both were measured (sign-off run at 3a74a18, schematic).
LAG_CONTROLS = ("vprop",)


def measure(folder, header, divides=DIVIDES, ripple=True, lag_controls=LAG_CONTROLS):
    """Every block figure at the corner the header names, tuned at the bands for `divides`."""
    bench = Bench(folder, header)
    pumps = measure_pumps(bench)
    filters = measure_filters(bench)
    used = bench.cpu()
    detector = measure_detector(bench, pumps)
    detector["cpu_detector_s"] = bench.cpu() - used
    used = bench.cpu()
    middle = sweep_bands(bench, pumps["vcm"], pumps["vret"])
    detector["cpu_sweep_s"] = bench.cpu() - used
    blocks = {"f_ref": F_REF, "band_frequencies": middle, **pumps, **filters, **detector}

    # band search by the logic around the models, with vint held at vcm
    used = bench.cpu()
    harness = calibration.compile_harness(bench.folder)
    supplies = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD25"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    searched = bench.folder / "rnm_bands.txt"
    calibration.write_parameters(searched, calibration.parameters(blocks, *supplies, band_only=True), corner)
    bands = {divide: calibration.calibrate(harness, searched, divide, band_only=True)["band"] for divide in divides}
    blocks["bands"] = bands
    blocks["cpu_logic_s"] = bench.cpu() - used

    used = bench.cpu()
    bench.run_all([tune_deck(bench, bands[divide], divide, pumps) for divide in divides])
    blocks["cpu_tuning_s"] = bench.cpu() - used
    used = bench.cpu()
    blocks["tuning"] = tuning = {divide: read_tuning(bench, divide, pumps) for divide in divides}
    blocks["divide_counts"] = {divide: count_division(bench, divide) for divide in divides}

    # the tune path's lag at the lock band
    locked = divides[-1]

    def lag_deck(body, stop, data):
        return lambda attempt: oscillator_deck(bench.header, bands[locked], locked, body, stop, TUNE_STEP, lag.SAVED,
                                               data, (pumps["vcm"], pumps["vret"]), attempt)

    blocks.update(lag.measure(bench, lag_deck, lock_control(blocks, locked), pumps["vret"], lag_controls))
    blocks.setdefault("lag_int", blocks["lag_prop"])
    blocks["cpu_lag_s"] = bench.cpu() - used
    used = bench.cpu()

    # the whole calibration by the logic around the models, now with the tuning, the lag and the delays
    params = bench.folder / "rnm_params.txt"
    calibration.write_parameters(params, calibration.parameters(blocks, *supplies), corner)
    blocks["calibration"] = {divide: calibration.calibrate(harness, params, divide) for divide in divides}
    for divide, picks in blocks["calibration"].items():
        if picks["band"] != bands[divide]:
            raise MeasureError(f"N = {divide}: the logic picks band {picks['band']} with the tuning, and "
                               f"band {bands[divide]} without it")
    blocks["cpu_logic_s"] += bench.cpu() - used
    used = bench.cpu()
    if ripple:
        vint = lock_control(blocks, DIVIDES[-1])
        blocks["ripple_hz"] = np.array(RIPPLE_HZ)
        blocks["ripple_df_per_v"] = measure_ripple(bench, bands[DIVIDES[-1]], vint, tuning[DIVIDES[-1]])
    blocks["cpu_ripple_s"] = bench.cpu() - used
    blocks["cpu_s"] = bench.cpu()
    return blocks


# trim and model

def counts(blocks, n):
    tuning = blocks["tuning"][n]
    return count(tuning["f_low"], n, blocks["f_ref"]), count(tuning["f_high"], n, blocks["f_ref"])


def python_trim(blocks, n):
    """The trim emulated on the tune decks' frequencies through the measured code transfer, kept as a check
    on the logic's code; raises TrimError where it saturates."""
    low, high = counts(blocks, n)
    return trim_code(low, high, nominal_difference(blocks["f_ref"]), blocks["cp_prop"])


def trim(blocks, n):
    """The pump code the logic picks at N; raises TrimError, with that code, where its calibration fails."""
    picks = blocks["calibration"][n]
    if picks["cal_fail"]:
        raise TrimError(f"N = {n}: the logic's calibration fails (band {picks['band']}, counts "
                        f"{picks['count_low']} and {picks['count_high']}, code {picks['code']})", picks["code"])
    return picks["code"]


def lock_control(blocks, n):
    """The vint that reaches n f_ref at the band calibration picks for N."""
    tuning = blocks["tuning"][n]
    controls = [blocks["vpreset_low"], blocks["vcm"], blocks["vpreset_high"]]
    frequencies = [tuning["f_low"], tuning["f_centre"], tuning["f_high"]]
    return control_for(controls, frequencies, n * blocks["f_ref"])


def presets(blocks, n):
    """Band and pump code as the logic picks them, and the vint that reaches n f_ref at that band; raises
    TrimError where the logic's calibration fails."""
    return {"band": blocks["bands"][n], "code": trim(blocks, n), "vint": lock_control(blocks, n)}


def loop_params(blocks, n, code):
    """The loop at N and pump code; each pump's current is scaled by the charge per phase it delivered
    behind the detector against its static current, and each path carries the tune path's lag measured at
    the lock band."""
    tuning = blocks["tuning"][n]
    return LoopParams(f_ref=blocks["f_ref"], n=n, kv_prop=tuning["kv_prop"], kv_int=tuning["kv_int"],
                      icp_prop=float(code_transfer(blocks["cp_prop"])[code]) * blocks["pd_gain_prop_ratio"],
                      icp_int=float(code_transfer(blocks["cp_int"])[code]) * blocks["pd_gain_int_ratio"],
                      r_p=blocks["r_p"], c_p=blocks["c_p"], c_i=blocks["c_i"],
                      delay=tuning["divider_delay"] + blocks["detector_delay"], reset=blocks["reset"],
                      lag_prop=blocks["lag_prop"], lag_int=blocks["lag_int"])


def loop_figures(blocks):
    """Untrimmed and trimmed K over N, the codes, and the model's bandwidth and peaking after trim."""
    figures = {}
    untrimmed, trimmed, codes, failed = {}, {}, {}, None
    for n in DIVIDES:
        untrimmed[n] = loop_params(blocks, n, CODE_NOMINAL).crossover / CROSSOVER
        try:
            codes[n] = trim(blocks, n)
        except TrimError as error:
            failed = failed or str(error)
            codes[n] = error.code
        trimmed[n] = loop_params(blocks, n, codes[n]).crossover / CROSSOVER
        picks = blocks["calibration"][n]
        figures[f"count_low_n{n}"], figures[f"count_high_n{n}"] = picks["count_low"], picks["count_high"]
        figures[f"count_band_n{n}"] = picks["count_band"]
        figures[f"logic_lock_n{n}"] = picks["lock"]
        figures[f"trim_code_n{n}"] = codes[n]

        # the python emulation, printed beside the logic's picks
        low, high = counts(blocks, n)
        figures[f"python_count_low_n{n}"], figures[f"python_count_high_n{n}"] = low, high
        figures[f"python_band_n{n}"] = nearest_band(blocks["band_frequencies"], n * blocks["f_ref"], n=n)
        try:
            figures[f"python_trim_code_n{n}"], figures[f"trim_factor_n{n}"] = python_trim(blocks, n)
        except TrimError as error:
            figures[f"python_trim_code_n{n}"], figures[f"trim_factor_n{n}"] = error.code, error.factor
        figures[f"trim_code_gap_n{n}"] = codes[n] - figures[f"python_trim_code_n{n}"]
    figures["k_untrimmed_ratio"] = worst_ratio(untrimmed.values())
    figures["k_trimmed_ratio"] = worst_ratio(trimmed.values())
    figures["trim_code"] = worst_code(codes.values())
    model = model_figures([bandwidth_peaking(loop_params(blocks, n, codes[n])) for n in DIVIDES])
    if failed:
        # calibration fails, so the loop never closes: the model's figures are printed under other names
        figures.update({f"saturated_{name}": value for name, value in model.items()})
    else:
        figures.update(model)
    return figures, failed


def ripple_figures(blocks):
    p = loop_params(blocks, DIVIDES[-1], presets(blocks, DIVIDES[-1])["code"])
    jitter = ripple_jitter_pp(p, blocks["ripple_hz"], blocks["ripple_df_per_v"], RIPPLE_V)
    worst = worst_ripple(jitter)
    return {"vdd12_ripple_pp_ps": jitter[worst] * 1e12, "vdd12_ripple_worst_mhz": blocks["ripple_hz"][worst] / 1e6,
            **{f"vdd12_df_ppm_per_mv_{f / 1e3:g}k": abs(s) * 1e3 for f, s in
               zip(blocks["ripple_hz"], blocks["ripple_df_per_v"])}}


def division_figures(blocks):
    """One flag a divide ratio, set where every fb period held N/2 clk edges, and the periods counted;
    a message naming the ratios that miscounted, or None."""
    figures, wrong = {}, []
    for n, counts in blocks["divide_counts"].items():
        bad = miscounted(counts, n // 2)
        figures[f"divide_count_ok_n{n}"] = int(bad == 0)
        figures[f"divide_periods_n{n}"] = len(counts)
        if bad:
            wrong.append(f"N = {n}: {bad} of {len(counts)} fb periods without {n // 2} clk edges "
                         f"(counts {' '.join(str(count) for count in counts)})")
    return figures, "; ".join(wrong) or None


def block_figures(blocks):
    figures = {"vcm_v": blocks["vcm"], "vret_v": blocks["vret"], "vpreset_low_v": blocks["vpreset_low"],
               "vpreset_high_v": blocks["vpreset_high"], "r_p_kohm": blocks["r_p"] / 1e3,
               "c_p_pf": blocks["c_p"] * 1e12, "c_i_pf": blocks["c_i"] * 1e12,
               "icp_rp_v": (blocks["icp_rp_up"] + blocks["icp_rp_down"]) / 2,
               "reset_ps": blocks["reset"] * 1e12, "detector_delay_ps": blocks["detector_delay"] * 1e12,
               **{name: blocks[name] for name in ("pd_gain_int_ratio", "pd_gain_int_zero_ratio",
                                                  "pd_gain_prop_ratio", "pd_gain_prop_zero_ratio")}}
    for pump in ("cp_prop", "cp_int"):
        for code, current in blocks[pump].items():
            figures[f"{pump}_code{code}_ua"] = current * 1e6
    for band, frequency in enumerate(blocks["band_frequencies"]):
        figures[f"band{band}_ghz"] = frequency / 1e9
    for n, tuning in blocks["tuning"].items():
        figures[f"band_n{n}"] = blocks["bands"][n]
        figures[f"f0_n{n}_ghz"] = tuning["f_centre"] / 1e9
        figures[f"kv_int_n{n}_ghz_per_v"] = tuning["kv_int"] / 1e9
        figures[f"kv_prop_n{n}_ghz_per_v"] = tuning["kv_prop"] / 1e9
        figures[f"divider_delay_n{n}_ps"] = tuning["divider_delay"] * 1e12
    if "lag_prop_response" in blocks:
        figures.update(lag.figures(blocks))
    return figures


def jitter_figures(folder, header, blocks, n=DIVIDES[-1]):
    """The noise bench's estimate at N's band and lock control, through the trimmed loop of these
    measurements, its decks run in the bench's pool."""
    from model.noise import NoiseTableError
    from noise import estimate

    tuning = blocks["tuning"][n]
    pumps = {"prop": blocks["cp_prop"][CODE_NOMINAL], "int": blocks["cp_int"][CODE_NOMINAL]}, blocks["reset"]
    loop = loop_params(blocks, n, presets(blocks, n)["code"])
    # a failed noise deck leaves rj_ps unprinted, so that its row fails and the bench's other rows keep
    # their values
    try:
        figures = estimate(folder, header, blocks["bands"][n], lock_control(blocks, n), tuning["kv_int"], pumps,
                           loop, Bench(folder, header).run_all)
    except (MeasureError, NoiseTableError) as error:
        print(f"blocks: no random-jitter estimate, {error}", file=sys.stderr)
        return {}
    print("blocks: rj_ps, rj_<block>_ps and pn_1mhz_dbc are estimates, from the impulse sensitivity and "
          ".noise at points frozen across one cycle", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default="", help="blocks to run as bench models, comma-separated")
    parser.add_argument("--estimates", action="store_true",
                        help="also the random-jitter estimate (outside CI)")
    args = parser.parse_args()
    models = [block for block in args.models.split(",") if block]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = deck_header(models, folder)
    # the random-jitter runs outside CI also measure vint's lag, as a check on the shared one
    blocks = measure(folder, header, lag_controls=("vint", "vprop") if args.estimates else LAG_CONTROLS)
    figures = block_figures(blocks)
    loop, failed = loop_figures(blocks)
    figures.update(loop)
    division, miscounts = division_figures(blocks)
    figures.update(division)
    if not failed:
        figures.update(ripple_figures(blocks))
        if args.estimates:
            figures.update(jitter_figures(folder, header, blocks))
    figures.update({name: blocks[name] for name in ("cpu_detector_s", "cpu_sweep_s", "cpu_logic_s", "cpu_tuning_s",
                                                     "cpu_ripple_s", "cpu_s")})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if miscounts:
        print(f"blocks: the divider miscounts, {miscounts}", file=sys.stderr)
    if failed:
        print(f"blocks: calibration fails, {failed}", file=sys.stderr)
    if miscounts or failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
