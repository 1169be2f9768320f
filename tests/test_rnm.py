import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.loop import LoopParams, step_response

ROOT = Path(__file__).resolve().parent.parent
MODELS = sorted((ROOT / "model" / "rnm").glob("*.sv"))
TYPICAL = ROOT / "tests" / "cases" / "rnm_typical.txt"

READER = """`timescale 1ps/1fs
module reader;
  import rnm_params::*;
  initial begin
    load();
    $display("band_f0_15 = %g", band_f0[15]);
    $display("cp_int_code_24 = %g", cp_int_current[3]);
    $display("pump_code_20 = %g", pump_current(1'b0, 5'd20));
    $finish;
  end
endmodule
"""

# the core open at a fixed band and control: vint held at the high preset, the detector held reset; the ring
# frequency from clk_out_p over 4000 of its cycles, and ring cycles counted in each of ten fb periods
OPEN_CORE = """`timescale 1ps/1fs
module open_core;
  import rnm_params::*;
  real vdd12_supply, vdd25_supply;
  logic ref_clk = 1'b0, start = 1'b1, fb, clk_out_p, clk_out_n;
  logic [3:0] band;
  logic [1:0] nsel;
  int ring_edges, per_fb, fb_periods;
  real first, last;

  yucsaw_core_rnm core (
    .vdd12(vdd12_supply), .vdd25(vdd25_supply), .ref_clk(ref_clk), .enable(1'b0), .start(start), .band(band),
    .nsel(nsel), .code(5'd16), .preset(1'b1), .cal_sel(2'b10), .stall(1'b0), .fb(fb), .clk_out_p(clk_out_p),
    .clk_out_n(clk_out_n)
  );

  always @(posedge clk_out_p) begin
    ring_edges++;
    per_fb++;
    if (ring_edges == 100) first = $realtime;
    if (ring_edges == 4100) last = $realtime;
  end

  always @(posedge fb) begin
    if (ring_edges > 2 * 20 && fb_periods < 10) begin
      $display("ring_cycles_per_fb = %0d", per_fb);
      fb_periods++;
    end
    per_fb = 0;
  end

  initial begin
    int nsel_value, band_value;
    load();
    void'($value$plusargs("nsel=%d", nsel_value));
    void'($value$plusargs("band=%d", band_value));
    nsel = nsel_value;
    band = band_value;
    vdd12_supply = rnm_params::vdd12;
    vdd25_supply = rnm_params::vdd25;
    #1000 start = 1'b0;
    wait (ring_edges >= 4100 && fb_periods >= 10);
    $display("frequency = %.9g", 4000.0 / ((last - first) * 1e-12));
    $finish;
  end
endmodule
"""


# the loop closed at N = 20 from its start, locked by the 3000th reference edge; then the reference steps late
# and each of the next 200 reference edges is timed against its nearest fb edge
STEP_CORE = """`timescale 1ps/1fs
module step_core;
  import rnm_params::*;
  real vdd12_supply, vdd25_supply;
  real late = 0.0;
  logic ref_clk = 1'b0, start = 1'b1, enable = 1'b0, preset = 1'b1, fb, clk_out_p, clk_out_n;
  real ref_time;
  int cycle;
  logic [3:0] band;

  yucsaw_core_rnm core (
    .vdd12(vdd12_supply), .vdd25(vdd25_supply), .ref_clk(ref_clk), .enable(enable), .start(start), .band(band),
    .nsel(2'b10), .code(5'd16), .preset(preset), .cal_sel(2'b00), .stall(1'b0), .fb(fb), .clk_out_p(clk_out_p),
    .clk_out_n(clk_out_n)
  );

  initial begin
    real step;
    int band_value;
    load();
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("band=%d", band_value));
    band = band_value;
    vdd12_supply = rnm_params::vdd12;
    vdd25_supply = rnm_params::vdd25;
    fork
      forever begin
        #(picoseconds(0.5 / f_ref) + late);
        late = 0.0;
        ref_clk = !ref_clk;
        if (ref_clk) begin
          ref_time = $realtime;
          cycle++;
          if (cycle == 3000) late = step;
        end
      end
      begin
        #1000 start = 1'b0;
        #10000 preset = 1'b0;
        enable = 1'b1;
      end
    join_none
  end

  // each reference edge against its nearest fb edge: positive when the reference is late
  real fb_time = -1e9;
  bit pending;
  always @(posedge ref_clk) begin
    #0;
    if (cycle > 3000 && cycle <= 3200) begin
      if ($realtime - fb_time < picoseconds(0.5 / f_ref))
        $display("error %0d %.4f", cycle - 3001, $realtime - fb_time);
      else
        pending = 1'b1;
    end
  end
  always @(posedge fb) begin
    fb_time = $realtime;
    if (pending) $display("error %0d %.4f", cycle - 3001, ref_time - fb_time);
    pending = 1'b0;
  end

  initial begin
    wait (cycle == 3202);
    $finish;
  end
endmodule
"""


