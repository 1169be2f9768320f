import numpy as np
import pytest

import blocks
import decks
from decks import oscillator, run_attempts, solver_options
from measure import MeasureError

OP_LOG = "Error: Transient op failed, timestep too small\n"


def stand_in(outcomes):
    """A runner that passes or fails each run in turn, writing the log as ngspice would."""
    runs = []

    def runner(text, name, folder):
        runs.append(text)
        outcome = outcomes[len(runs) - 1]
        log = folder / f"{name}.log"
        if outcome == "pass":
            log.write_text("Transient analysis time = 1.0\n")
            return f"log of {text}"
        log.write_text(OP_LOG if outcome == "op" else "Error: unknown subckt: osc_core\n")
        raise MeasureError(f"{name}.sp: failed")

    return runner, runs


def test_second_attempt_passes(tmp_path):
    runner, runs = stand_in(["op", "pass", "pass"])
    text, attempt, tries = run_attempts(lambda klu: f"deck klu={klu}", (True, False, None), "held", tmp_path, runner)
    assert runs == ["deck klu=True", "deck klu=False"]
    assert (text, attempt, tries) == ("log of deck klu=False", False, 2)


def test_first_attempt_passing_runs_once(tmp_path):
    runner, runs = stand_in(["pass", "pass"])
    assert run_attempts(str, ("a", "b"), "held", tmp_path, runner) == ("log of a", "a", 1)
    assert runs == ["a"]


def test_every_attempt_failing_raises(tmp_path):
    runner, runs = stand_in(["op"] * 3)
    with pytest.raises(MeasureError, match="held: no operating point in 3 attempts"):
        run_attempts(str, ("a", "b", "c"), "held", tmp_path, runner)
    assert runs == ["a", "b", "c"]


def test_other_failure_is_not_retried(tmp_path):
    runner, runs = stand_in(["other", "pass"])
    with pytest.raises(MeasureError, match="held.sp: failed"):
        run_attempts(str, ("a", "b"), "held", tmp_path, runner)
    assert runs == ["a"]


def test_the_operating_point_message_is_retried(tmp_path):
    runs = []

    def runner(text, name, folder):
        runs.append(text)
        if len(runs) == 1:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise MeasureError("failed")
        return "passed"

    assert run_attempts(str, ("a", "b"), "held", tmp_path, runner)[0] == "passed"
    assert runs == ["a", "b"]


def test_solver_options():
    assert solver_options(True, False) == ""
    assert solver_options(True, True) == ".options klu"
    assert solver_options(False, False) == ".options noopiter"
    assert solver_options(False, True) == ".options klu noopiter"


DECK = """* held ring
.include cells.spice
V1 a 0 1
.tran 5p 20n
.control
set num_threads=1
run
.endc
.end
"""


def test_bounded_sets_limits_and_steps_before_the_analyses():
    text = decks.bounded(DECK)
    assert ".options itl1=100 itl2=50\n.control\noptran 0 1 1 0 0 0\nset num_threads=1\nrun\n" in text
    assert text.count("optran") == 1 and text.startswith("* held ring\n.include cells.spice\n")
    with pytest.raises(MeasureError):
        decks.bounded("* no control\nV1 a 0 1\n.end\n")


