`timescale 1ps/1fs

package rnm_params;

  real f_ref, vdd12, vdd25, vcm, vret, vpreset_low, vpreset_mid, vpreset_high, vint_min, vint_max;
  real band_f0[16];
  real tune_a1, tune_a2, tune_p, lag;
  real cp_prop_current[5], cp_int_current[5];
  real pd_gain_prop, pd_gain_int, r_p, c_p, c_i, reset, detector_delay;
  real delay_div2, delay_cml2cmos, delay_tspc;
  real tau_i0, tau_vcm;
  bit band_only;
  bit loaded;

  localparam int KEYS = 50;
  localparam int TUNE_KEYS = 7;

  // continuous nets are advanced at every input event and at this step while they move, well inside the
  // tune path's lag and the reference period
  localparam real STEP = 100e-12;

  localparam real SUPPLY_PRESENT = 0.9;

  // I0 and vcm settle over tens of microseconds behind their low-passes, so they are advanced at a
  // coarser step until they are within 1e-6 of their targets
  localparam real SETTLE_STEP = 100e-9;
  localparam real SETTLED = 1e-6;

  function automatic int measured_code(int index);
    return index == 4 ? 31 : 8 * index;
  endfunction

  function automatic string key_name(int index);
    case (index)
      0: return "f_ref";
      1: return "vdd12";
      2: return "vdd25";
      3: return "vcm";
      4: return "vret";
      5: return "vpreset_low";
      6: return "vpreset_mid";
      7: return "vpreset_high";
      8: return "vint_min";
      9: return "vint_max";
      10: return "pd_gain_prop";
      11: return "pd_gain_int";
      12: return "r_p";
      13: return "c_p";
      14: return "c_i";
      15: return "reset";
      16: return "detector_delay";
      17: return "tune_a1";
      18: return "tune_a2";
      19: return "tune_p";
      20: return "lag";
      21: return "delay_div2";
      22: return "delay_cml2cmos";
      23: return "delay_tspc";
      default:
        if (index < 24 + 5) return $sformatf("cp_prop_code_%0d", measured_code(index - 24));
        else if (index < 24 + 10) return $sformatf("cp_int_code_%0d", measured_code(index - 29));
        else if (index < KEYS) return $sformatf("band_f0_%0d", index - 34);
        else return "";
    endcase
  endfunction

  function automatic bit tune_key(int index);
    return index >= 17 && index < 17 + TUNE_KEYS;
  endfunction

  function automatic void store(int index, real value);
    case (index)
      0: f_ref = value;
      1: vdd12 = value;
      2: vdd25 = value;
      3: vcm = value;
      4: vret = value;
      5: vpreset_low = value;
      6: vpreset_mid = value;
      7: vpreset_high = value;
      8: vint_min = value;
      9: vint_max = value;
      10: pd_gain_prop = value;
      11: pd_gain_int = value;
      12: r_p = value;
      13: c_p = value;
      14: c_i = value;
      15: reset = value;
      16: detector_delay = value;
      17: tune_a1 = value;
      18: tune_a2 = value;
      19: tune_p = value;
      20: lag = value;
      21: delay_div2 = value;
      22: delay_cml2cmos = value;
      23: delay_tspc = value;
      default:
        if (index < 29) cp_prop_current[index - 24] = value;
        else if (index < 34) cp_int_current[index - 29] = value;
        else band_f0[index - 34] = value;
    endcase
  endfunction

  function automatic int key_index(string name);
    for (int index = 0; index < KEYS; index++)
      if (key_name(index) == name) return index;
    return -1;
  endfunction

  task automatic load();
    string path, line, name, text, extra;
    int file, fields, index, number;
    real value;
    bit seen[KEYS];
    if (loaded) return;
    loaded = 1;
    band_only = $test$plusargs("band_only");
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm_params: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rnm_params: cannot open %s", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "rnm_params: %s line %0d is not 'name value': %s", path, number, line);
      index = key_index(name);
      if (index < 0) $fatal(1, "rnm_params: %s line %0d: unknown key %s", path, number, name);
      if (seen[index]) $fatal(1, "rnm_params: %s line %0d: key %s repeated", path, number, name);
      if ($sscanf(text, "%f%s", value, extra) != 1)
        $fatal(1, "rnm_params: %s line %0d: %s is not a number: %s", path, number, name, text);
      seen[index] = 1;
      store(index, value);
    end
    $fclose(file);

    for (index = 0; index < KEYS; index++)
      if (!seen[index] && !(band_only && tune_key(index)))
        $fatal(1, "rnm_params: %s has no key %s", path, key_name(index));

    // without a settling file I0 and vcm follow the supplies at once, as on settled supplies
    tau_i0 = 0.0;
    tau_vcm = 0.0;
    if ($value$plusargs("settling=%s", path)) load_settling(path);
  endtask

  task automatic load_settling(string path);
    string line, name, text, extra;
    int file, fields, number;
    real value;
    bit seen_i0, seen_vcm;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rnm_params: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2 || $sscanf(text, "%f%s", value, extra) != 1 || !(value > 0.0))
        $fatal(1, "rnm_params: %s line %0d is not 'name positive-number': %s", path, number, line);
      if (name == "tau_i0" && !seen_i0) begin
        tau_i0 = value;
        seen_i0 = 1;
      end else if (name == "tau_vcm" && !seen_vcm) begin
        tau_vcm = value;
        seen_vcm = 1;
      end else
        $fatal(1, "rnm_params: %s line %0d: unknown or repeated key %s", path, number, name);
    end
    $fclose(file);
    if (!seen_i0 || !seen_vcm) $fatal(1, "rnm_params: %s needs tau_i0 and tau_vcm", path);
  endtask

  function automatic real settle(real value, real target, real elapsed, real tau);
    return tau > 0.0 ? target + (value - target) * $exp(-elapsed / tau) : target;
  endfunction

  function automatic real pump_current(bit integral, logic [4:0] code);
    int segment;
    real low, high;
    if ($isunknown(code)) return 0.0;
    for (segment = 0; segment < 3 && code > measured_code(segment + 1); segment++);
    low = integral ? cp_int_current[segment] : cp_prop_current[segment];
    high = integral ? cp_int_current[segment + 1] : cp_prop_current[segment + 1];
    return low + (high - low) * (code - measured_code(segment))
                 / (measured_code(segment + 1) - measured_code(segment));
  endfunction

  function automatic real tune(real vint, real vprop);
    real x = vint - vcm;
    return tune_a1 * x + tune_a2 * x * x + tune_p * (vprop - vret);
  endfunction

  function automatic real frequency(int band, real vint, real vprop);
    return band_f0[band] * (1.0 + tune(vint, vprop));
  endfunction

  function automatic real preset_level(logic [1:0] cal_sel);
    case (cal_sel)
      2'b01: return vpreset_low;
      2'b10: return vpreset_high;
      default: return vpreset_mid;
    endcase
  endfunction

  function automatic real picoseconds(real seconds);
    return seconds * 1e12;
  endfunction

endpackage
