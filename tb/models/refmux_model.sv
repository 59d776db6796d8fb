// ----------------------------------------------------------------------------
// refmux_model.sv  Glitch-free reference multiplexer with dead-input override
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module refmux_model (
    input  logic ref_a,
    input  logic ref_b,
    input  logic sel,
    input  logic ref_lost,
    input  logic rst,
    output logic ref_out
);

  localparam int STARVE = 4;

  // 0 picks ref_a
  wire pick = sel ^ ref_lost;

  logic sync_a = 1'b0, enable_a = 1'b0;
  logic sync_b = 1'b0, enable_b = 1'b0;
  int   starve_a = 0, starve_b = 0;

  // rst holds the side not picked disabled and the picked side enabled; a
  // starved side is cleared by the timer on the picked input, since a dead
  // input can't release itself. Clear wins over set.
  wire clear_a = (rst && pick) || (starve_b >= STARVE);
  wire clear_b = (rst && !pick) || (starve_a >= STARVE);
  wire set_a   = rst && !pick;
  wire set_b   = rst && pick;

  // ---- side A ---------------------------------------------------------------
  always @(posedge ref_a or posedge clear_a or posedge set_a)
    if      (clear_a) sync_a <= 1'b0;
    else if (set_a)   sync_a <= 1'b1;
    else              sync_a <= !pick && !enable_b;

  always @(negedge ref_a or posedge clear_a or posedge set_a)
    if      (clear_a) enable_a <= 1'b0;
    else if (set_a)   enable_a <= 1'b1;
    else              enable_a <= sync_a;

  // A pick that changes under rst raises set and drops clear in one time
  // step; whichever edge is seen first, the set must stand once clear falls.
  always @(negedge clear_a)
    if (set_a) begin
      sync_a   <= 1'b1;
      enable_a <= 1'b1;
    end

  always @(posedge ref_a)
    starve_a <= (!pick && enable_b) ? starve_a + 1 : 0;

  // ---- side B ---------------------------------------------------------------
  always @(posedge ref_b or posedge clear_b or posedge set_b)
    if      (clear_b) sync_b <= 1'b0;
    else if (set_b)   sync_b <= 1'b1;
    else              sync_b <= pick && !enable_a;

  always @(negedge ref_b or posedge clear_b or posedge set_b)
    if      (clear_b) enable_b <= 1'b0;
    else if (set_b)   enable_b <= 1'b1;
    else              enable_b <= sync_b;

  // A pick that changes under rst raises set and drops clear in one time
  // step; whichever edge is seen first, the set must stand once clear falls.
  always @(negedge clear_b)
    if (set_b) begin
      sync_b   <= 1'b1;
      enable_b <= 1'b1;
    end

  always @(posedge ref_b)
    starve_b <= (pick && enable_a) ? starve_b + 1 : 0;

  assign ref_out = (ref_a && enable_a) || (ref_b && enable_b);

endmodule