def test_run_passes_the_bounded_deck(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(decks, "run_deck", lambda text, name, folder: runs.append((text, name)) or "ran")
    assert decks.run(DECK, "ring", tmp_path) == "ran"
    assert runs == [(decks.bounded(DECK), "ring")]


def test_blocks_runs_a_deck_once_and_a_callable_with_its_attempt(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(blocks, "run", lambda text, name, folder: runs.append((text, name)) or "ran")
    bench = blocks.Bench(tmp_path, "")
    assert bench.run("* pumps\n.end\n", "pumps") == "ran"
    assert bench.run(lambda attempt: f"* sweep {attempt}\n", "sweep") == "ran"
    assert runs == [("* pumps\n.end\n", "pumps"), ("* sweep (0.0, True, False)\n", "sweep")]


def test_blocks_retries_a_klu_deck_on_the_sparse_solver_only(tmp_path, monkeypatch):
    runner, runs = stand_in(["op", "pass"])
    monkeypatch.setattr(blocks, "run", runner)
    deck = "* detector\n.options klu\nV1 a 0 1\n.end\n"
    assert blocks.Bench(tmp_path, "").run(deck, "detector") == "log of * detector\nV1 a 0 1\n.end\n"
    assert runs == [deck, "* detector\nV1 a 0 1\n.end\n"]

    runner, runs = stand_in(["op", "pass"])
    monkeypatch.setattr(blocks, "run", runner)
    with pytest.raises(MeasureError, match="no operating point in 1 attempts"):
        blocks.Bench(tmp_path, "").run("* pumps\nV1 a 0 1\n.end\n", "pumps")
    assert len(runs) == 1


def test_oscillator_loads():
    bare = oscillator("Vctl ctl 0 0.6\n")
    assert "Xgp vdd25 0 vret vret bias_gm itune gm_prop\n" in bare
    assert "Rvr1 vdd12 vret 10k\n" in bare and "Cint vint 0 50f\n" in bare and "Cw_" not in bare
    assert bare.index("Vctl ctl") < bare.index("Rctl ctl vint") < bare.index("Vst st") < bare.index("Xosc")

    driven = oscillator(references=(0.6, 0.59), proportional=True, nudge=0.0003, wires=True, half=("hp", "hn"),
                        clock="Cclk clk 0 9f\n")
    assert "Vcm vcm_s 0 0.600000\n" in driven and "Vret vret_s 0 0.590000\n" in driven and "Rvr1" not in driven
    assert "Vnudge ctl ctl_n pwl(0 0.0003 0.2n 0)\nRint ctl_n vint 1k\nCw_vint vint 0 16f\n" in driven
    assert "Xgmp vdd25 0 vprop vret bias_gm itune gm_prop\n" in driven
    assert "Cw_hp hp 0 6f\nCw_hn hn 0 6f\nXc2c vdd12 0 hp hn clk cml2cmos\nCclk clk 0 9f\n" in driven

    held = oscillator(start=False)
    assert "start" in held and "Vst" not in held


def write_fit(folder, frequency, stop=40e-9, points=40001):
    t = np.linspace(0.0, stop, points)
    ramp1 = np.sin(2 * np.pi * frequency * t)
    ramp3 = -ramp1
    rows = np.column_stack([t, ramp1, t, ramp3])
    np.savetxt(folder / "fit.dat", rows)


def test_window_frequencies_reads_a_known_ring(tmp_path):
    write_fit(tmp_path, 0.86e9)
    # 0.86 GHz gives only two falling edges in 3 ns, but five half-period crossings
    found = decks.window_frequencies(tmp_path, [0.0, 4e-9], 4e-9, 3e-9)
    assert found == pytest.approx([0.86e9, 0.86e9], rel=1e-4)
    write_fit(tmp_path, 2.0e9)
    assert decks.window_frequencies(tmp_path, [10e-9], 4e-9, 3e-9)[0] == pytest.approx(2.0e9, rel=1e-4)


def test_window_frequencies_fails_without_edges_or_record(tmp_path):
    write_fit(tmp_path, 0.2e9)
    with pytest.raises(MeasureError):
        decks.window_frequencies(tmp_path, [0.0], 4e-9, 3e-9)
    with pytest.raises(MeasureError):
        decks.window_frequencies(tmp_path / "missing", [0.0], 4e-9, 3e-9)


def test_fit_retries_a_time_step_floor_at_a_finer_step(tmp_path, monkeypatch):
    steps = []

    def runner(text, name, folder):
        steps.append(text)
        if text == "10p":
            raise MeasureError("fit_control.sp: doAnalyses: TRAN: Timestep too small; time = 1.93e-09")
        return "ran"

    monkeypatch.setattr(decks, "run", runner)
    assert decks.run_fit(lambda step: step, "fit_control", tmp_path) == "ran"
    assert steps == ["10p", "2.5p"]


def test_fit_does_not_retry_other_failures(tmp_path, monkeypatch):
    def runner(text, name, folder):
        raise MeasureError("fit_bands.sp: Error: unknown subckt: osc_core")

    monkeypatch.setattr(decks, "run", runner)
    with pytest.raises(MeasureError):
        decks.run_fit(lambda step: step, "fit_bands", tmp_path)


def test_run_retries_a_failed_operating_point_with_finer_gmin_steps(tmp_path, monkeypatch):
    runs = []

    def runner(text, name, folder):
        runs.append(text)
        if len(runs) == 1:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise MeasureError(f"{name}.sp: failed")
        return "ran"

    monkeypatch.setattr(decks, "run_deck", runner)
    assert decks.run(DECK, "held", tmp_path) == "ran"
    assert runs == [decks.bounded(DECK), decks.bounded(DECK, finer=True)]
    assert ".options itl1=100 itl2=50 gminfactor=3\n.control\n" in runs[1] and "gminfactor" not in runs[0]


def test_run_does_not_retry_another_failure(tmp_path, monkeypatch):
    runs = []

    def runner(text, name, folder):
        runs.append(text)
        (folder / f"{name}.log").write_text("Error: unknown subckt: osc_core\n")
        raise MeasureError(f"{name}.sp: failed")

    monkeypatch.setattr(decks, "run_deck", runner)
    with pytest.raises(MeasureError, match="held.sp: failed"):
        decks.run(DECK, "held", tmp_path)
    assert len(runs) == 1
