import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
UNIT = ROOT / "tb" / "unit"
RTL = ROOT / "rtl"
RESULT = re.compile(r"^failures = (\d+)$", re.M)

BENCHES = {
    "fb_count_test": ["yucsaw_reset_sync.sv", "yucsaw_gray_counter.sv", "yucsaw_gray_sync.sv"],
    "trim_test": ["yucsaw_trim.sv"],
    "lock_test": ["yucsaw_lock_detect.sv"],
    "settle_wait_test": ["yucsaw_settle_wait.sv"],
}


def run_bench(top, work, rtl=RTL):
    """Compile and run one unit bench; return its failure count and output. Fails the test when the
    bench does not compile, does not finish or prints no single result."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    image = work / f"{top}.vvp"
    sources = [str(UNIT / f"{top}.sv")] + [str(rtl / name) for name in BENCHES[top]]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, f"{top} does not compile:\n{compiled.stderr}"
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    assert simulated.returncode == 0, f"{top} did not run:\n{simulated.stdout}{simulated.stderr}"
    results = RESULT.findall(simulated.stdout)
    assert len(results) == 1, f"{top} printed {len(results)} results:\n{simulated.stdout}"
    return int(results[0]), simulated.stdout


def mutated_rtl(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    source = rtl / name
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {name} once"
    source.write_text(text.replace(old, new))
    return rtl


def test_fb_count_windows(tmp_path):
    failures, output = run_bench("fb_count_test", tmp_path)
    assert failures == 0, output
    cases = re.findall(r"^case (\S+) windows (\d+) failures 0$", output, re.M)
    assert {name for name, _ in cases} == {"ratio_1.25", "ratio_1.25_trim", "ratio_0.5", "ratio_2.5_search",
                                           "ratio_2.3_trim", "ratio_1_coincident", "ratio_2_coincident",
                                           "ratio_1_opposite"}
    assert all(int(windows) > 1000 for _, windows in cases)


def test_trim_codes(tmp_path):
    failures, output = run_bench("trim_test", tmp_path)
    assert failures == 0, output
    assert len(re.findall(r"^case ", output, re.M)) == 18


def test_lock_windows_and_sum(tmp_path):
    failures, output = run_bench("lock_test", tmp_path)
    assert failures == 0, output
    assert "case steady_plus_1_128 lock never set" in output
    assert "case coincident_samples lock held" in output


def test_settle_wait_counts(tmp_path):
    failures, output = run_bench("settle_wait_test", tmp_path)
    assert failures == 0, output
    assert len(re.findall(r"^case ", output, re.M)) == 6


@pytest.mark.parametrize("top, name, old, new", [
    ("fb_count_test", "yucsaw_gray_sync.sv", "count[i] = ^(stage2 >> i);", "count[i] = stage2[i];"),
    ("fb_count_test", "yucsaw_gray_counter.sv", "flip[i + 1] = 1'b1;", "flip[i] = 1'b1;"),
    ("trim_test", "yucsaw_trim.sv", "5'(quotient - 6'd16)", "5'(quotient - 6'd15)"),
    ("trim_test", "yucsaw_trim.sv", "quotient != 6'd48", "quotient != 6'd47"),
    ("lock_test", "yucsaw_lock_detect.sv", "count >= 12'd63", "count >= 12'd62"),
    ("lock_test", "yucsaw_lock_detect.sv", "count <= 12'd65", "count <= 12'd66"),
    ("lock_test", "yucsaw_lock_detect.sv", "(good != 2'd0 ? 13'(signed'(sum)) : 13'sd0)", "13'sd0"),
    ("settle_wait_test", "yucsaw_settle_wait.sv", "cycles == 6'd63", "cycles[4:0] == 5'd31"),
    ("settle_wait_test", "yucsaw_settle_wait.sv", "units >= wait_units", "units > wait_units"),
])
def test_bench_sees_a_fault(tmp_path, top, name, old, new):
    failures, output = run_bench(top, tmp_path, mutated_rtl(tmp_path, name, old, new))
    assert failures > 0, output


def test_missing_source_fails_the_bench(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    (rtl / "yucsaw_trim.sv").unlink()
    with pytest.raises(AssertionError, match="does not compile"):
        run_bench("trim_test", tmp_path, rtl)


def test_bench_without_result_fails(tmp_path):
    bench = tmp_path / "unit"
    bench.mkdir()
    (bench / "lock_test.sv").write_text("module lock_test; initial $finish; endmodule\n")
    global UNIT
    saved, UNIT = UNIT, bench
    try:
        with pytest.raises(AssertionError, match="printed 0 results"):
            run_bench("lock_test", tmp_path)
    finally:
        UNIT = saved
