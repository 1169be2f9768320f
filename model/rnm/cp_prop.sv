`timescale 1ps/1fs

module cp_prop (
  input  real        vdd12,
  input  logic       up,
  input  logic       upb,
  input  logic       dn,
  input  logic       dnb,
  input  logic [4:0] code,
  output real        vprop,
  output real        vret
);
  import rnm_params::*;

  real current;
  real updated;
  real tau;
  bit moving;
  bit outside;

  // vprop relaxes through R_p || C_p towards vret plus the pump current times R_p
  task automatic advance();
    real now = $realtime * 1e-12;
    real settled_level = vret + current * r_p;
    vprop = settled_level + (vprop - settled_level) * $exp(-(now - updated) / tau);
    updated = now;
    current = 0.0;
    if (vdd12 >= SUPPLY_PRESENT * rnm_params::vdd12)
      current = pd_gain_prop * pump_current(1'b0, code) * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0));
    moving = current != 0.0 || (vprop - vret > 1e-7 || vret - vprop > 1e-7);

    // the pump's output range is taken as vint's; an excursion is reported once and ends 10 mV back inside
    if (vprop < vint_min || vprop > vint_max) begin
      if (!outside) $error("cp_prop: vprop %.4f V outside %.3f to %.3f V", vprop, vint_min, vint_max);
      outside = 1;
    end else if (vprop > vint_min + 0.01 && vprop < vint_max - 0.01)
      outside = 0;
  endtask

  initial begin
    load();
    tau = r_p * c_p;
    vret = rnm_params::vret;
    vprop = vret;
    updated = 0.0;
    current = 0.0;
  end

  always @(up or dn or code or vdd12) advance();

  always begin
    wait (moving);
    #(picoseconds(STEP));
    advance();
  end

  always @(posedge up or posedge dn)
    assert (!$isunknown(code)) else $error("cp_prop: code %b is unknown while a pump is on", code);

endmodule
