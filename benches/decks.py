"""Decks shared by the benches: kit header, cell netlists, the oscillator with its loads, and runs that
retry a failed operating point."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, crossings, read_wrdata
from tuning import window_frequency

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "benches" / "models"
BANDS = 16

SUPPLIES = """V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd}
"""

# a 1.2 V logic level through the resistance of its driver
LEVEL = "V{name} {name}_s 0 {value}\nR{name} {name}_s {name} 1k\n"


def run_deck(deck_text, name, folder):
    """Write and run one ngspice deck as it stands; fail on any error or abort."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        # line-buffered, or a note on stderr can land inside a printed number
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = re.findall(r"(?m)^(?:Error|ERROR)\b.*|.*\b(?:aborted|Timestep too small)\b.*", text)
    if done.returncode or bad:
        raise MeasureError(f"{deck.name}: {bad[0].strip() if bad else 'ngspice exit ' + str(done.returncode)}")
    return text


# operating points
# A plain Newton run from zero fails on most of these decks: bias's Q2 (Nx=8) takes the whole start-up
# current on the first iteration and its self-heating node receives NaN. ngspice then steps gmin and
# the sources, and, where both fail, runs a transient of 10 us as its last resort, which took minutes on
# the bigger decks. Every deck runs with that last resort off and the iteration limits set, so that an
# operating point that the steps cannot reach fails at once with ngspice's reason. Node sets taken from
# the deck's own converged op did not converge with Newton alone (100 to 1000 iterations at typical, and
# at fast and 125 C), so they are not used.
NEWTON_LIMIT = 100
FINER_GMIN = 3
STEP_LIMIT = 50
# optran: Newton first (0 leaves noopiter off), dynamic gmin and source stepping on, no transient run
STEPS = "optran 0 1 1 0 0 0"
LIMITS = f".options itl1={NEWTON_LIMIT} itl2={STEP_LIMIT}\n"
CONTROL = re.compile(r"(?im)^\.control\b[^\n]*\n")


def bounded(deck_text, finer=False):
    """The deck with the iteration limits and the operating point's steps set in its control section;
    `finer` steps gmin by a factor of 3 in place of 10."""
    if not CONTROL.search(deck_text):
        raise MeasureError("the deck has no control section")
    limits = LIMITS.replace("\n", f" gminfactor={FINER_GMIN}\n") if finer else LIMITS
    return CONTROL.sub(lambda line: f"{limits}{line[0]}{STEPS}\n", deck_text, count=1)


def run(deck_text, name, folder):
    """Run a deck with its operating point bounded as above, and once more with finer gmin steps where
    the steps found none (the pump bench's held deck in three of ten mismatch samples at typical)."""
    try:
        return run_deck(bounded(deck_text), name, folder)
    except MeasureError:
        if not operating_point_failed(folder, name):
            raise
    return run_deck(bounded(deck_text, finer=True), name, folder)


# ngspice's words for a failed operating point, looked for in the whole log
OP_FAILED = ("operating point could not be simulated", "Transient op failed")


def operating_point_failed(folder, name):
    log = folder / f"{name}.log"
    return log.exists() and any(sign in log.read_text(errors="replace") for sign in OP_FAILED)


def run_attempts(deck, attempts, name, folder, runner=run):
    """Run deck(attempt) for each attempt in turn until one finds its operating point; any other failure
    ends the run. Returns the log, the attempt that held and how many were run."""
    last = None
    for tries, attempt in enumerate(attempts, start=1):
        try:
            return runner(deck(attempt), name, folder), attempt, tries
        except MeasureError as error:
            if not operating_point_failed(folder, name):
                raise
            last = error
    raise MeasureError(f"{name}: no operating point in {len(attempts)} attempts: {last}")


def solver_options(first, klu):
    """The .options card for a plain first iteration or gmin stepping straight away, and KLU or the
    sparse solver; empty for ngspice's defaults."""
    chosen = [option for option, wanted in (("klu", klu), ("noopiter", not first)) if wanted]
    return ".options " + " ".join(chosen) if chosen else ""


