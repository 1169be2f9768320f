#!/usr/bin/env python3
"""Phase detector, pumps and transconductors at lock: static phase error, reference spur, Icp R_p."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import LEVEL, SUPPLIES, header, run, tuning_fit  # noqa: E402
from measure import MeasureError, read_wrdata, spur_dbc, tone_amplitude  # noqa: E402

F_REF = 100e6
TARGET_HZ = 2.0e9
CODE_NOMINAL = 16
SETTLE = 2
CYCLES = 6
# a held run's net charge repeats from cycle to cycle once R_p C_p has settled, so three cycles at a
# 20 ps step give the static phase error within 0.2 ps of six at 10 ps (sample 1 at typical), at 40 % of the CPU
HELD_CYCLES = 3
OFFSETS_PS = (-40.0, 40.0)


def controls():
    code = "".join(LEVEL.format(name=f"c{bit}", value="{vdd}" if CODE_NOMINAL >> bit & 1 else 0) for bit in range(5))
    return code + LEVEL.format(name="pre", value=0) + LEVEL.format(name="cs1", value=0) + LEVEL.format(name="cs0", value=0)


def lock_deck(models, folder, offset, vint, held, stop, step, vprop=None):
    """Reference and feedback at 100 MHz, feedback `offset` seconds late, into the detector, pumps and
    transconductors; the oscillator's tune input, held by start, loads the transconductors."""
    hold = (f"Vhold vint_s 0 {vint}\nRhold vint_s vint 1\n" if held else "")
    # vprop starts where a held run settled, so R_p C_p (about 10 ns) has no step to settle from
    preset = f" v(vprop)={vprop}" if vprop is not None else ""
    period = 1 / F_REF
    return f"""* pump at lock
{header(models, folder)}{SUPPLIES}{controls()}
Vref ref_s 0 pulse(0 {{vdd}} {2e-9} 50p 50p {period / 2 - 50e-12} {period})
Rref ref_s ref 200
Vfb fb_s 0 pulse(0 {{vdd}} {2e-9 + offset} 50p 50p {period / 2 - 50e-12} {period})
Rfb fb_s fb 200
Ven en 0 {{vdd}}
Vst st 0 {{vdd}}
Rst st start 1k
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias
Xpfd vdd12 0 ref fb en up upb dn dnb pfd
Xcpp vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 vprop vret cp_prop
Xcpi vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 pre cs1 cs0 vcm vint cp_int
Xgmp vdd25 0 vprop vret bias_gm itune gm_prop
Xgmi vdd25 0 vint vcm bias_gm itune gm_int
Xosc vdd25 0 itune bias_osc start r1 r2 r3 r4 osc_core
{hold}.ic v(vint)={vint}{preset}
.tran {step} {stop}
.control
set num_threads=1
run
wrdata pump.dat v(vprop) v(vret) v(vint) {"i(vhold)" if held else "v(vcm)"}
.endc
.end
"""


def net_current(models, folder, offset, vint):
    """Mean current the integral pump puts into a held vint over whole reference cycles after settling,
    and the mean of vprop over those cycles."""
    stop = 2e-9 + (SETTLE + HELD_CYCLES) / F_REF
    run(lock_deck(models, folder, offset, vint, True, stop, "20p"), "held", folder)
    t, v = read_wrdata(folder / "pump.dat", ["vprop", "vret", "vint", "ihold"])
    window = t >= stop - HELD_CYCLES / F_REF
    # the holding source takes all that the pump delivers
    return mean_current(t, v["ihold"], stop - HELD_CYCLES / F_REF), float(v["vprop"][window].mean())


def icp_rp(models, folder):
    """Proportional pump held up: the voltage across R_p is Icp times R_p."""
    deck = f"""* pump held up
{header(models, folder)}{SUPPLIES}{controls()}
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Xcpp vdd12 0 up upb dn dnb c4 c3 c2 c1 c0 vprop vret cp_prop
.control
set num_threads=1
op
print v(vprop)-v(vret)
.endc
.end
"""
    text = run(deck, "held_up", folder)
    for line in text.splitlines():
        if line.startswith("v(vprop)-v(vret)"):
            return float(line.split("=")[1])
    raise MeasureError("held_up: ngspice printed no voltage across R_p")


