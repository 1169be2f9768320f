#!/usr/bin/env python3
"""Phase noise at the output by source, from a noise table that benches/noise.py wrote."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.noise import budget, by_block, check, shaped  # noqa: E402
from noise import architecture_loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="noise_table.json of a run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--f-out", type=float, default=2e9)
    parser.add_argument("-n", type=int, default=20)
    args = parser.parse_args()

    table = json.loads(Path(args.table).read_text())["rows"]
    check(table)
    h_osc, h_in = architecture_loop(args.n)
    rj, shares = budget(table, h_osc, h_in, args.f_out)
    f = np.geomspace(1e4, 50e6, 400)

    # sources of one block drawn as one line
    blocks = {}
    for row in table:
        blocks[row["block"]] = blocks.get(row["block"], 0) + shaped(row, h_osc, h_in, f)
    jitter = by_block(table, shares)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    colours = plt.get_cmap("tab20").colors
    for number, (block, density) in enumerate(sorted(blocks.items(), key=lambda item: -jitter[item[0]])):
        axes.semilogx(f, 10 * np.log10(density), color=colours[number % len(colours)],
                      label=f"{block} ({jitter[block]:.2f} ps)")
    total = 10 * np.log10(sum(blocks.values()))
    axes.semilogx(f, total, "k", linewidth=2, label=f"total ({rj:.2f} ps rms)")
    axes.set_ylim(total.max() - 90, total.max() + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {args.f_out / 1e9:g} GHz by source (estimate)\n{args.run}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
