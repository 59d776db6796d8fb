// ----------------------------------------------------------------------------
// pump_model.sv  Charge pump current by code and vctrl
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module pump_model (
    input  logic       up,
    input  logic       dn,
    input  logic [2:0] icp,
    input  logic       preset,
    output real        current
);

  `include "loop_table.svh"

  // ---- measured pump table ----------------------------------------------------
  localparam int POINTS = 128;

  string  pump_path;
  integer pump_points;
  real    pump_vctrl [0:POINTS-1];
  real    pump_up    [0:8*POINTS-1];
  real    pump_dn    [0:8*POINTS-1];

  // A table has a corner line and 8 to 128 point lines, each vctrl and then
  // the up and dn currents of codes 0-7 in A. Anything else stops the run.
  task automatic load_pump_table();
    integer fd, status, fields, mark, i, corners;
    string  line, key, name, extra;
    real    v, c [0:15];

    fd = $fopen(pump_path, "r");
    if (fd == 0) $fatal(1, "cannot open pump table %s", pump_path);
    pump_points = 0;
    corners = 0;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0) break;
      mark = -1;
      for (i = 0; i < line.len(); i++) if (mark < 0 && line[i] == "#") mark = i;
      if (mark == 0) line = "";
      else if (mark > 0) line = line.substr(0, mark - 1);
      key = "";
      if ($sscanf(line, "%s", key) != 1) continue;

      if (key == "corner") begin
        if ($sscanf(line, "%s %s %s", key, name, extra) != 2) $fatal(1, "%s: bad corner line", pump_path);
        corners += 1;
      end else if (key == "point") begin
        fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", key, v,
                         c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7],
                         c[8], c[9], c[10], c[11], c[12], c[13], c[14], c[15], extra);
        if (fields != 18) $fatal(1, "%s: a point needs vctrl and 16 currents", pump_path);
        if (pump_points >= POINTS) $fatal(1, "%s: more than %0d points", pump_path, POINTS);
        if (pump_points > 0 && v <= pump_vctrl[pump_points - 1]) $fatal(1, "%s: vctrl not rising", pump_path);
        pump_vctrl[pump_points] = v;
        for (i = 0; i < 8; i++) begin
          pump_up[i * POINTS + pump_points] = c[2 * i];
          pump_dn[i * POINTS + pump_points] = c[2 * i + 1];
        end
        pump_points += 1;
      end else begin
        $fatal(1, "%s: unknown key %s", pump_path, key);
      end
    end
    $fclose(fd);
    if (corners != 1) $fatal(1, "%s: needs one corner line", pump_path);
    if (pump_points < 8) $fatal(1, "%s: %0d points, fewer than 8", pump_path, pump_points);
  endtask

  // Linear between points and held beyond the ends, as in the Python model.
  function automatic real pump_current(input integer code, input logic side, input real v);
    integer k, base;
    real    low, high, value;
    base = code * POINTS;
    if (v <= pump_vctrl[0]) k = 0;
    else if (v >= pump_vctrl[pump_points - 1]) k = pump_points - 2;
    else begin
      k = 0;
      while (v > pump_vctrl[k + 1]) k = k + 1;
    end
    low  = side ? pump_up[base + k] : pump_dn[base + k];
    high = side ? pump_up[base + k + 1] : pump_dn[base + k + 1];
    if (v <= pump_vctrl[0]) value = low;
    else if (v >= pump_vctrl[pump_points - 1]) value = high;
    else value = low + (high - low) * (v - pump_vctrl[k]) / (pump_vctrl[k + 1] - pump_vctrl[k]);
    return side ? ((value > 0.0) ? value : 0.0) : ((value < 0.0) ? value : 0.0);
  endfunction

  logic measured;

  initial begin
    load_table();
    measured = $value$plusargs("pump_table=%s", pump_path);
    if (measured) load_pump_table();
    current = 0.0;
  end

  // ---- output current -----------------------------------------------------------
  // Without +pump_table= the pump gives table_icp both ways at every vctrl.
  // With it, the current follows vctrl, which is read from the bench by name
  // because the bench's instance has no vctrl port.
  function automatic real output_current(input integer code, input logic on_up, input logic on_dn, input real v);
    if (!measured) return table_icp[code] * ((on_up ? 1.0 : 0.0) - (on_dn ? 1.0 : 0.0));
    return (on_up ? pump_current(code, 1'b1, v) : 0.0) + (on_dn ? pump_current(code, 1'b0, v) : 0.0);
  endfunction

  // Icarus 13 gave $isunknown true for known bits ahead of an else branch
  // that calls a function, so the reduction XOR tells an unknown input.
  always @(up, dn, icp, preset, pll_tb.vctrl) begin
    if (preset || (^{up, dn, icp} === 1'bx)) current = 0.0;
    else current = output_current(icp, up, dn, pll_tb.vctrl);
  end

endmodule
