"""Gain trim: feedback counts at the two vint presets, the target factor, and the pump code that gives it."""

import math

import numpy as np

WINDOW = 1024
PRESET_STEP = 0.3
CODES = 32
CODE_NOMINAL = 16

# design targets of the loop: K = 2 pi 1.37 MHz (rad/s), which with the tune path's lag of 4 to 6 ns gives a
# closed-loop bandwidth near 2 MHz. The counts see Kv of vint; K takes Kv of vprop, 1.055 times it, Icp_p R_p
# at the nominal code, 0.172 V, and the detector's 1.14 times the static pump charge per phase, all as
# measured at typical (blocks bench), so the target Kv/N of vint is K / (0.172 V 1.14 1.055) in Hz/V,
# 41.6 MHz/V, since the 2 pi of the detector and of the oscillator cancel
CROSSOVER = 2 * math.pi * 1.37e6
ICP_RP = 0.172
DETECTOR_GAIN = 1.14
PROP_OVER_INT = 1.055


class TrimError(ValueError):
    """The trim cannot reach its target; calibration fails."""

    def __init__(self, message, code=None, factor=None):
        super().__init__(message)
        self.code = code
        self.factor = factor


def nominal_difference(f_ref, window=WINDOW, step=PRESET_STEP, crossover=CROSSOVER, icp_rp=ICP_RP,
                       detector=DETECTOR_GAIN, prop_over_int=PROP_OVER_INT):
    """Count difference between the presets for the nominal Kv/N of vint."""
    kv_over_n = crossover / (icp_rp * detector * prop_over_int)
    return window * kv_over_n * step / f_ref


def count(frequency, n, f_ref, window=WINDOW):
    """Feedback edges in `window` reference cycles, as a counter sees them from a known phase: whole edges."""
    for name, value in (("frequency", frequency), ("n", n), ("f_ref", f_ref)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {value}")
    return math.floor(window * frequency / (n * f_ref))


def code_transfer(currents):
    """Current at each of the 32 codes from currents measured at some of them, linear between them.

    `currents` maps code to current; codes 0, 16 and 31 must be among them and the currents rise with
    code."""
    if not isinstance(currents, dict) or not currents:
        raise ValueError("the code transfer needs a mapping of code to current")
    codes = sorted(currents)
    if any(isinstance(code, bool) or int(code) != code or not 0 <= code < CODES for code in codes):
        raise ValueError(f"codes must be whole numbers 0 to {CODES - 1}: {codes}")
    for needed in (0, CODE_NOMINAL, CODES - 1):
        if needed not in currents:
            raise ValueError(f"code {needed} is not measured")
    values = np.array([currents[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"currents must be finite and positive: {values}")
    if np.any(np.diff(values) <= 0):
        raise ValueError("the pump current does not rise with code")
    return np.interp(np.arange(CODES), codes, values)


def target_factor(count_low, count_high, nominal):
    """Factor by which the pump current must change to bring Kv/N, seen as a count difference, to nominal."""
    for name, value in (("count_low", count_low), ("count_high", count_high), ("nominal", nominal)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}")
    difference = count_high - count_low
    if difference <= 0:
        raise ValueError(f"the count does not rise from the low preset to the high ({count_low}, {count_high})")
    if nominal <= 0:
        raise ValueError(f"nominal difference {nominal} is not positive")
    return nominal / difference


def trim_code(count_low, count_high, nominal_difference, code_currents):
    """Pump code whose current is nearest the target factor times the nominal code's, and that factor.

    Raises TrimError when the target lies more than half a step beyond either end code."""
    factor = target_factor(count_low, count_high, nominal_difference)
    current = code_transfer(code_currents)
    target = factor * current[CODE_NOMINAL]
    code = int(np.argmin(np.abs(current - target)))
    below = current[0] - (current[1] - current[0]) / 2
    above = current[-1] + (current[-1] - current[-2]) / 2
    if not below <= target <= above:
        raise TrimError(f"the trim saturates: factor {factor:.3f} needs {target / current[CODE_NOMINAL]:.3f} "
                        f"of the nominal current, the code reaches {current[0] / current[CODE_NOMINAL]:.3f} "
                        f"to {current[-1] / current[CODE_NOMINAL]:.3f}", code, factor)
    return code, factor


def code_ratio(code, code_currents):
    """Pump current at `code` over the nominal code's."""
    current = code_transfer(code_currents)
    return float(current[code] / current[CODE_NOMINAL])
