from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from stress import Device, devices, margins, read_raw, save_lines

CASES = Path(__file__).resolve().parent / "cases"
NODES = ["vdd", "a1", "a2", "xone.e", "xone.g", "xtwo.e", "xtwo.g"]


def placed():
    return devices((CASES / "stress_deck.sp").read_text(), (CASES / "stress_cells.spice").read_text(), ["blk"])


def record(**levels):
    """A 1 ns record of every node of the small deck: constants, or arrays of 101 points."""
    time = np.linspace(0, 1e-9, 101)
    vectors = {name: np.zeros_like(time) for name in NODES}
    vectors["vdd"] += 2.5
    for name, value in levels.items():
        vectors[name.replace("_", ".")] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return time, vectors


def write_raw(path, time, vectors, binary=True):
    names = list(vectors)
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
              "\t0\ttime\ttime", *(f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1))]
    table = np.column_stack([time] + [vectors[name] for name in names])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f" {index}\t{row[0]:.12e}\n" + "".join(f"\t{value:.12e}\n" for value in row[1:])
                for index, row in enumerate(table)]
        path.write_text("\n".join(header) + "\nValues:\n" + "".join(rows))


def test_devices_have_their_kinds_and_nodes():
    found = {device.name: device for device in placed()}
    assert set(found) == {f"x{i}.x{d}" for i in ("one", "two") for d in ("q1", "m1", "m2")}
    assert found["xone.xq1"] == Device("xone.xq1", "npn", ("vdd", "a1", "xone.e", "0"))
    assert found["xtwo.xm1"] == Device("xtwo.xm1", "lv", ("a2", "xtwo.g", "0", "0"))
    assert found["xtwo.xm2"] == Device("xtwo.xm2", "hv", ("xtwo.g", "a2", "vdd", "vdd"))


def test_save_lines_name_every_node_but_ground():
    text = save_lines(placed())
    saved = set(text.replace(".save", " ").split())
    assert saved == {f"v({name})" for name in NODES}
    assert all(line.startswith(".save ") for line in text.splitlines())


def test_known_margins():
    # npn: vce = 2.5 - 1.2 = 1.3 V of 1.5; lv: a1 to ground 1.0 V of 1.32; hv: g to vdd 2.5 V of 3.63
    time, vectors = record(a1=1.0, a2=0.0, xone_e=1.2, xtwo_e=1.0, xone_g=0.0, xtwo_g=0.0)
    results = {name: (margin, what) for margin, name, what in margins(placed(), vectors)}
    assert results["xone.xq1"][0] == pytest.approx(0.2)
    assert results["xone.xq1"][1] == "vce"
    assert results["xtwo.xq1"][0] == pytest.approx(0.0)
    assert results["xone.xm1"][0] == pytest.approx(0.32)
    assert results["xone.xm2"][0] == pytest.approx(3.63 - 2.5)
    assert min(margins(placed(), vectors))[1] == "xtwo.xq1"


def test_npn_takes_collector_minus_emitter():
    # emitter above collector is no collector-emitter stress
    time, vectors = record(xone_e=2.5 + 1.0, xtwo_e=2.5)
    results = {name: margin for margin, name, _ in margins(placed(), vectors)}
    assert results["xone.xq1"] == pytest.approx(1.5 + 1.0)


def test_npn_takes_the_peak_over_time():
    # the emitter dips to 0.7 V at one moment, a Vce of 1.8 V and a margin of -0.3 V; 1.3 V elsewhere
    emitter = np.full(101, 1.2)
    emitter[60] = 0.7
    time, vectors = record(xone_e=emitter, xtwo_e=2.0)
    results = {name: margin for margin, name, _ in margins(placed(), vectors)}
    assert results["xone.xq1"] == pytest.approx(-0.3)


def test_mos_takes_the_peak_of_every_pair_over_time():
    # gate to drain peaks at 1.0 V at one moment only
    pulse = np.zeros(101)
    pulse[40] = 1.0
    time, vectors = record(xone_g=-pulse, a1=0.2)
    results = {name: margin for margin, name, _ in margins(placed(), vectors)}
    assert results["xone.xm1"] == pytest.approx(1.32 - 1.2)


@pytest.mark.parametrize("first, second", [(1.9, 1.7), (1.7, 1.9)])
def test_worst_device_in_either_order(first, second):
    time, vectors = record(xone_e=2.5 - first, xtwo_e=2.5 - second)
    worst = margins(placed(), vectors)[0]
    assert worst[0] == pytest.approx(1.5 - max(first, second))
    assert worst[1] == ("xone.xq1" if first > second else "xtwo.xq1")


@pytest.mark.parametrize("first, second", [(1.5, 1.4), (1.4, 1.5)])
def test_worst_lv_in_either_order(first, second):
    time, vectors = record(a1=first, a2=second, xone_e=2.0, xtwo_e=2.0)
    worst = margins(placed(), vectors)[0]
    assert worst[0] == pytest.approx(1.32 - max(first, second))
    assert worst[1] == ("xone.xm1" if first > second else "xtwo.xm1")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time, vectors = record(a1=np.linspace(0, 1, 101), xone_e=1.2, xtwo_e=1.2)
    write_raw(tmp_path / "run.raw", time, vectors, binary)
    read_time, read = read_raw(tmp_path / "run.raw")
    assert np.allclose(read_time, time)
    assert set(read) == set(NODES)
    assert np.allclose(read["a1"], vectors["a1"])
    assert margins(placed(), read)[0][0] == pytest.approx(0.2)


def test_missing_node_fails():
    time, vectors = record()
    del vectors["xtwo.g"]
    with pytest.raises(MeasureError, match="xtwo.g"):
        margins(placed(), vectors)


def test_truncated_or_garbled_raw_fails(tmp_path):
    time, vectors = record()
    write_raw(tmp_path / "run.raw", time, vectors)
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "text.raw", time, vectors, binary=False)
    text = (tmp_path / "text.raw").read_text()
    (tmp_path / "bad.raw").write_text(text.replace("2.500000000000e+00", "2.5x", 1))
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "bad.raw")
    (tmp_path / "noheader.raw").write_text("Values:\n 0 0 1\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "noheader.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_garbled_netlists_fail():
    deck = (CASES / "stress_deck.sp").read_text()
    cells = (CASES / "stress_cells.spice").read_text()
    with pytest.raises(MeasureError, match="no rating"):
        devices(deck, cells.replace("sg13_hv_pmos", "sg13_xx_pmos"), ["blk"])
    with pytest.raises(MeasureError, match="nodes"):
        devices(deck, cells.replace("XQ1 vdd a e vss", "XQ1 vdd a e"), ["blk"])
    with pytest.raises(MeasureError, match="no .ends"):
        devices(deck, cells.replace(".ends", ""), ["blk"])
    with pytest.raises(MeasureError, match="no .subckt"):
        devices(deck, cells, ["blk", "osc_core"])
    with pytest.raises(MeasureError, match="ports"):
        devices(deck.replace("Xone vdd 0 a1 blk", "Xone vdd a1 blk"), cells, ["blk"])
    with pytest.raises(MeasureError, match="none of the cells"):
        devices("* empty\n.end\n", cells, ["blk"])
