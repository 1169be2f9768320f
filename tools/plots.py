#!/usr/bin/env python3
"""Plots for the documents: tuning curves and the lock transient, from a sign-off run's bench folders."""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import LoopParams, step_response  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def tuning(run, out):
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = run / "spec" / "osc" / corner / "post.log"
        if not log.exists():
            axis.set_title(f"{corner}: not run")
            continue
        values = figures(log)
        for band in range(16):
            axis.plot([0.3, 0.9], [values[f"band{band}_low_ghz"], values[f"band{band}_high_ghz"]],
                      color=plt.cm.viridis(band / 15), linewidth=1)
        axis.axhspan(1.5, 2.1, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vint (V)")
    axes[0].set_ylabel("frequency (GHz)")
    fig.suptitle("Oscillator bands 0 (top) to 15, schematic; grey: 1.5 to 2.1 GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=80)


def lock(run, out):
    folder = run / "spec" / "loop" / "typical"
    cycle, late, change = np.loadtxt(folder / "trajectory.csv", delimiter=",", skiprows=1, unpack=True)
    values = figures(folder / "command.log")
    params = LoopParams(**json.loads((folder / "loop_params.json").read_text()))
    # the model as the bench compares it, with the settled frequency offset it was given
    model = step_response(params, values["model_step_ps"] * 1e-12, len(cycle), values["model_shift_khz"] * 1e3)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(cycle, late, ".-", label="settling run")
    upper.plot(cycle, model["phase_error"] * 1e12 + values["static_offset_ps"], label="model")
    upper.set_ylabel("ref late (ps)")
    upper.legend(fontsize=8)
    upper.grid(True)
    lower.plot(cycle, change / 1e3, ".-", label="settling run")
    lower.plot(cycle, model["vint"] * 1e3, label="model")
    lower.set_ylabel("vint change (mV)")
    lower.set_xlabel("reference cycle")
    lower.grid(True)
    fig.suptitle(f"Lock at typical after the reference steps {late[0]:.0f} ps late: the settling run (ring and\n"
                 f"dividers as fitted models, the rest schematic) and the loop model, gap "
                 f"{values['model_error_pct']:.1f} %", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "lock.png", dpi=80)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yucsaw")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img")
    what = sys.argv[3:] or ["tuning", "lock"]
    out.mkdir(parents=True, exist_ok=True)
    if "tuning" in what:
        tuning(run, out)
    if "lock" in what:
        lock(run, out)


if __name__ == "__main__":
    main()
