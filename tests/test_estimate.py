import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.loop import LoopParams, closed_loop, error_transfer  # noqa: E402
from model.noise import NoiseTableError, budget, free_running_dbc  # noqa: E402


def row(source, block, path="oscillator", white=0.0, floor=0.0):
    return {"source": source, "block": block, "path": path, "l_floor": floor, "l_pink": 0.0, "l_white": white,
            "l_flicker": 0.0}


# -70 dBc/Hz at 1 MHz: 1e5 / (1e6)^2 = 1e-7
OSCILLATOR = row("threshold", "threshold", white=1e5)


def test_free_running_phase_noise_known_answer():
    assert free_running_dbc([OSCILLATOR], 1e6) == pytest.approx(-70.0)
    assert free_running_dbc([OSCILLATOR], 1e5) == pytest.approx(-50.0)
    # a second equal source adds 3 dB, in either order
    tails = row("tails", "tails", white=1e5)
    assert free_running_dbc([OSCILLATOR, tails], 1e6) == pytest.approx(-66.99, abs=0.01)
    assert free_running_dbc([tails, OSCILLATOR], 1e6) == pytest.approx(-66.99, abs=0.01)


def test_free_running_phase_noise_leaves_out_the_loop():
    loud = [row("cp_prop R_p", "pumps", white=1e9), row("dividers", "dividers", path="input", floor=1e-3)]
    assert free_running_dbc([OSCILLATOR, *loud], 1e6) == pytest.approx(-70.0)
    assert free_running_dbc([*loud, OSCILLATOR], 1e6) == pytest.approx(-70.0)


def test_free_running_phase_noise_needs_a_source():
    with pytest.raises(NoiseTableError):
        free_running_dbc([], 1e6)
    with pytest.raises(NoiseTableError):
        free_running_dbc([row("cp_prop R_p", "pumps", white=1e5)], 1e6)
    with pytest.raises(NoiseTableError):
        free_running_dbc([{k: v for k, v in OSCILLATOR.items() if k != "l_white"}], 1e6)
    with pytest.raises(NoiseTableError):
        free_running_dbc([OSCILLATOR], 0.0)


def test_held_currents_half_the_difference():
    up = "i(vhp) = -5.000000e-05\ni(vhi) = 6.000000e-06\n"
    down = "i(vhp) = 4.800000e-05\ni(vhi) = -4.000000e-06\n"
    for first, second in ((up, down), (down, up)):
        icp = noise.held_currents(first, second)
        assert icp["prop"] == pytest.approx(49e-6)
        assert icp["int"] == pytest.approx(5e-6)
    with pytest.raises(MeasureError):
        noise.held_currents(up, "i(vhp) = Note: gmin\ni(vhi) = 1e-6\n")
    with pytest.raises(MeasureError):
        noise.held_currents(up, "")


def test_pump_jobs_skip_the_held_decks_when_measured():
    held = noise.pump_jobs("* header\n", 0.6)
    assert [name for _, name in held] == ["pump_up", "pump_down", "pump_on", "pump_idle"]
    measured = noise.pump_jobs("* header\n", 0.6, held=False)
    assert [name for _, name in measured] == ["pump_on", "pump_idle"]
    on, idle = (text for text, _ in measured)
    assert "write pump_prop.raw" in on and "write pump_int.raw" in on and "set filetype=ascii" in on
    assert "write filter_prop.raw" in idle and "@rhp[resistance] = 1e12" in idle
    assert "print i(vhp)" not in on + idle


LOOP = LoopParams(f_ref=100e6, n=20, kv_prop=1e9, kv_int=1e9, icp_prop=100e-6, icp_int=12e-6, r_p=2e3,
                  c_p=6.5e-12, c_i=60e-12, delay=800e-12, reset=300e-12)
TABLE = [OSCILLATOR, row("tails", "tails", white=2.5e4), row("dividers", "dividers", path="input", floor=1e-14)]
FIGURES = {"isf_kv_ghz_per_v": 1.0, "hold_share_min": 0.85, "kick_gap": 0.11, "kick_placings": 1,
           "kick_fit_residual_ps": 0.1, "period_ps": 500.0}


