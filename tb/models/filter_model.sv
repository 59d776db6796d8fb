// ----------------------------------------------------------------------------
// filter_model.sv  Loop filter with the VCO control-input load and preset
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module filter_model (
    input  real  current,
    input  logic preset,
    output real  vctrl,
    output real  vtune
);

  `include "loop_table.svh"

  // ---- constants ------------------------------------------------------------
  localparam real STEP      = 200.0;     // ps
  localparam real PRESET_R  = 10.0e3;    // pass gate into the vdd/2 divider
  localparam int  SUBSTEPS  = 40;

  // supply of the table's corner, from +vdd=
  real vdd, preset_v;

  // States are the voltages on C2 (vctrl), C1 and the load capacitor (vtune).
  real phi_off [0:8], gamma_off [0:2];
  real phi_on  [0:8], gamma_on  [0:2], drive_on [0:2];

  real charge, last_current, last_time, tick_time;

  function automatic real slope(input integer row, input real s0, input real s1, input real s2,
                                input real i_in, input real v_src, input real g_src);
    case (row)
      0: return (i_in + (s1 - s0) / table_r1 + (s2 - s0) / table_load_r + g_src * (v_src - s0)) / table_c2;
      1: return (s0 - s1) / (table_r1 * table_c1);
      default: return (s0 - s2) / (table_load_r * table_load_c);
    endcase
  endfunction

  // One step of the network from a start state by many RK4 substeps, so
  // that the run itself needs only a 3 x 3 product each step.
  real out0, out1, out2;

  task automatic integrate(input real a0, input real a1, input real a2, input real i_in,
                           input real v_src, input real g_src);
    real s0, s1, s2, k10, k11, k12, k20, k21, k22, k30, k31, k32, k40, k41, k42, h;
    integer n;
    h = STEP * 1.0e-12 / SUBSTEPS;
    s0 = a0;
    s1 = a1;
    s2 = a2;
    for (n = 0; n < SUBSTEPS; n++) begin
      k10 = slope(0, s0, s1, s2, i_in, v_src, g_src);
      k11 = slope(1, s0, s1, s2, i_in, v_src, g_src);
      k12 = slope(2, s0, s1, s2, i_in, v_src, g_src);
      k20 = slope(0, s0 + 0.5 * h * k10, s1 + 0.5 * h * k11, s2 + 0.5 * h * k12, i_in, v_src, g_src);
      k21 = slope(1, s0 + 0.5 * h * k10, s1 + 0.5 * h * k11, s2 + 0.5 * h * k12, i_in, v_src, g_src);
      k22 = slope(2, s0 + 0.5 * h * k10, s1 + 0.5 * h * k11, s2 + 0.5 * h * k12, i_in, v_src, g_src);
      k30 = slope(0, s0 + 0.5 * h * k20, s1 + 0.5 * h * k21, s2 + 0.5 * h * k22, i_in, v_src, g_src);
      k31 = slope(1, s0 + 0.5 * h * k20, s1 + 0.5 * h * k21, s2 + 0.5 * h * k22, i_in, v_src, g_src);
      k32 = slope(2, s0 + 0.5 * h * k20, s1 + 0.5 * h * k21, s2 + 0.5 * h * k22, i_in, v_src, g_src);
      k40 = slope(0, s0 + h * k30, s1 + h * k31, s2 + h * k32, i_in, v_src, g_src);
      k41 = slope(1, s0 + h * k30, s1 + h * k31, s2 + h * k32, i_in, v_src, g_src);
      k42 = slope(2, s0 + h * k30, s1 + h * k31, s2 + h * k32, i_in, v_src, g_src);
      s0 = s0 + h / 6.0 * (k10 + 2.0 * k20 + 2.0 * k30 + k40);
      s1 = s1 + h / 6.0 * (k11 + 2.0 * k21 + 2.0 * k31 + k41);
      s2 = s2 + h / 6.0 * (k12 + 2.0 * k22 + 2.0 * k32 + k42);
    end
    out0 = s0;
    out1 = s1;
    out2 = s2;
  endtask

  task automatic build(input logic on);
    real g_src;
    integer c;
    g_src = on ? 1.0 / PRESET_R : 0.0;
    for (c = 0; c < 3; c++) begin
      integrate(c == 0 ? 1.0 : 0.0, c == 1 ? 1.0 : 0.0, c == 2 ? 1.0 : 0.0, 0.0, 0.0, g_src);
      if (on) begin phi_on[c] = out0;  phi_on[3 + c] = out1;  phi_on[6 + c] = out2;  end
      else    begin phi_off[c] = out0; phi_off[3 + c] = out1; phi_off[6 + c] = out2; end
    end
    integrate(0.0, 0.0, 0.0, 1.0, 0.0, g_src);
    if (on) begin gamma_on[0] = out0;  gamma_on[1] = out1;  gamma_on[2] = out2;  end
    else    begin gamma_off[0] = out0; gamma_off[1] = out1; gamma_off[2] = out2; end
    integrate(0.0, 0.0, 0.0, 0.0, preset_v, g_src);
    drive_on[0] = out0;
    drive_on[1] = out1;
    drive_on[2] = out2;
  endtask

  // ---- step, unrolled because it runs every step -------------------------
  real a00, a01, a02, a10, a11, a12, a20, a21, a22, b0, b1, b2, d0, d1, d2;
  real x0, x1, x2, y0, y1, y2, average;

  task automatic pick(input logic on);
    if (on) begin
      a00 = phi_on[0]; a01 = phi_on[1]; a02 = phi_on[2];
      a10 = phi_on[3]; a11 = phi_on[4]; a12 = phi_on[5];
      a20 = phi_on[6]; a21 = phi_on[7]; a22 = phi_on[8];
      b0 = gamma_on[0]; b1 = gamma_on[1]; b2 = gamma_on[2];
      d0 = drive_on[0]; d1 = drive_on[1]; d2 = drive_on[2];
    end else begin
      a00 = phi_off[0]; a01 = phi_off[1]; a02 = phi_off[2];
      a10 = phi_off[3]; a11 = phi_off[4]; a12 = phi_off[5];
      a20 = phi_off[6]; a21 = phi_off[7]; a22 = phi_off[8];
      b0 = gamma_off[0]; b1 = gamma_off[1]; b2 = gamma_off[2];
      d0 = 0.0; d1 = 0.0; d2 = 0.0;
    end
  endtask

  initial begin
    load_table();
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd= plusarg");
    if (vdd < 1.0 || vdd > 2.5) $fatal(1, "vdd %g V out of range", vdd);
    preset_v = vdd / 2.0;
    build(1'b0);
    build(1'b1);
    pick(preset === 1'b1);
    x0 = 0.0;
    x1 = 0.0;
    x2 = 0.0;
    vctrl = 0.0;
    vtune = 0.0;
    charge = 0.0;
    last_current = 0.0;
    last_time = 0.0;
    tick_time = 0.0;
    forever begin
      #(STEP);
      tick_time = tick_time + STEP;
      charge = charge + last_current * (tick_time - last_time);
      last_time = tick_time;
      average = charge / STEP;
      charge = 0.0;
      y0 = a00 * x0 + a01 * x1 + a02 * x2 + b0 * average + d0;
      y1 = a10 * x0 + a11 * x1 + a12 * x2 + b1 * average + d1;
      y2 = a20 * x0 + a21 * x1 + a22 * x2 + b2 * average + d2;
      // the pump's output devices leave saturation at the rails
      x0 = (y0 < 0.0) ? 0.0 : (y0 > vdd) ? vdd : y0;
      x1 = (y1 < 0.0) ? 0.0 : (y1 > vdd) ? vdd : y1;
      x2 = (y2 < 0.0) ? 0.0 : (y2 > vdd) ? vdd : y2;
      vctrl = x0;
      vtune = x2;
    end
  end

  always @(preset) pick(preset === 1'b1);

  // charge of the pump within the step, exact at its edges
  always @(current) begin
    charge = charge + last_current * ($realtime - last_time);
    last_current = current;
    last_time = $realtime;
  end

endmodule
