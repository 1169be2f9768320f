#!/usr/bin/env python3
"""Plots for the documents: tuning curves and the lock transient, from a sign-off run's bench folders."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import edges, phase_errors, read_wrdata  # noqa: E402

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
    t, v = read_wrdata(folder / "core.dat", ["ref", "fb", "outp", "outn", "vint", "vprop", "i25", "i12"])
    vdd = float(v["ref"].max())
    ref = edges(t, v["ref"], vdd / 2, "rise", hysteresis=vdd / 10)
    fb = edges(t, v["fb"], vdd / 2, "rise", hysteresis=vdd / 10)
    errors = phase_errors(ref, fb, period=1e-8)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(ref * 1e9, errors * 1e12, ".-")
    upper.set_ylabel("fb - ref (ps)")
    upper.grid(True)
    lower.plot(t * 1e9, (v["vint"] - v["vint"][0]) * 1e3, label="vint")
    lower.plot(t * 1e9, (v["vprop"] - np.median(v["vprop"])) * 1e3, label="vprop", linewidth=0.5)
    lower.set_ylabel("change (mV)")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=8)
    lower.grid(True)
    fig.suptitle("Lock transient at typical, all transistors, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "lock.png", dpi=80)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yucsaw")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img")
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    lock(run, out)


if __name__ == "__main__":
    main()
