"""The logic's calibration around the real-number models, from the blocks bench's measurements at a corner."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BANDS = 16
PUMP_CODES = (0, 8, 16, 24, 31)
# the specification's tuning range of vint within a band, as shares of vdd12
VINT_RANGE = (0.25, 0.75)
HARNESS_TIMEOUT_S = 600


def tuning_coefficients(blocks):
    """Relative slope and curvature of the frequency in vint - vcm, and the relative slope in vprop - vret,
    averaged over the bands the tune decks ran at.

    Each band's quadratic goes through its frequencies at the two presets and at vcm."""
    controls = np.array([blocks["vpreset_low"], blocks["vcm"], blocks["vpreset_high"]]) - blocks["vcm"]
    if not np.all(np.diff(controls) > 0):
        raise MeasureError(f"the presets do not rise through vcm ({controls + blocks['vcm']})")
    slopes, curvatures, props = [], [], []
    for n, tuning in sorted(blocks["tuning"].items()):
        f = np.array([tuning["f_low"], tuning["f_centre"], tuning["f_high"]], dtype=float)
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise MeasureError(f"N = {n}: tune frequencies must be finite and positive ({f})")
        a2, a1, a0 = np.polyfit(controls, f, 2)
        slopes.append(a1 / a0)
        curvatures.append(a2 / a0)
        props.append(tuning["kv_prop"] / a0)
    if not slopes:
        raise MeasureError("no tune run to take the tuning from")
    return float(np.mean(slopes)), float(np.mean(curvatures)), float(np.mean(props))


def delays(blocks):
    """The dividers' delays, the largest of those measured at each N."""
    return {name: max(tuning[name] for tuning in blocks["tuning"].values())
            for name in ("delay_div2", "delay_cml2cmos", "delay_tspc")}


def parameters(blocks, vdd12, vdd25, band_only=False):
    """The models' parameters, name to value in SI units; without the tuning, the lag and the dividers'
    delays when `band_only`, since band search holds vint at vcm."""
    values = {"f_ref": blocks["f_ref"], "vdd12": vdd12, "vdd25": vdd25}
    for name in ("vcm", "vret", "vpreset_low", "vpreset_mid", "vpreset_high"):
        values[name] = blocks[name]
    values["vint_min"], values["vint_max"] = (share * vdd12 for share in VINT_RANGE)
    if len(blocks["band_frequencies"]) != BANDS:
        raise MeasureError(f"{len(blocks['band_frequencies'])} band frequencies, not {BANDS}")
    for band, frequency in enumerate(blocks["band_frequencies"]):
        values[f"band_f0_{band}"] = frequency
    if not band_only:
        values["tune_a1"], values["tune_a2"], values["tune_p"] = tuning_coefficients(blocks)
        values["lag"] = blocks["lag_prop"]
    for pump in ("cp_prop", "cp_int"):
        for code in PUMP_CODES:
            if code not in blocks[pump]:
                raise MeasureError(f"{pump} is not measured at code {code}")
            values[f"{pump}_code_{code}"] = blocks[pump][code]
    values["pd_gain_prop"] = blocks["pd_gain_prop_ratio"]
    values["pd_gain_int"] = blocks["pd_gain_int_ratio"]
    for name in ("r_p", "c_p", "c_i", "reset", "detector_delay"):
        values[name] = blocks[name]
    if not band_only:
        values.update(delays(blocks))
    for name, value in values.items():
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value!r}")
    return values


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "an unknown commit"
    return f"commit {result.stdout.strip()}" if result.returncode == 0 and result.stdout.strip() else "an unknown commit"


def write_parameters(path, values, corner, view="schematic"):
    """The parameter file: a first line naming the writer and the run, then `name value` lines."""
    lines = [f"# written by benches/blocks.py (python3 benches/blocks.py, the blocks bench of signoff/yucsaw.toml) "
             f"at {revision()}, corner {corner}, {view}"]
    lines += [f"{name} {float(value):.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def sources():
    """The harness, the models and the logic, packages first."""
    files = [ROOT / "tb" / "calibrate.sv"]
    for folder in ("model/rnm", "rtl"):
        files += sorted((ROOT / folder).glob("*.sv"))
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) < 3:
        raise MeasureError(f"the calibration harness lacks {', '.join(missing) or 'its models or logic'}")
    packages = [path for path in files if re.search(r"(?m)^\s*package\s", path.read_text())]
    return packages + [path for path in files if path not in packages]


def compile_harness(folder):
    target = Path(folder) / "calibrate.vvp"
    command = ["iverilog", "-g2012", "-s", "calibrate", "-o", str(target)] + [str(path) for path in sources()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=HARNESS_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"iverilog did not run: {error}") from None
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed on the calibration harness: {result.stderr.strip()[-2000:]}")
    return target


PICKS = ("band", "code", "count_band", "count_low", "count_high", "cal_fail", "lock")


def read_picks(text, band_only=False):
    """The harness's printed picks; every one must be there once, as a whole number."""
    needed = ("band", "count_band", "cal_fail") if band_only else PICKS
    picks = {}
    for name in needed:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"the harness printed {name} {len(found)} times")
        if not re.fullmatch(r"-?\d+", found[0]):
            raise MeasureError(f"the harness printed {name} = {found[0]}")
        picks[name] = int(found[0])
    if not 0 <= picks["band"] < BANDS:
        raise MeasureError(f"the harness picked band {picks['band']}")
    if "code" in picks and not 0 <= picks["code"] < 32:
        raise MeasureError(f"the harness picked code {picks['code']}")
    if picks["cal_fail"] not in (0, 1) or picks.get("lock", 0) not in (0, 1):
        raise MeasureError("cal_fail and lock must be 0 or 1")
    return picks


def calibrate(harness, params, n, band_only=False):
    """Band and code that the logic picks at N around the models with these parameters."""
    command = ["vvp", "-n", str(harness), f"+params={params}", f"+n={n}"] + (["+band_only"] if band_only else [])
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=HARNESS_TIMEOUT_S,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"the calibration harness did not run at N = {n}: {error}") from None
    if result.returncode != 0:
        raise MeasureError(f"the calibration harness failed at N = {n}: "
                           f"{(result.stdout + result.stderr).strip()[-2000:]}")
    return read_picks(result.stdout, band_only)
