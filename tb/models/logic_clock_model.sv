// ----------------------------------------------------------------------------
// logic_clock_model.sv  Static divide-by-2 making clk_logic from ref
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_clock_model (
    input  logic ref_in,
    output logic clk_logic
);

  initial clk_logic = 1'b0;

  always @(posedge ref_in) clk_logic <= ~clk_logic;

endmodule
