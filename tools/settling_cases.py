#!/usr/bin/env python3
"""I0's and vcm's settling after vdd12 rises, with vdd25 up, from bias and cp_int on transistors at typical,
slow and fast; writes tests/cases/settling_CORNER.txt for the real-number models of bias and cp_int."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 1.2, 2.5),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 125, 1.14, 2.375),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", -40, 1.26, 2.625),
}
RAMP_START = 10e-6
STOP = 1.2e-3
SETTLED_V = 1e-3
# the tail between these distances from the final value gives the time constant
TAIL_V = (10e-3, 2e-3)

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {MODELS}/osdi/psp103.osdi
osdi {MODELS}/osdi/r3_cmc.osdi
osdi {MODELS}/osdi/mosvar.osdi
"""


def deck(corner):
    mos, res, cap, hbt, dio, temp, vdd, vdd25 = CORNERS[corner]
    return f"""* settling of I0 and vcm after vdd12 rises, vdd25 up, {corner}
.lib {MODELS}/models/cornerMOSlv.lib {mos}
.lib {MODELS}/models/cornerMOShv.lib {mos}
.lib {MODELS}/models/cornerRES.lib {res}
.lib {MODELS}/models/cornerCAP.lib {cap}
.lib {MODELS}/models/cornerHBT.lib {hbt}
.lib {MODELS}/models/cornerDIO.lib {dio}
.option rshunt=1e10 reltol=1e-4 method=gear
.temp {temp}
.include {ROOT}/build/bias.spice
.include {ROOT}/build/cp_int.spice
V25 vdd25 0 {vdd25}
V12 v12 0 pwl(0 0 {RAMP_START} 0 {RAMP_START + 10e-6} {vdd})
R12 v12 vdd12 0.5
Xbias vdd25 vdd12 0 bias_osc bias_gm bias_divider bias_buffer vbg bias

* diode loads of the mirrors: osc_core's Mb, and the transconductors', divider's and buffer's inputs
XMb bias_osc bias_osc vdd25 vdd25 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMg bias_gm bias_gm vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=1 m=1
XMd bias_divider bias_divider vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=1 m=1
XMf bias_buffer bias_buffer vdd25 vdd25 sg13_hv_pmos w=4u l=1u ng=1 m=1
Cw_bosc bias_osc 0 20f

* cp_int idle at the middle preset, code 16
Xcp vdd12 0 0 vdd12 0 vdd12 vdd12 0 0 0 0 vdd12 0 0 vcm vint cp_int
Cw_vcm vcm 0 16f
.control
option itl1=100 itl2=50
tran 100n {STOP}
wrdata settling_{corner}.dat v(bias_osc) v(vcm)
.endc
.end
"""


def settling(time, values):
    """Time after the ramp's start from which values stay within SETTLED_V of their last value, and the
    time constant of the tail; fails when the record does not settle or has no tail."""
    final = values[-1]
    distance = np.abs(values - final)
    if np.any(distance[time > STOP - 100e-6] > SETTLED_V / 10):
        raise ValueError("still moving in the last 100 us")

    def last_beyond(level):
        beyond = np.nonzero(distance > level)[0]
        if len(beyond) == 0:
            raise ValueError(f"never {level * 1e3:g} mV from its final value")
        return time[beyond[-1]]

    tau = (last_beyond(TAIL_V[1]) - last_beyond(TAIL_V[0])) / np.log(TAIL_V[0] / TAIL_V[1])
    return last_beyond(SETTLED_V) - RAMP_START, tau


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "settling")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases")
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / ".spiceinit").write_text(SPICEINIT)
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip()
    for corner in CORNERS:
        path = args.work / f"settling_{corner}.sp"
        path.write_text(deck(corner))
        log = subprocess.run(["ngspice", "-b", path.name], cwd=args.work, capture_output=True, text=True)
        if log.returncode != 0 or "rror" in log.stdout + log.stderr:
            print(f"settling: {path.name} failed:\n{(log.stdout + log.stderr)[-2000:]}", file=sys.stderr)
            return 1
        data = np.loadtxt(args.work / f"settling_{corner}.dat")
        time, i0, vcm = data[:, 0], data[:, 1], data[:, 3]
        try:
            i0_settle, i0_tau = settling(time, i0)
            vcm_settle, vcm_tau = settling(time, vcm)
        except ValueError as error:
            print(f"settling: {corner}: {error}", file=sys.stderr)
            return 1
        print(f"{corner}: I0 (bias_osc) within 1 mV {i0_settle * 1e6:.1f} us after vdd12, tau {i0_tau * 1e6:.1f} us; "
              f"vcm within 1 mV {vcm_settle * 1e6:.1f} us, tau {vcm_tau * 1e6:.1f} us")
        (args.cases / f"settling_{corner}.txt").write_text(
            f"# written by tools/settling_cases.py at commit {commit}, {corner}, schematic: bias and cp_int after "
            f"vdd12 rises; I0 (bias_osc) within 1 mV {i0_settle * 1e6:.1f} us, vcm {vcm_settle * 1e6:.1f} us\n"
            f"tau_i0 {i0_tau:.4g}\ntau_vcm {vcm_tau:.4g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