def test_estimate_through_the_given_loop(tmp_path, monkeypatch):
    taken = {}

    def sources(folder, header, band, vint, kv, f_out, n, pumps, run_all):
        taken.update(band=band, vint=vint, kv=kv, f_out=f_out, n=n, pumps=pumps)
        return TABLE, FIGURES, TABLE[:2]

    monkeypatch.setattr(noise, "sources", sources)
    pumps = ({"prop": 90e-6, "int": 11e-6}, 310e-12)
    result = noise.estimate(tmp_path, "* header\n", 4, 0.61, 0.95e9, pumps, LOOP)
    assert taken == {"band": 4, "vint": 0.61, "kv": 0.95e9, "f_out": 2e9, "n": 20, "pumps": pumps}
    rj, shares = budget(TABLE, lambda f: error_transfer(LOOP, f), lambda f: 20 * closed_loop(LOOP, f), 2e9)
    assert result["rj_ps"] == pytest.approx(rj)
    assert result["rj_threshold_ps"] == pytest.approx(shares["threshold"])
    assert result["rj_tails_ps"] == pytest.approx(shares["tails"])
    assert result["rj_threshold_ps"] > result["rj_tails_ps"] > 0
    assert result["rj_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())), rel=0.02)
    # 1e5 + 2.5e4 over 1e12
    assert result["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(1.25e-7))
    assert result["noise_isf_kv_ghz_per_v"] == 1.0 and result["noise_cpu_s"] >= 0
    written = json.loads((tmp_path / "noise_table.json").read_text())
    assert written["band"] == 4 and written["loop"]["n"] == 20 and len(written["rows"]) == 3


def test_estimate_fails_with_a_failed_deck(tmp_path):
    def run_all(jobs):
        assert [name for _, name in jobs] == ["kicks", "pump_on", "pump_idle"]
        raise MeasureError("kicks.sp: Timestep too small")

    with pytest.raises(MeasureError):
        noise.estimate(tmp_path, "* header\n", 4, 0.61, 0.95e9, ({"prop": 9e-5, "int": 1e-5}, 3e-10), LOOP, run_all)
    assert not (tmp_path / "noise_table.json").exists()


def test_jitter_figures_take_n_20_and_the_trimmed_loop(monkeypatch):
    measured = {"f_ref": 100e6, "bands": {16: 9, 18: 7, 20: 4}, "vpreset_low": 0.45, "vcm": 0.6,
                "vpreset_high": 0.75, "cp_prop": {0: 50e-6, 8: 75e-6, 16: 100e-6, 24: 115e-6, 31: 130e-6},
                "cp_int": {0: 6e-6, 8: 9e-6, 16: 12e-6, 24: 14e-6, 31: 16e-6}, "pd_gain_prop_ratio": 1.0,
                "pd_gain_int_ratio": 1.0, "r_p": 1950.0, "c_p": 6.5e-12, "c_i": 60e-12,
                "detector_delay": 300e-12, "reset": 320e-12, "lag_prop": 4.6e-9, "lag_int": 4.6e-9,
                "tuning": {20: {"kv_prop": 1.1e9, "kv_int": 0.9e9, "divider_delay": 500e-12,
                                "f_low": 1.85e9, "f_centre": 2.0e9, "f_high": 2.15e9}},
                "calibration": {20: {"band": 4, "code": 12, "count_band": 256, "count_low": 947, "count_high": 1101,
                                     "cal_fail": 0, "lock": 1}}}
    taken = {}

    def estimate(folder, header, band, vint, kv, pumps, loop, run_all):
        taken.update(band=band, vint=vint, kv=kv, pumps=pumps, loop=loop)
        return {"rj_ps": 1.0}

    monkeypatch.setattr(noise, "estimate", estimate)
    assert blocks.jitter_figures(Path("."), "* header\n", measured) == {"rj_ps": 1.0}
    code = blocks.presets(measured, 20)["code"]
    assert code == 12
    assert taken["band"] == 4 and taken["kv"] == 0.9e9
    assert taken["vint"] == pytest.approx(0.6)
    assert taken["pumps"] == ({"prop": 100e-6, "int": 12e-6}, 320e-12)
    assert taken["loop"] == blocks.loop_params(measured, 20, code)
    assert taken["loop"].delay == pytest.approx(800e-12) and taken["loop"].n == 20


def test_jitter_figures_without_an_estimate_print_no_rj(monkeypatch, capsys):
    def estimate(*args):
        raise MeasureError("frozen: no operating point in 1 attempts")

    monkeypatch.setattr(noise, "estimate", estimate)
    measured = {"f_ref": 100e6, "bands": {20: 4}, "vpreset_low": 0.45, "vcm": 0.6, "vpreset_high": 0.75,
                "cp_prop": {0: 50e-6, 8: 75e-6, 16: 100e-6, 24: 115e-6, 31: 130e-6},
                "cp_int": {0: 6e-6, 8: 9e-6, 16: 12e-6, 24: 14e-6, 31: 16e-6}, "pd_gain_prop_ratio": 1.0,
                "pd_gain_int_ratio": 1.0, "r_p": 1950.0, "c_p": 6.5e-12, "c_i": 60e-12,
                "detector_delay": 300e-12, "reset": 320e-12, "lag_prop": 4.6e-9, "lag_int": 4.6e-9,
                "tuning": {20: {"kv_prop": 1.1e9, "kv_int": 0.9e9, "divider_delay": 500e-12,
                                "f_low": 1.85e9, "f_centre": 2.0e9, "f_high": 2.15e9}},
                "calibration": {20: {"band": 4, "code": 12, "count_band": 256, "count_low": 947, "count_high": 1101,
                                     "cal_fail": 0, "lock": 1}}}
    assert blocks.jitter_figures(Path("."), "* header\n", measured) == {}
    assert "no random-jitter estimate, frozen: no operating point" in capsys.readouterr().err