def header(models, folder):
    """Kit models and corner, cell netlists, and bench models that stand in for cells where asked.

    A cell that a bench model replaces is taken out of the netlist, so each name has one definition."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    if models:
        files = [MODELS / f"{block}.spice" for block in models]
        replaced = {name.lower() for file in files for name in re.findall(r"(?im)^\.subckt\s+(\S+)", file.read_text())}
        kept = re.sub(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n?",
                      lambda cell: "" if cell[1].lower() in replaced else cell[0], netlist.read_text())
        netlist = folder / "cells_kept.spice"
        netlist.write_text(kept)
        lines += [f".include {file}" for file in files]
    lines.append(f".include {netlist}")
    return "\n".join(lines) + "\n"


def band_levels(code):
    return "".join(LEVEL.format(name=f"b{bit}", value="{vdd}" if code >> bit & 1 else 0) for bit in range(4))


LADDERS = """Rvr1 vdd12 vret 10k
Rvr2 vret 0 10k
Cvr vret 0 10p
Rvc1 vdd12 vcm 10k
Rvc2 vcm 0 10k
Cvc vcm 0 10p
"""

BIAS_WIRES = """Cw_bosc bias_osc 0 20f
Cw_bgm bias_gm 0 20f
Cw_bdiv bias_divider 0 20f
Cw_bbuf bias_buffer 0 20f
"""


def oscillator(control="", bands="", references=None, proportional=False, nudge=None, start=True, wires=False,
               bias_wires=False, half=("dp", "dn"), clock="Cclk clk 0 5f\n"):
    """The oscillator with its loads: bias, both transconductors, the ring and its band bank, the divide
    by 2 and its level shifter into `clock`, and the buffer into 100f.

    `control` drives ctl, which reaches vint through 1k, and `nudge`, where given, moves vint by that
    much until 0.2 ns. vcm and vret come from ladders off vdd12, or from sources at `references`
    (vcm, vret) through 1k. vprop is tied to vret, or with `proportional` driven from ctlp through 1k.
    `bands` and the start pulse come before the ring, and `wires` adds the estimated wire loads."""
    def wire(node, value):
        return f"Cw_{node} {node} 0 {value}\n" if wires else ""

    text = "Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias\n"
    text += BIAS_WIRES if bias_wires else ""

    # references
    if references is None:
        text += LADDERS + wire("vret", "12f") + wire("vcm", "16f")
    else:
        vcm, vret = references
        text += (f"Vcm vcm_s 0 {vcm:.6f}\nRcm vcm_s vcm 1k\n{wire('vcm', '16f')}"
                 f"Vret vret_s 0 {vret:.6f}\nRret vret_s vret 1k\n{wire('vret', '12f')}")

    # tune path
    text += control
    if nudge is None:
        text += "Rctl ctl vint 1k\n"
    else:
        text += f"Vnudge ctl ctl_n pwl(0 {nudge} 0.2n 0)\nRint ctl_n vint 1k\n"
    text += wire("vint", "16f") if wires else "Cint vint 0 50f\n"
    if proportional:
        text += (f"Rprop ctlp vprop 1k\n{wire('vprop', '12f')}Xgmp vdd25 0 vprop vret bias_gm itune gm_prop\n"
                 "Xgmi vdd25 0 vint vcm bias_gm itune gm_int\n")
    else:
        text += "Xgp vdd25 0 vret vret bias_gm itune gm_prop\nXgi vdd25 0 vint vcm bias_gm itune gm_int\n"
    text += wire("itune", "12f") + bands
    if start:
        text += "Vst st 0 pwl 0 {vdd} 0.5n {vdd} 0.55n 0\nRst st start 1k\n"

    # ring and loads
    p, n = half
    return text + f"""Xosc vdd25 0 itune bias_osc start ramp1 ramp2 ramp3 ramp4 osc_core
Xbank vdd25 0 ramp1 ramp2 ramp3 ramp4 b3 b2 b1 b0 band_bank
Cw1 ramp1 0 45f
Cw2 ramp2 0 45f
Cw3 ramp3 0 45f
Cw4 ramp4 0 46f
Xdiv vdd25 0 ramp2 ramp4 bias_divider {p} {n} div2_cml
{wire(p, "6f")}{wire(n, "6f")}Xc2c vdd12 0 {p} {n} clk cml2cmos
{clock}Xbuf vdd25 0 ramp1 ramp3 bias_buffer outp outn buf_cml
Cop outp 0 100f
Con outn 0 100f
"""


def oscillator_deck(models, folder, windows, body, step="10p"):
    """The oscillator with its loads, the control input stepping as `body` says."""
    return f"""* tuning fit
{header(models, folder)}{SUPPLIES}
{oscillator()}{body}
.tran {step} {windows}
.control
set num_threads=1
run
wrdata fit.dat v(ramp1) v(ramp3)
.endc
.end
"""


def window_frequencies(folder, starts, width, measured):
    """Frequency in the last `measured` seconds of each window; ramp3 is ramp1 half a period later, so
    ramp1 - ramp3 crosses zero every half period, which keeps three crossings in a window down to 1 GHz."""
    t, v = read_wrdata(folder / "fit.dat", ["ramp1", "ramp3"])
    halves = crossings(t, v["ramp1"] - v["ramp3"], 0.05)
    return [window_frequency(halves, start + width - measured, start + width) / 2 for start in starts]


def run_fit(deck, name, folder):
    """A fit deck at a 10 ps largest step, and again at 2.5 ps where the ring's start meets the
    time-step floor (osc_core's Qdu1 at 125 C and low supplies)."""
    try:
        return run(deck("10p"), name, folder)
    except MeasureError as error:
        if "Timestep too small" not in str(error):
            raise
        return run(deck("2.5p"), name, folder)


def tuning_fit(models, folder, target):
    """The band whose middle control lies nearest the target, and the control that reaches it."""
    first, width = 2e-9, 4e-9
    body = "Vctl ctl 0 {vdd/2}\n"
    for bit in range(4):
        period = width * 2 ** (bit + 1)
        body += (f"Vb{bit} b{bit}_s 0 pulse(0 {{vdd}} {first + width * 2 ** bit} 500p 500p "
                 f"{period / 2 - 500e-12} {period})\nRb{bit} b{bit}_s b{bit} 1k\n")
    run_fit(lambda step: oscillator_deck(models, folder, f"{first + BANDS * width}", body, step), "fit_bands", folder)
    middle = window_frequencies(folder, [first + k * width for k in range(BANDS)], width, 3e-9)
    band = min(range(BANDS), key=lambda code: abs(middle[code] - target))

    # two control points either side of the middle at that band
    controls = (0.42, 0.58)
    width = 8e-9
    body = band_levels(band) + (f"Vctl ctl 0 pwl 0 {{{controls[0]}*vdd}} {first + width} {{{controls[0]}*vdd}} "
                                f"{first + width + 50e-12} {{{controls[1]}*vdd}}\n")
    run_fit(lambda step: oscillator_deck(models, folder, f"{first + 2 * width}", body, step), "fit_control", folder)
    low, high = window_frequencies(folder, [first, first + width], width, 4e-9)
    vdd = float(os.environ["SIGNOFF_VDD"])
    gain = (high - low) / ((controls[1] - controls[0]) * vdd)
    control = controls[0] * vdd + (target - low) / gain
    return band, control, gain, middle
