#!/usr/bin/env python3
"""Phase noise by source, free-running and after the loop, from a noise table that benches/noise.py wrote."""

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

from model.noise import budget, by_block, check, phase_noise, shaped  # noqa: E402
from noise import trimmed_loop  # noqa: E402


def by_block_density(table, density, f):
    blocks = {}
    for row in table:
        blocks[row["block"]] = blocks.get(row["block"], np.zeros_like(f)) + density(row)
    return blocks


def draw(axes, blocks, order, colours, labels, total_label):
    for block in order:
        if block in blocks:
            axes.semilogx(blocks[block][0], 10 * np.log10(blocks[block][1]), color=colours[block], label=labels[block])
    f = next(iter(blocks.values()))[0]
    total = 10 * np.log10(sum(density for _, density in blocks.values()))
    axes.semilogx(f, total, "k", linewidth=2, label=total_label)
    axes.set_ylim(total.max() - 80, total.max() + 10)
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="noise_table.json of a run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--f-out", type=float, default=2e9)
    parser.add_argument("-n", type=int, default=20)
    args = parser.parse_args()

    data = json.loads(Path(args.table).read_text())
    table = data["rows"]
    check(table)
    kv = data["kv"] or data["figures"]["isf_kv_ghz_per_v"] * 1e9
    h_osc, h_in = trimmed_loop(data["figures"], kv, args.n)
    rj, shares = budget(table, h_osc, h_in, args.f_out)
    jitter = by_block(table, shares)
    f = np.geomspace(1e4, 50e6, 400)

    order = sorted(jitter, key=lambda block: -jitter[block])
    palette = plt.get_cmap("tab10").colors
    colours = {block: palette[number % len(palette)] for number, block in enumerate(order)}

    # free-running: the oscillator and its tune path, without the loop filter
    free = [row for row in table if row["path"] == "oscillator" and row["block"] != "pumps"]
    free_blocks = {block: (f, density) for block, density in by_block_density(free, lambda row: phase_noise(row, f), f).items()}
    looped = {block: (f, density) for block, density in
              by_block_density(table, lambda row: shaped(row, h_osc, h_in, f), f).items()}

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 7.0), dpi=72, sharex=True)
    at_1mhz = 10 * np.log10(sum(phase_noise(row, 1e6) for row in free))
    draw(top, free_blocks, order, colours, {block: block for block in order},
         f"oscillator ({at_1mhz:.1f} dBc/Hz at 1 MHz)")
    top.set_title(f"Phase noise at {args.f_out / 1e9:g} GHz by source, estimate\n{args.run}", fontsize=9)
    top.text(0.98, 0.95, "free-running oscillator", transform=top.transAxes, ha="right", va="top", fontsize=8)
    draw(bottom, looped, order, colours, {block: f"{block} ({jitter[block]:.2f} ps)" for block in order},
         f"total ({rj:.2f} ps rms, 10 kHz to 50 MHz)")
    bottom.text(0.98, 0.95, f"after the loop, N = {args.n}; reference excluded", transform=bottom.transAxes,
                ha="right", va="top", fontsize=8)
    bottom.set_xlabel("offset from the carrier (Hz)")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