# figures

def balanced_offset(offsets, currents):
    """Offset at which the integral pump's net current is zero, on the line through two held runs,
    and that line's slope (current per unit of offset)."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.shape != (2,) or currents.shape != (2,):
        raise MeasureError("two offsets and two net currents are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise MeasureError("offsets and net currents must be finite")
    if offsets[1] == offsets[0]:
        raise MeasureError("the two offsets are equal")
    slope = (currents[1] - currents[0]) / (offsets[1] - offsets[0])
    if slope == 0:
        raise MeasureError("the integral pump does not respond to the phase offset")
    return float(offsets[0] - currents[0] / slope), float(slope)


def mean_current(t, current, start):
    """Charge over the record from `start` on, over the time it spans."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise MeasureError("time and current must be one-dimensional and of one length")
    window = t >= start
    inside = t[window]
    if inside.size < 2 or not inside[-1] > inside[0]:
        raise MeasureError(f"fewer than two points after {start:.4g} s")
    if not np.all(np.isfinite(current[window])):
        raise MeasureError("the held current is not finite")
    charge = np.trapezoid(current[window], inside)
    return charge / (inside[-1] - inside[0])


def reference_spur(t, v, gain, f_ref=F_REF, cycles=CYCLES):
    """Tone at f_ref across R_p (vprop - vret) and on vint over the last cycles, and the spur both give
    through the oscillator's gain."""
    ripple_prop = tone_amplitude(t, v["vprop"] - v["vret"], f_ref, cycles)
    ripple_int = tone_amplitude(t, v["vint"], f_ref, cycles)
    return ripple_prop, ripple_int, spur_dbc([ripple_prop, ripple_int], [gain, gain], f_ref)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default="", help="blocks to run as bench models, comma-separated")
    models = [block for block in parser.parse_args().models.split(",") if block]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # a mismatch sample judges only the static phase error, so it skips the tuning fit, the check of
    # the interpolated offset and the spur, and holds vint at vcm, the middle of its range
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    if sample:
        vint = float(os.environ["SIGNOFF_VDD"]) / 2
    else:
        # the oscillator's gain from its own short run, at the band that reaches 2.0 GHz
        band, vint, gain, _ = tuning_fit(models, folder, TARGET_HZ)

    # offset at which the integral pump's net charge a cycle is zero
    currents = [net_current(models, folder, offset * 1e-12, vint)[0] for offset in OFFSETS_PS]
    offset, slope = balanced_offset(OFFSETS_PS, currents)

    # the static phase error is the detector's: fb late by `offset` balances the pumps
    print(f"spe_signed_ps = {offset:.3f}")
    print(f"spe_ps = {abs(offset):.3f}")
    print(f"net_current_slope_na_per_ps = {slope * 1e9:.4f}")
    print(f"icp_rp_v = {icp_rp(models, folder):.5f}")
    if sample:
        return

    # the pumps at that offset, which also gives vprop's start for the free run
    residual, vprop = net_current(models, folder, offset * 1e-12, vint)
    print(f"residual_current_na = {residual * 1e9:.4f}")

    # ripple on the control nodes at that offset, vint free
    stop = 2e-9 + (SETTLE + CYCLES) / F_REF
    run(lock_deck(models, folder, offset * 1e-12, vint, False, stop, "5p", vprop), "free", folder)
    t, v = read_wrdata(folder / "pump.dat", ["vprop", "vret", "vint", "vcm"])
    ripple_prop, ripple_int, spur = reference_spur(t, v, gain)
    print(f"lock_band = {band}")
    print(f"kv_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ripple_prop_uv = {ripple_prop * 1e6:.3f}")
    print(f"ripple_int_uv = {ripple_int * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
