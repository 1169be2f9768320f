#!/usr/bin/env python3
"""The feedback divider counted at N = 16, 18 and 20 over the ring's whole range, stepped in frequency."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import LEVEL, SUPPLIES, header, run  # noqa: E402
from measure import MeasureError, edges, miscounted_periods, read_wrdata  # noqa: E402

DIVIDES = (16, 18, 20)

# The ring's lowest and highest band in the osc bench's sign-off run of 2026-12-23. A corner of
# another name is stepped over all three.
RING_GHZ = {"typical": (0.905, 3.437), "slow": (0.764, 2.686), "fast": (1.114, 4.274)}
STEPS = 3
MARGIN = 0.1

PERIODS = 2
FIRST_EDGE = 16
SWING = 0.45
RESET = 100e-12
HOLD = 1e-12


def ramps(period):
    """ramp2 and ramp4 stand-ins half a period apart: a linear fall over 45 % of the period and the
    reset's rise, which takes about 100 ps in the ring whatever its frequency (a fifth of the period
    at the top of the range).

    ramp2 starts at its top and ramp4 at its bottom, so that the limiter is switched at the operating
    point; with both at the top the divide-by-2 sat balanced there."""
    fall = 0.45 * period
    reset = min(RESET, period / 5)
    delay = 0.1 * period
    hold = period - reset - fall - HOLD
    return [f"Vramp2 ramp2 level pulse(0 {-SWING} {delay:.6e} {fall:.6e} {reset:.6e} {HOLD:.0e} {period:.6e})",
            f"Vramp4 ramp4 level pulse({-SWING} 0 {delay + fall + HOLD - period / 2:.6e} {reset:.6e} {fall:.6e} "
            f"{hold:.6e} {period:.6e})"]


# bias_buffer is the same sink as bias_divider, so one bias cell feeds two chains
BIASES = """Xbias1 vdd25 vdd12 0 bias_osc1 bias_gm1 tail16 tail18 vbg1 bias
Xbias2 vdd25 vdd12 0 bias_osc2 bias_gm2 tail20 bias_buffer2 vbg2 bias
"""


def chain(n):
    """Divide-by-2, level shifter and divide by N/2 with the core's wire loads, and on fb the gates that
    the phase detector hangs on it (two 1 um pmos and a 1 um nmos)."""
    nsel = n // 2 - 8
    return f"""{LEVEL.format(name=f"ns1_{n}", value="{vdd}" if nsel >> 1 & 1 else 0)}{LEVEL.format(name=f"ns0_{n}", value="{vdd}" if nsel & 1 else 0)}Cw_tail{n} tail{n} 0 20f
XRp{n} ramp2 in{n}p 0 rppd w=1u l=3.62u
XRn{n} ramp4 in{n}n 0 rppd w=1u l=3.62u
Cw_inp{n} in{n}p 0 8f
Cw_inn{n} in{n}n 0 8f
Xdiv{n} vdd25 0 in{n}p in{n}n tail{n} half{n}p half{n}n div2_cml
Cw_halfp{n} half{n}p 0 6f
Cw_halfn{n} half{n}n 0 6f
Xc2c{n} vdd12 0 half{n}p half{n}n clk{n} cml2cmos
Cw_clk{n} clk{n} 0 4f
Xdivn{n} vdd12 0 clk{n} ns1_{n} ns0_{n} fb{n} div_tspc
Cw_fb{n} fb{n} 0 20f
XMfa{n} load{n} fb{n} vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u
XMfb{n} load{n} fb{n} vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u
XMfc{n} load{n} fb{n} 0 0 sg13_lv_nmos w=1u l=0.13u
"""


def step_deck(head, ghz, data):
    period = 1e-9 / ghz
    stop = period * (FIRST_EDGE + (PERIODS + 1) * max(DIVIDES) + 1)
    saved = " ".join(f"v(clk{n}) v(fb{n})" for n in DIVIDES)
    # The dynamic TSPC nodes float at an operating point, and the divide-by-2's latches can sit there
    # balanced, so both dividers start from a state of their own: the master follows the holding slave.
    start = "\n".join(f".ic v(clk{n})=0 v(xdivn{n}.div1_b)={{vdd}} v(xdivn{n}.div2_b)={{vdd}} "
                      f"v(xdivn{n}.div3_b)={{vdd}} v(xdivn{n}.mod1)=0 v(xdivn{n}.mod2)=0 v(xdivn{n}.mod3)=0\n"
                      f".ic v(half{n}p)={{vdd25}} v(half{n}n)={{vdd25-0.3}} v(xdiv{n}.master_n)={{vdd25}} "
                      f"v(xdiv{n}.master_p)={{vdd25-0.3}}"
                      for n in DIVIDES)
    return f"""* divider chain at {ghz} GHz
{head}.options klu
{SUPPLIES}
* ring stand-ins one vbe below vdd25
XQlevel vdd25 vdd25 level 0 npn13G2 Nx=1
XRlevel level 0 0 rppd w=1u l=64u
XClevel level 0 cap_cmim w=25u l=25u
{chr(10).join(ramps(period))}

{BIASES}{"".join(chain(n) for n in DIVIDES)}
{start}
.tran {period / 25:.6e} {stop:.6e}
.control
set num_threads=1
save {saved}
run
wrdata {data} {saved}
.endc
.end
"""


def count_step(folder, data, vdd):
    """Miscounted fb periods at each N, from the second rising fb edge after the first rising clk edge.

    The first fb period can hold an extra clk edge that the starting state gave (at fast, 4.7 GHz,
    125 C and low supplies), so it is not counted."""
    names = [name for n in DIVIDES for name in (f"clk{n}", f"fb{n}")]
    t, v = read_wrdata(folder / data, names)
    result = {}
    for n in DIVIDES:
        clocked = edges(t, v[f"clk{n}"], vdd / 2, "rise", 0.1)
        fb = edges(t, v[f"fb{n}"], vdd / 2, "rise", 0.1)
        first = clocked[0] if clocked.size else np.inf
        result[n] = miscounted_periods(clocked, fb[fb > first][1:], n // 2, PERIODS)
    return result


def steps_ghz(corner):
    """Input frequencies spaced evenly on a log scale from 10 % below the ring's lowest band at the
    corner to 10 % above its highest."""
    low, high = RING_GHZ.get(corner, (min(r[0] for r in RING_GHZ.values()), max(r[1] for r in RING_GHZ.values())))
    return [round(float(ghz), 3) for ghz in np.geomspace(low * (1 - MARGIN), high * (1 + MARGIN), STEPS)]


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    head = header([], folder)
    total = 0
    steps = steps_ghz(os.environ.get("SIGNOFF_CORNER", ""))
    for ghz in steps:
        name = f"step{round(ghz * 1000)}"
        run(step_deck(head, ghz, f"{name}.dat"), name, folder)
        counted = count_step(folder, f"{name}.dat", vdd)
        for n, wrong in counted.items():
            print(f"miscounted_n{n}_{name}mhz = {wrong}")
        total += sum(counted.values())
    print(f"lowest_step_ghz = {min(steps)}")
    print(f"highest_step_ghz = {max(steps)}")
    print(f"periods_counted = {PERIODS * len(DIVIDES) * len(steps)}")
    print(f"miscounted_periods = {total}")
    print(f"cpu_s = {cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"divide_range: {error}", file=sys.stderr)
        sys.exit(1)
