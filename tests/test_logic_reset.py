import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "reset_test.py"


def run_reset_test(rtl, work):
    return subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--work", str(work)],
                          capture_output=True, text=True)


def copy_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def test_logic_has_no_unknowns(tmp_path):
    result = run_reset_test(ROOT / "rtl", tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknowns = 0"]


def test_flop_without_reset_is_seen(tmp_path):
    rtl = copy_rtl(tmp_path)
    registers = rtl / "yucsaw_regs.sv"
    text = registers.read_text()
    assert text.count("nsel <= 2'b10;") == 1
    registers.write_text(text.replace("nsel <= 2'b10;", ""))
    result = run_reset_test(rtl, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("unknowns = ")
    assert int(lines[0].split("=")[1]) > 0


def test_missing_source_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "yucsaw_trim.sv").unlink()
    result = run_reset_test(rtl, tmp_path / "work")
    assert result.returncode != 0
    assert "unknowns" not in result.stdout


def test_no_sources_fails(tmp_path):
    empty = tmp_path / "rtl"
    empty.mkdir()
    result = run_reset_test(empty, tmp_path / "work")
    assert result.returncode != 0
    assert "unknowns" not in result.stdout
