// ----------------------------------------------------------------------------
// watchdog_model.sv  Reference watchdog on fdiv2 with sticky latch
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module watchdog_model (
    input  logic fdiv2,
    input  logic clk_logic,
    input  logic clr,
    input  logic rst,
    output logic ref_lost
);

  localparam int LIMIT = 4;

  int edges = 0;

  // +watchdog_set powers the latch and counter up set
  initial begin
    ref_lost = $test$plusargs("watchdog_set") ? 1'b1 : 1'b0;
    edges    = $test$plusargs("watchdog_set") ? LIMIT : 0;
  end

  always @(clk_logic) edges = 0;

  always @(clr or rst)
    if (clr || rst) begin
      edges    = 0;
      ref_lost = 1'b0;
    end

  always @(posedge fdiv2)
    if (!(clr || rst)) begin
      edges = edges + 1;
      if (edges >= LIMIT) ref_lost = 1'b1;
    end

endmodule
