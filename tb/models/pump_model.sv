// ----------------------------------------------------------------------------
// pump_model.sv  Charge pump current by code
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

  initial begin
    load_table();
    current = 0.0;
  end

  // preset turns every unit off
  always @(up, dn, icp, preset) begin
    if (preset || $isunknown({up, dn, icp})) current = 0.0;
    else current = table_icp[icp] * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
  end

endmodule
