"""Decks shared by the loop and pump benches: kit header, cell netlists, the oscillator with its loads."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError, edges, read_wrdata
from tuning import window_frequency

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "benches" / "models"
BANDS = 16

SUPPLIES = """V25 vdd25 0 {vdd25}
V12 vdd12 0 {vdd}
"""

# a 1.2 V logic level through the resistance of its driver
LEVEL = "V{name} {name}_s 0 {value}\nR{name} {name}_s {name} 1k\n"


def run(deck_text, name, folder):
    """Write and run one ngspice deck; fail on any error or abort."""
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
    lines += [f".include {netlist}", ".option rshunt=1e10 reltol=1e-4 method=gear"]
    return "\n".join(lines) + "\n"


def band_levels(code):
    return "".join(LEVEL.format(name=f"b{bit}", value="{vdd}" if code >> bit & 1 else 0) for bit in range(4))


def oscillator_deck(models, folder, windows, body):
    """The oscillator with its loads, the control input stepping as `body` says."""
    return f"""* tuning fit
{header(models, folder)}{SUPPLIES}
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Rvr1 vdd12 vret 10k
Rvr2 vret 0 10k
Cvr vret 0 10p
Rvc1 vdd12 vcm 10k
Rvc2 vcm 0 10k
Cvc vcm 0 10p
Rctl ctl vint 1k
Cint vint 0 50f
Xgp vdd25 0 vret vret bias_gm itune gm_prop
Xgi vdd25 0 vint vcm bias_gm itune gm_int
Vst st 0 pwl 0 {{vdd}} 0.5n {{vdd}} 0.55n 0
Rst st start 1k
Xosc vdd25 0 itune bias_osc start ramp1 ramp2 ramp3 ramp4 osc_core
Xbank vdd25 0 ramp1 ramp2 ramp3 ramp4 b3 b2 b1 b0 band_bank
Cw1 ramp1 0 8f
Cw2 ramp2 0 8f
Cw3 ramp3 0 8f
Cw4 ramp4 0 8f
Xdiv vdd25 0 ramp2 ramp4 bias_divider dp dn div2_cml
Xc2c vdd12 0 dp dn clk cml2cmos
Cclk clk 0 5f
Xbuf vdd25 0 ramp1 ramp3 bias_buffer outp outn buf_cml
Cop outp 0 100f
Con outn 0 100f
{body}
.tran 10p {windows}
.control
set num_threads=1
run
wrdata fit.dat v(ramp1) v(ramp3)
.endc
.end
"""


def window_frequencies(folder, starts, width, measured):
    t, v = read_wrdata(folder / "fit.dat", ["ramp1", "ramp3"])
    crossings = edges(t, v["ramp1"] - v["ramp3"], 0.0, "fall", hysteresis=0.05)
    return [window_frequency(crossings, start + width - measured, start + width) for start in starts]


def tuning_fit(models, folder, target):
    """The band whose middle control lies nearest the target, and the control that reaches it."""
    first, width = 2e-9, 4e-9
    body = "Vctl ctl 0 {vdd/2}\n"
    for bit in range(4):
        period = width * 2 ** (bit + 1)
        body += (f"Vb{bit} b{bit}_s 0 pulse(0 {{vdd}} {first + width * 2 ** bit} 500p 500p "
                 f"{period / 2 - 500e-12} {period})\nRb{bit} b{bit}_s b{bit} 1k\n")
    run(oscillator_deck(models, folder, f"{first + BANDS * width}", body), "fit_bands", folder)
    middle = window_frequencies(folder, [first + k * width for k in range(BANDS)], width, 3e-9)
    band = min(range(BANDS), key=lambda code: abs(middle[code] - target))

    # two control points either side of the middle at that band
    controls = (0.42, 0.58)
    width = 8e-9
    body = band_levels(band) + (f"Vctl ctl 0 pwl 0 {{{controls[0]}*vdd}} {first + width} {{{controls[0]}*vdd}} "
                                f"{first + width + 50e-12} {{{controls[1]}*vdd}}\n")
    run(oscillator_deck(models, folder, f"{first + 2 * width}", body), "fit_control", folder)
    low, high = window_frequencies(folder, [first, first + width], width, 4e-9)
    vdd = float(os.environ["SIGNOFF_VDD"])
    gain = (high - low) / ((controls[1] - controls[0]) * vdd)
    control = controls[0] * vdd + (target - low) / gain
    return band, control, gain, middle