def compile_top(folder, name, text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    source = folder / f"{name}.sv"
    source.write_text(text)
    files = [ROOT / "model" / "rnm" / "rnm_params.sv"] + [path for path in MODELS if path.name != "rnm_params.sv"]
    target = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(target), *map(str, files), str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return target


def run(target, *args):
    return subprocess.run(["vvp", "-n", str(target), *args], capture_output=True, text=True)


def parameters(path=TYPICAL):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("reader"), "reader", READER)


@pytest.fixture(scope="module")
def step_core(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("step_core"), "step_core", STEP_CORE)


@pytest.fixture(scope="module")
def open_core(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("open_core"), "open_core", OPEN_CORE)


def test_reader_reads_the_typical_file(reader):
    result = run(reader, f"+params={TYPICAL}")
    assert result.returncode == 0, result.stdout
    values = parameters()
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", result.stdout))
    assert float(printed["band_f0_15"]) == pytest.approx(values["band_f0_15"], rel=1e-5)
    assert float(printed["cp_int_code_24"]) == pytest.approx(values["cp_int_code_24"], rel=1e-5)
    # code 20 lies halfway between the measured codes 16 and 24
    halfway = (values["cp_prop_code_16"] + values["cp_prop_code_24"]) / 2
    assert float(printed["pump_code_20"]) == pytest.approx(halfway, rel=1e-5)


@pytest.mark.parametrize("garble, reason", [
    (lambda lines: [line for line in lines if not line.startswith("c_i ")], "has no key c_i"),
    (lambda lines: lines + ["vcm 0.6"], "key vcm repeated"),
    (lambda lines: lines + ["vcm_offset 0.01"], "unknown key vcm_offset"),
    (lambda lines: [("r_p 1.9k" if line.startswith("r_p ") else line) for line in lines], "r_p is not a number"),
    (lambda lines: [("lag" if line.startswith("lag ") else line) for line in lines], "is not 'name value'"),
])
def test_reader_rejects_a_garbled_file(reader, tmp_path, garble, reason):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(garble(TYPICAL.read_text().splitlines())) + "\n")
    result = run(reader, f"+params={path}")
    assert result.returncode != 0
    assert reason in result.stdout + result.stderr


def test_reader_fails_on_a_missing_file(reader, tmp_path):
    result = run(reader, f"+params={tmp_path / 'none.txt'}")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


def test_band_only_file_needs_no_tune_keys(reader, tmp_path):
    tune = ("tune_a1", "tune_a2", "tune_p", "lag", "delay_div2", "delay_cml2cmos", "delay_tspc")
    path = tmp_path / "bands.txt"
    path.write_text("\n".join(line for line in TYPICAL.read_text().splitlines() if not line.startswith(tune)) + "\n")
    assert run(reader, f"+params={path}", "+band_only").returncode == 0
    assert run(reader, f"+params={path}").returncode != 0


