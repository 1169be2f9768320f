import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.noise import NoiseTableError, budget, by_block  # noqa: E402

F_OUT = 2e9
BAND = (1e4, 50e6)


def flat(f):
    return np.ones_like(np.asarray(f, dtype=float))


def row(source, path="oscillator", block="tails", floor=0.0, pink=0.0, white=0.0, flicker=0.0):
    return {"source": source, "block": block, "path": path, "l_floor": floor, "l_pink": pink,
            "l_white": white, "l_flicker": flicker}


def jitter_ps(area):
    return math.sqrt(2 * area) / (2 * math.pi * F_OUT) * 1e12


def test_flat_spectrum():
    # -110 dBc/Hz from 10 kHz to 50 MHz
    level = 1e-11
    rj, shares = budget([row("floor", floor=level)], flat, flat, F_OUT, BAND)
    assert rj == pytest.approx(jitter_ps(level * (BAND[1] - BAND[0])), rel=1e-4)
    assert rj == pytest.approx(2.517, abs=0.001)
    assert shares["floor"] == pytest.approx(rj)


def test_one_over_f_squared():
    # -90 dBc/Hz at 1 MHz
    white = 1e-9 * 1e12
    rj, _ = budget([row("white", white=white)], flat, flat, F_OUT, BAND)
    assert rj == pytest.approx(jitter_ps(white * (1 / BAND[0] - 1 / BAND[1])), rel=1e-3)


def test_one_over_f_and_cubed():
    rj, _ = budget([row("pink", pink=1e-6)], flat, flat, F_OUT, BAND)
    assert rj == pytest.approx(jitter_ps(1e-6 * math.log(BAND[1] / BAND[0])), rel=1e-3)
    rj, _ = budget([row("cubed", flicker=1e-3)], flat, flat, F_OUT, BAND)
    assert rj == pytest.approx(jitter_ps(1e-3 / 2 * (BAND[0] ** -2 - BAND[1] ** -2)), rel=1e-3)


def test_paths_take_their_own_transfer():
    table = [row("oscillator", floor=1e-12), row("input", path="input", floor=1e-12)]
    rj, shares = budget(table, lambda f: 0.5 * flat(f), lambda f: 20 * flat(f), F_OUT, BAND)
    assert shares["input"] / shares["oscillator"] == pytest.approx(40, rel=1e-6)
    table = [row("oscillator", floor=1e-12), row("input", path="input", floor=1e-12)]
    _, swapped = budget(table, lambda f: 20 * flat(f), lambda f: 0.5 * flat(f), F_OUT, BAND)
    assert swapped["oscillator"] / swapped["input"] == pytest.approx(40, rel=1e-6)
    assert rj == pytest.approx(math.hypot(shares["input"], shares["oscillator"]), rel=1e-9)


def test_high_pass_of_the_loop():
    # a first-order high-pass at 1 MHz on a 1/f^2 source leaves a Lorentzian with a closed form
    white, corner = 1e3, 1e6

    def h_osc(f):
        return 1j * f / (corner + 1j * f)
    rj, _ = budget([row("white", white=white)], h_osc, flat, F_OUT, BAND)
    area = white / corner ** 2 * (corner * (math.atan(BAND[1] / corner) - math.atan(BAND[0] / corner)))
    assert rj == pytest.approx(jitter_ps(area), rel=1e-3)


def test_blocks_add_in_power():
    table = [row("a", block="pairs", floor=1e-12), row("b", block="pairs", floor=3e-12),
             row("c", block="pumps", path="input", floor=1e-12)]
    _, shares = budget(table, flat, flat, F_OUT, BAND)
    blocks = by_block(table, shares)
    assert blocks["pairs"] == pytest.approx(2 * blocks["pumps"], rel=1e-9)


@pytest.mark.parametrize("garble", [
    lambda r: r.pop("l_white"),
    lambda r: r.pop("path"),
    lambda r: r.update(l_floor=float("nan")),
    lambda r: r.update(l_flicker=float("inf")),
    lambda r: r.update(l_white=-1e-3),
    lambda r: r.update(l_pink="1e-6"),
    lambda r: r.update(path="reference"),
    lambda r: r.update(source=""),
])
def test_garbled_table_fails(garble):
    table = [row("tails", white=1e3), row("pairs", white=1e3)]
    garble(table[1])
    with pytest.raises(NoiseTableError):
        budget(table, flat, flat, F_OUT, BAND)


def test_empty_repeated_or_bad_band_fails():
    with pytest.raises(NoiseTableError):
        budget([], flat, flat, F_OUT, BAND)
    with pytest.raises(NoiseTableError):
        budget([row("same", white=1.0), row("same", white=1.0)], flat, flat, F_OUT, BAND)
    with pytest.raises(NoiseTableError):
        budget([row("a", white=1.0)], flat, flat, F_OUT, (50e6, 1e4))
    with pytest.raises(NoiseTableError):
        budget([row("a", white=1.0)], lambda f: np.full_like(f, np.nan), flat, F_OUT, BAND)
