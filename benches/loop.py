#!/usr/bin/env python3
"""Closed loop at one corner: tuning fit, phase reference, then the lock run from the corner's lock state."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import LEVEL, ROOT, SUPPLIES, band_levels, header, run, tuning_fit  # noqa: E402
from measure import MeasureError, edges, lock_drift, phase_errors, read_wrdata, tie_pp  # noqa: E402
from tuning import window_frequency  # noqa: E402

F_REF = 100e6
N = 20
CYCLES = 40
LATE_S = 100e-12
CODE_NOMINAL = 16


def core_deck(models, folder, band, vint, vret, stop, reference="", saved="v(fb)"):
    """The whole core at N = 20 and the nominal pump code, started by `start` with vint and vprop preset."""
    code = "".join(LEVEL.format(name=f"c{bit}", value="{vdd}" if CODE_NOMINAL >> bit & 1 else 0) for bit in range(5))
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
.ic v(xcore.vint)={vint} v(xcore.vprop)={vret}
.tran 2.5p {stop}
.control
set num_threads=1
save {saved}
run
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default="", help="blocks to run as bench models, comma-separated")
    models = [block for block in parser.parse_args().models.split(",") if block]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    target = N * F_REF
    vdd = float(os.environ["SIGNOFF_VDD"])

    # tuning fit on the oscillator and its loads
    band, vint, gain, middle = tuning_fit(models, folder, target)
    print(f"lock_band = {band}")
    print(f"fit_kv_ghz_per_v = {gain / 1e9:.4f}")

    # phase reference: the core runs open, and one refinement of the preset control
    vret = vdd / 2
    for attempt in range(2):
        stop = 40e-9
        run(core_deck(models, folder, band, vint, vret, stop, saved="v(fb) v(outp) v(outn) v(xcore.vret)"), "open", folder)
        t, v = read_wrdata(folder / "core.dat", ["fb", "outp", "outn", "vret"])
        out = edges(t, v["outp"] - v["outn"], 0.0, "rise", hysteresis=0.05)
        frequency = window_frequency(out, stop - 10e-9, stop)
        vret = float(v["vret"][t > stop - 10e-9].mean())
        if attempt == 0:
            vint += (target - frequency) / gain
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    print(f"open_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"lock_vint_v = {vint:.5f}")

    # lock run: the reference starts 100 ps late on an edge of the settled feedback clock
    settled = fb[fb > 20e-9]
    if not len(settled):
        raise MeasureError("the feedback clock has no edge after 20 ns in the open run")
    first = settled[0] + LATE_S
    stop = first + CYCLES / F_REF + 2e-9
    reference = (f"Ven en_s 0 pwl 0 0 {first - 5e-9} 0 {first - 4.95e-9} {{vdd}}\nRen en_s en 1k\n"
                 f"Vrf ref_s 0 pulse(0 {{vdd}} {first - 25e-12} 50p 50p {0.5 / F_REF - 50e-12} {1 / F_REF})\n"
                 f"Rrf ref_s ref 200\n")
    saved = "v(ref) v(fb) v(outp) v(outn) v(xcore.vint) v(xcore.vprop) i(v25) i(v12)"
    text = run(core_deck(models, folder, band, vint, vret, stop, reference, saved), "lock", folder)
    t, v = read_wrdata(folder / "core.dat", ["ref", "fb", "outp", "outn", "vint", "vprop", "i25", "i12"])
    ref = edges(t, v["ref"], vdd / 2, "rise", hysteresis=vdd / 10)
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    errors = phase_errors(ref[ref > first - 1e-9], fb, period=1 / F_REF)
    if len(errors) < CYCLES:
        raise MeasureError(f"{len(errors)} reference cycles measured, {CYCLES} expected")
    last = (t >= ref[-10] - 1e-9)
    out = edges(t, v["outp"] - v["outn"], 0.0, "rise", hysteresis=0.05)
    jitter, period = tie_pp(out[(out >= ref[-10]) & (out <= ref[-1] + 1 / F_REF)])
    # the 2.5 V domain counted at the 3.3 V supply that will feed it through the regulator
    vdd33 = float(os.environ["SIGNOFF_VDD33"])
    power = (-v["i25"][last].mean() * vdd33 - v["i12"][last].mean() * vdd) * 1e3
    seconds = figure(text, "Transient analysis time")
    steps = figure(text, "Accepted timepoints")

    for cycle, error in enumerate(errors, start=1):
        print(f"phase_error_{cycle}_ps = {error * 1e12:.3f}")
    print(f"lock_drift_ps = {lock_drift(errors) * 1e12:.3f}")
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")
    print(f"output_period_ps = {period * 1e12:.4f}")
    print(f"vint_drift_mv = {(v['vint'][last][-1] - v['vint'][0]) * 1e3:.3f}")
    print(f"power_without_ldo_mw = {power:.3f}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_ms_per_step = {seconds / steps * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
