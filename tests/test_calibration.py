import math

import numpy as np
import pytest

import calibration
from measure import MeasureError

F0 = {16: 1.6e9, 18: 1.8e9, 20: 2.0e9}


def measured(a1=0.48, a2=-0.2, p=0.5):
    vcm, low, high = 0.6, 0.45, 0.75
    tuning = {}
    for n, f0 in F0.items():
        def f(v):
            return f0 * (1 + a1 * (v - vcm) + a2 * (v - vcm) ** 2)
        tuning[n] = {"f_low": f(low), "f_centre": f(vcm), "f_high": f(high), "kv_prop": p * f0,
                     "delay_div2": 100e-12 + n * 1e-12, "delay_cml2cmos": 50e-12, "delay_tspc": 400e-12}
    return {"f_ref": 100e6, "vcm": vcm, "vret": 0.55, "vpreset_low": low, "vpreset_mid": vcm, "vpreset_high": high,
            "band_frequencies": list(np.linspace(2.6e9, 1.0e9, 16)),
            "cp_prop": {0: 45e-6, 8: 67e-6, 16: 88e-6, 24: 110e-6, 31: 129e-6},
            "cp_int": {0: 5.2e-6, 8: 7.8e-6, 16: 10.4e-6, 24: 13e-6, 31: 15.3e-6},
            "pd_gain_prop_ratio": 1.14, "pd_gain_int_ratio": 1.22, "r_p": 1950.0, "c_p": 6.5e-12,
            "c_i": 45e-12, "reset": 310e-12, "detector_delay": 314e-12, "lag_prop": 4.6e-9, "tuning": tuning}


def test_tuning_coefficients_recover_a_known_quadratic():
    a1, a2, p = calibration.tuning_coefficients(measured(a1=0.48, a2=-0.2, p=0.5))
    assert a1 == pytest.approx(0.48, rel=1e-9)
    assert a2 == pytest.approx(-0.2, rel=1e-9)
    assert p == pytest.approx(0.5, rel=1e-9)
    # a falling curvature and a doubled slope read as such
    a1, a2, _ = calibration.tuning_coefficients(measured(a1=0.96, a2=0.3))
    assert a1 == pytest.approx(0.96, rel=1e-9) and a2 == pytest.approx(0.3, rel=1e-9)


def test_tuning_coefficients_reject_garbled_frequencies():
    blocks = measured()
    blocks["tuning"][18]["f_high"] = math.nan
    with pytest.raises(MeasureError):
        calibration.tuning_coefficients(blocks)
    blocks = measured()
    blocks["vpreset_low"], blocks["vpreset_high"] = blocks["vpreset_high"], blocks["vpreset_low"]
    with pytest.raises(MeasureError):
        calibration.tuning_coefficients(blocks)
    blocks = measured()
    blocks["tuning"] = {}
    with pytest.raises(MeasureError):
        calibration.tuning_coefficients(blocks)


def test_delays_take_the_largest_at_any_n():
    assert calibration.delays(measured())["delay_div2"] == pytest.approx(120e-12)


def test_parameters_band_only_leave_out_the_tuning():
    full = calibration.parameters(measured(), 1.2, 2.5)
    band_only = calibration.parameters(measured(), 1.2, 2.5, band_only=True)
    left_out = set(full) - set(band_only)
    assert left_out == {"tune_a1", "tune_a2", "tune_p", "lag", "delay_div2", "delay_cml2cmos", "delay_tspc"}
    assert full["vint_min"] == pytest.approx(0.3) and full["vint_max"] == pytest.approx(0.9)
    assert full["band_f0_0"] == pytest.approx(2.6e9) and full["band_f0_15"] == pytest.approx(1.0e9)
    assert full["cp_int_code_31"] == pytest.approx(15.3e-6)


def test_parameters_reject_a_missing_or_garbled_measurement():
    blocks = measured()
    del blocks["cp_prop"][24]
    with pytest.raises(MeasureError):
        calibration.parameters(blocks, 1.2, 2.5)
    blocks = measured()
    blocks["band_frequencies"] = blocks["band_frequencies"][:15]
    with pytest.raises(MeasureError):
        calibration.parameters(blocks, 1.2, 2.5)
    blocks = measured()
    blocks["c_i"] = math.inf
    with pytest.raises(MeasureError):
        calibration.parameters(blocks, 1.2, 2.5)


def test_write_parameters_names_the_writer_and_corner(tmp_path):
    path = tmp_path / "params.txt"
    values = calibration.parameters(measured(), 1.2, 2.5)
    calibration.write_parameters(path, values, "slow")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by benches/blocks.py") and "corner slow" in lines[0]
    read = dict(line.split() for line in lines[1:])
    assert set(read) == set(values)
    assert float(read["c_p"]) == pytest.approx(6.5e-12, rel=1e-8)


def test_read_picks_takes_each_figure_once():
    text = "band = 3\ncode = 11\ncount_band = 255\ncount_low = 931\ncount_high = 1080\ncal_fail = 0\nlock = 1\n"
    assert calibration.read_picks(text) == {"band": 3, "code": 11, "count_band": 255, "count_low": 931,
                                            "count_high": 1080, "cal_fail": 0, "lock": 1}
    assert calibration.read_picks("band = 9\ncount_band = 257\ncal_fail = 0\n", band_only=True)["band"] == 9


@pytest.mark.parametrize("text", [
    "band = 3\ncount_band = 255\n",
    "band = 3\nband = 4\ncount_band = 255\ncal_fail = 0\n",
    "band = x\ncount_band = 255\ncal_fail = 0\n",
    "band = 16\ncount_band = 255\ncal_fail = 0\n",
    "band = 2.5\ncount_band = 255\ncal_fail = 0\n",
    "band = 3\ncount_band = 255\ncal_fail = 2\n",
    "",
])
def test_read_picks_rejects_missing_repeated_or_garbled_lines(text):
    with pytest.raises(MeasureError):
        calibration.read_picks(text, band_only=True)


def test_sources_fail_without_the_harness(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        calibration.sources()