def test_open_loop_frequency_matches_the_file(open_core):
    values = parameters()
    band = 5
    x = values["vpreset_high"] - values["vcm"]
    expected = values[f"band_f0_{band}"] * (1 + values["tune_a1"] * x + values["tune_a2"] * x * x)
    result = run(open_core, f"+params={TYPICAL}", "+nsel=2", f"+band={band}")
    assert result.returncode == 0, result.stdout
    frequency = float(re.search(r"(?m)^frequency = (\S+)$", result.stdout).group(1))
    assert frequency == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("nsel, n", [(0, 16), (1, 18), (2, 20)])
def test_divider_counts_n_ring_cycles_per_fb_period(open_core, nsel, n):
    result = run(open_core, f"+params={TYPICAL}", f"+nsel={nsel}", "+band=3")
    assert result.returncode == 0, result.stdout
    counts = [int(count) for count in re.findall(r"(?m)^ring_cycles_per_fb = (\d+)$", result.stdout)]
    assert len(counts) == 10 and set(counts) == {n}


def test_logic_bench_fails_on_a_missing_parameter_file(tmp_path):
    for corner in ("typical", "fast"):
        shutil.copy(ROOT / "tests" / "cases" / f"rnm_{corner}.txt", tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", str(tmp_path),
                             "--build", str(tmp_path / "build")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "rnm_slow.txt is missing" in result.stdout
    assert "failures = " not in result.stdout


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_closed_loop_follows_the_phase_domain_model(step_core, corner):
    path = ROOT / "tests" / "cases" / f"rnm_{corner}.txt"
    values = parameters(path)
    band = min(range(16), key=lambda trial: abs(values[f"band_f0_{trial}"] - 20 * values["f_ref"]))
    f0 = values[f"band_f0_{band}"]
    step = 100e-12
    result = run(step_core, f"+params={path}", f"+step={step * 1e12}", f"+band={band}")
    assert result.returncode == 0 and "ERROR" not in result.stdout, result.stdout
    errors = np.array([float(error) * 1e-12 for error in re.findall(r"(?m)^error \d+ (\S+)$", result.stdout)])
    assert len(errors) == 200
    loop = LoopParams(f_ref=values["f_ref"], n=20, kv_prop=values["tune_p"] * f0, kv_int=values["tune_a1"] * f0,
                      icp_prop=values["cp_prop_code_16"] * values["pd_gain_prop"],
                      icp_int=values["cp_int_code_16"] * values["pd_gain_int"], r_p=values["r_p"],
                      c_p=values["c_p"], c_i=values["c_i"],
                      delay=values["detector_delay"] + values["delay_div2"] + values["delay_cml2cmos"]
                      + values["delay_tspc"], reset=values["reset"], lag_prop=values["lag"], lag_int=values["lag"])
    model = step_response(loop, step, len(errors))["phase_error"]
    assert errors[0] == pytest.approx(step, abs=1e-13)
    assert np.abs(errors - model).max() < 0.02 * step


# bias and cp_int from 0 V: vdd25 at once, vdd12 after 10 us; I0 and vcm printed 20 and 40 us after vdd12
SETTLE_CORE = """`timescale 1ps/1fs
module settle_core;
  import rnm_params::*;
  real vdd12_supply = 0.0, vdd25_supply = 0.0;
  real bias_osc, bias_gm, bias_divider, bias_buffer, vcm, vint;
  logic [4:0] code = 5'd16;
  bias bias (.vdd25(vdd25_supply), .vdd12(vdd12_supply), .bias_osc(bias_osc), .bias_gm(bias_gm),
             .bias_divider(bias_divider), .bias_buffer(bias_buffer));
  cp_int cp_int (.vdd12(vdd12_supply), .up(1'b0), .upb(1'b1), .dn(1'b0), .dnb(1'b1), .code(code), .preset(1'b1),
                 .cal_sel(2'b00), .vcm(vcm), .vint(vint));
  initial begin
    load();
    #1000;
    vdd25_supply = rnm_params::vdd25;
    #1000;
    $display("before i0 = %g divider = %g vcm = %g", bias_osc, bias_divider, vcm);
    #(10e6 - 2000);
    vdd12_supply = rnm_params::vdd12;
    #20e6;
    $display("at 20 us i0 = %g vcm = %g", bias_osc, vcm);
    #20e6;
    $display("at 40 us i0 = %g vcm = %g", bias_osc, vcm);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def settle_core(tmp_path_factory):
    return compile_top(tmp_path_factory.mktemp("settle_core"), "settle_core", SETTLE_CORE)


def settled_values(result):
    assert result.returncode == 0 and "ERROR" not in result.stdout, result.stdout
    return {(when, name): float(value) for when, name, value in
            re.findall(r"(?m)^(before|at 20 us|at 40 us).*?\b(i0|vcm) = (\S+)", result.stdout)}


def test_filters_settle_with_their_time_constants(settle_core, tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("# time constants\ntau_i0 20e-6\ntau_vcm 40e-6\n")
    result = run(settle_core, f"+params={TYPICAL}", f"+settling={path}")
    vcm = parameters()["vcm"]
    found = dict(re.findall(r"(?m)^at (\d+) us i0 = (\S+)", result.stdout))
    assert set(found) == {"20", "40"}, result.stdout
    # one time constant after vdd12: 1 - 1/e, less at most one 100 ns step
    assert float(found["20"]) == pytest.approx(1 - np.exp(-1), abs=0.005)
    assert float(found["40"]) == pytest.approx(1 - np.exp(-2), abs=0.005)
    vcms = dict(re.findall(r"(?m)^at (\d+) us i0 = \S+ vcm = (\S+)", result.stdout))
    assert float(vcms["40"]) == pytest.approx(vcm * (1 - np.exp(-1)), abs=0.005 * vcm)
    assert re.search(r"(?m)^before i0 = 0 divider = 1 vcm = 0$", result.stdout), result.stdout


def test_without_settling_file_the_filters_follow_at_once(settle_core):
    result = run(settle_core, f"+params={TYPICAL}")
    assert result.returncode == 0, result.stdout
    found = re.findall(r"(?m)^at 20 us i0 = (\S+) vcm = (\S+)$", result.stdout)
    assert found and float(found[0][0]) == 1.0
    assert float(found[0][1]) == pytest.approx(parameters()["vcm"], rel=1e-9)


@pytest.mark.parametrize("text, reason", [
    ("tau_i0 20e-6\n", "needs tau_i0 and tau_vcm"),
    ("tau_i0 20e-6\ntau_vcm 40e-6\ntau_i0 1e-6\n", "unknown or repeated key tau_i0"),
    ("tau_i0 20e-6\ntau_vcm 40e-6\ntau_vret 1e-6\n", "unknown or repeated key tau_vret"),
    ("tau_i0 20e-6\ntau_vcm -4e-5\n", "is not 'name positive-number'"),
    ("tau_i0 20us\ntau_vcm 40e-6\n", "is not 'name positive-number'"),
])
def test_settling_reader_rejects_a_garbled_file(settle_core, tmp_path, text, reason):
    path = tmp_path / "settling.txt"
    path.write_text(text)
    result = run(settle_core, f"+params={TYPICAL}", f"+settling={path}")
    assert result.returncode != 0
    assert reason in result.stdout + result.stderr


def test_settling_reader_fails_on_a_missing_file(settle_core, tmp_path):
    result = run(settle_core, f"+params={TYPICAL}", f"+settling={tmp_path / 'none.txt'}")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


def test_logic_bench_fails_on_a_missing_settling_file(tmp_path):
    for corner in ("typical", "slow", "fast"):
        shutil.copy(ROOT / "tests" / "cases" / f"rnm_{corner}.txt", tmp_path)
    for corner in ("typical", "fast"):
        shutil.copy(ROOT / "tests" / "cases" / f"settling_{corner}.txt", tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", str(tmp_path),
                             "--build", str(tmp_path / "build")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "settling_slow.txt is missing" in result.stdout
    assert "failures = " not in result.stdout
