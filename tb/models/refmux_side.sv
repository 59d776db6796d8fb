// ----------------------------------------------------------------------------
// refmux_side.sv  One input of the reference multiplexer model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module refmux_side (
    input  logic clock,
    input  logic chosen,
    input  logic other_enable,
    input  logic set,
    input  logic clear,
    output logic enable,
    output int   starve
);

  logic sync = 1'b0;

  initial begin
    enable = 1'b0;
    starve = 0;
  end

  // enable after the other side lets go
  always @(posedge clock or posedge clear or posedge set)
    if      (clear) sync <= 1'b0;
    else if (set)   sync <= 1'b1;
    else            sync <= chosen && !other_enable;

  always @(negedge clock or posedge clear or posedge set)
    if      (clear) enable <= 1'b0;
    else if (set)   enable <= 1'b1;
    else            enable <= sync;

  // A pick that changes under rst raises set and drops clear in one time
  // step; whichever edge is seen first, the set must stand once clear falls.
  always @(negedge clear)
    if (set) begin
      sync   <= 1'b1;
      enable <= 1'b1;
    end

  // edges of the chosen input while the other side is still enabled
  always @(posedge clock)
    starve <= (chosen && other_enable) ? starve + 1 : 0;

endmodule
