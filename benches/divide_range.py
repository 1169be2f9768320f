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

# the ring spans 0.764 GHz (slow) to 4.274 GHz (fast) in the osc bench, so the steps reach past both
STEPS_GHZ = (0.7, 1.2, 2.0, 3.0, 4.6)

PERIODS = 2
FIRST_EDGE = 3
SWING = 0.45
RESET = 100e-12


def ramps(period):
    """ramp2 and ramp4 stand-ins half a period apart: a linear fall over 45 % of the period and the
    reset's rise, which takes about 100 ps in the ring whatever its frequency (a fifth of the period
    at the top of the range)."""
    fall = 0.45 * period
    reset = min(RESET, period / 5)
    return [f"Vramp{name} ramp{name} level pulse(0 {-SWING} {delay:.6e} {fall:.6e} {reset:.6e} 1p {period:.6e})"
            for name, delay in (("2", 0.0), ("4", period / 2))]


def chain(n):
    """Bias, divide-by-2, level shifter and divide by N/2 with the core's wire loads, and on fb the gates
    that the phase detector hangs on it (two 1 um pmos and a 1 um nmos)."""
    nsel = n // 2 - 8
    return f"""{LEVEL.format(name=f"ns1_{n}", value="{vdd}" if nsel >> 1 & 1 else 0)}{LEVEL.format(name=f"ns0_{n}", value="{vdd}" if nsel & 1 else 0)}Xbias{n} vdd25 vdd12 0 bias_osc{n} bias_gm{n} bias_divider{n} bias_buffer{n} vbg{n} bias
Cw_bdiv{n} bias_divider{n} 0 20f
XRp{n} ramp2 in{n}p 0 rppd w=1u l=3.62u
XRn{n} ramp4 in{n}n 0 rppd w=1u l=3.62u
Cw_inp{n} in{n}p 0 8f
Cw_inn{n} in{n}n 0 8f
Xdiv{n} vdd25 0 in{n}p in{n}n bias_divider{n} half{n}p half{n}n div2_cml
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
    stop = period * (FIRST_EDGE + PERIODS * max(DIVIDES) + 1)
    saved = " ".join(f"v(clk{n}) v(fb{n})" for n in DIVIDES)
    # the dynamic TSPC nodes float at an operating point, so each divider starts from a state of its own
    start = "\n".join(f".ic v(clk{n})=0 v(xdivn{n}.div1_b)={{vdd}} v(xdivn{n}.div2_b)={{vdd}} "
                      f"v(xdivn{n}.div3_b)={{vdd}} v(xdivn{n}.mod1)=0 v(xdivn{n}.mod2)=0 v(xdivn{n}.mod3)=0"
                      for n in DIVIDES)
    return f"""* divider chain at {ghz} GHz
{head}* gmin is ten times the default and still a tenth of rshunt's conductance: at the default, steps
* from 0.6 to 1.2 GHz stopped on the time-step floor in an npn (the level diode below or bias's Q1)
.options klu gmin=1e-11
{SUPPLIES}
* ring stand-ins one vbe below vdd25
XQlevel vdd25 vdd25 level 0 npn13G2 Nx=1
XRlevel level 0 0 rppd w=1u l=64u
XClevel level 0 cap_cmim w=25u l=25u
{chr(10).join(ramps(period))}

{"".join(chain(n) for n in DIVIDES)}
{start}
.tran {period / 30:.6e} {stop:.6e}
.control
set num_threads=1
save {saved}
run
wrdata {data} {saved}
.endc
.end
"""


def count_step(folder, data, vdd):
    """Miscounted fb periods at each N, from the first rising fb edge after the first rising clk edge;
    the starting state brings that edge within a few input periods."""
    names = [name for n in DIVIDES for name in (f"clk{n}", f"fb{n}")]
    t, v = read_wrdata(folder / data, names)
    result = {}
    for n in DIVIDES:
        clocked = edges(t, v[f"clk{n}"], vdd / 2, "rise", 0.1)
        fb = edges(t, v[f"fb{n}"], vdd / 2, "rise", 0.1)
        first = clocked[0] if clocked.size else np.inf
        result[n] = miscounted_periods(clocked, fb[fb > first], n // 2, PERIODS)
    return result


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    head = header([], folder)
    total = 0
    for ghz in STEPS_GHZ:
        name = f"step{round(ghz * 1000)}"
        run(step_deck(head, ghz, f"{name}.dat"), name, folder)
        counted = count_step(folder, f"{name}.dat", vdd)
        for n, wrong in counted.items():
            print(f"miscounted_n{n}_{name}mhz = {wrong}")
        total += sum(counted.values())
    print(f"lowest_step_ghz = {min(STEPS_GHZ)}")
    print(f"highest_step_ghz = {max(STEPS_GHZ)}")
    print(f"periods_counted = {PERIODS * len(DIVIDES) * len(STEPS_GHZ)}")
    print(f"miscounted_periods = {total}")
    print(f"cpu_s = {cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError) as error:
        print(f"divide_range: {error}", file=sys.stderr)
        sys.exit(1)
