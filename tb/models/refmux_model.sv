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

  logic enable_a, enable_b;
  int   starve_a, starve_b;

  // rst holds the side not picked disabled and the picked side enabled; a
  // starved side is cleared by the timer on the picked input, since a dead
  // input can't release itself. Clear wins over set.
  wire clear_a = (rst && pick) || (starve_b >= STARVE);
  wire clear_b = (rst && !pick) || (starve_a >= STARVE);
  wire set_a   = rst && !pick;
  wire set_b   = rst && pick;

  refmux_side side_a (.clock(ref_a), .chosen(!pick), .other_enable(enable_b), .set(set_a), .clear(clear_a),
                      .enable(enable_a), .starve(starve_a));
  refmux_side side_b (.clock(ref_b), .chosen(pick), .other_enable(enable_a), .set(set_b), .clear(clear_b),
                      .enable(enable_b), .starve(starve_b));

  assign ref_out = (ref_a && enable_a) || (ref_b && enable_b);

endmodule
