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

from model.loop import LoopParams, closed_loop, error_transfer  # noqa: E402
from model.noise import budget, by_block, check, free_running_dbc, phase_noise, shaped  # noqa: E402
from noise import trimmed_loop  # noqa: E402


# blocks under this share of the total jitter are drawn as one line
MINOR_PS = 1.0


def by_block_density(table, density, f, named):
    blocks = {}
    for row in table:
        block = row["block"] if row["block"] in named else "others"
        blocks[block] = blocks.get(block, np.zeros_like(f)) + density(row)
    return blocks


def draw(axes, f, blocks, order, colours, labels, total_label, place, span):
    for block in order:
        if block in blocks:
            axes.semilogx(f, 10 * np.log10(blocks[block]), color=colours[block], label=labels[block])
    total = 10 * np.log10(sum(blocks.values()))
    axes.semilogx(f, total, "k", linewidth=2, label=total_label)
    axes.set_ylim(total.max() - span, total.max() + 5)
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, loc=place)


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
    # a table from the blocks bench carries its trimmed loop; one from the noise bench is trimmed here
    if "loop" in data:
        loop = LoopParams(**data["loop"])
        h_osc, h_in = (lambda f: error_transfer(loop, f)), (lambda f: loop.n * closed_loop(loop, f))
    else:
        kv = data["kv"] or data["figures"]["isf_kv_ghz_per_v"] * 1e9
        h_osc, h_in = trimmed_loop(data["figures"], kv, args.n)
    rj, shares = budget(table, h_osc, h_in, args.f_out)
    jitter = by_block(table, shares)
    f = np.geomspace(1e4, 50e6, 200)

    named = [block for block in sorted(jitter, key=lambda block: -jitter[block]) if jitter[block] >= MINOR_PS]
    minor = [block for block in jitter if block not in named]
    order = named + ["others"]
    palette = plt.get_cmap("tab10").colors
    colours = {block: palette[number % len(palette)] for number, block in enumerate(order)}
    colours["others"] = "grey"
    labels = {block: f"{block} ({jitter[block]:.1f} ps)" for block in named}
    labels["others"] = f"{len(minor)} others ({np.sqrt(sum(jitter[block] ** 2 for block in minor)):.1f} ps)"

    # free-running: the oscillator and its tune path, without the loop filter
    free = [row for row in table if row["path"] == "oscillator" and row["block"] != "pumps"]
    free_blocks = by_block_density(free, lambda row: phase_noise(row, f), f, named)
    looped = by_block_density(table, lambda row: shaped(row, h_osc, h_in, f), f, named)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 6.6), dpi=72, sharex=True)
    at_1mhz = free_running_dbc(table, 1e6)
    draw(top, f, free_blocks, order, colours, {block: block for block in order},
         f"total ({at_1mhz:.1f} dBc/Hz at 1 MHz)", "upper right", 110)
    top.set_title(f"Phase noise at {args.f_out / 1e9:g} GHz by source, estimate ({args.run})", fontsize=9)
    top.text(0.02, 0.04, "free-running oscillator with its tune path", transform=top.transAxes, fontsize=8)
    draw(bottom, f, looped, order, colours, labels, f"total ({rj:.1f} ps rms, 10 kHz to 50 MHz)", "lower left", 60)
    bottom.text(0.98, 0.95, f"after the loop, N = {args.n}, reference excluded", transform=bottom.transAxes,
                ha="right", va="top", fontsize=8)
    bottom.set_xlabel("offset from the carrier (Hz)")
    figure.tight_layout()
    figure.savefig(args.output, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()
