`timescale 1ps/1fs

module cp_int (
  input  real        vdd12,
  input  logic       up,
  input  logic       upb,
  input  logic       dn,
  input  logic       dnb,
  input  logic [4:0] code,
  input  logic       preset,
  input  logic [1:0] cal_sel,
  output real        vcm,
  output real        vint
);
  import rnm_params::*;

  real current;
  real updated;
  bit moving;
  bit outside;

  // vcm comes from a ladder on vdd12 behind a low-pass; the presets come from an unfiltered ladder
  real vcm_target;
  real vcm_tau;

  rnm_low_pass vcm_filter (.target(vcm_target), .tau(vcm_tau), .value(vcm));

  task automatic follow_supply();
    vcm_target = vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12 ? rnm_params::vcm : 0.0;
  endtask

  always @(vdd12) follow_supply();

  task automatic advance();
    real now = $realtime * 1e-12;
    vint += current * (now - updated) / c_i;

    // the pump's output stops at the rails
    if (vint < 0.0) vint = 0.0;
    if (vint > vdd12) vint = vdd12;

    updated = now;
    current = 0.0;
    if (preset === 1'b1)
      vint = preset_level(cal_sel);
    else if (vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12)
      current = pd_gain_int * pump_current(1'b1, code) * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0));
    moving = current != 0.0;

    // an excursion is reported once: it ends only 10 mV back inside the range
    if (preset === 1'b0 && (vint < vint_min || vint > vint_max)) begin
      if (!outside) $error("cp_int: vint %.4f V outside %.3f to %.3f V with the loop closed", vint, vint_min, vint_max);
      outside = 1;
    end else if (preset === 1'b1 || (vint > vint_min + 0.01 && vint < vint_max - 0.01))
      outside = 0;
  endtask

  initial begin
    load();
    vcm_tau = tau_vcm;
    follow_supply();
    vint = vpreset_mid;
    updated = 0.0;
    current = 0.0;
  end

  always @(up or dn or code or preset or cal_sel or vdd12) advance();

  always begin
    wait (moving);
    #(picoseconds(STEP));
    advance();
  end

  always @(preset or cal_sel)
    assert (!$isunknown(preset) && (preset !== 1'b1 || (!$isunknown(cal_sel) && cal_sel != 2'b11)))
      else $error("cp_int: preset %b with cal_sel %b is not a legal level", preset, cal_sel);

  always @(posedge up or posedge dn)
    assert (!$isunknown(code)) else $error("cp_int: code %b is unknown while a pump is on", code);

endmodule
