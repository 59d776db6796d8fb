// ----------------------------------------------------------------------------
// divider_model.sv  Feedback divider, /32 to fdiv and /64 to fdiv2
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module divider_model (
    input  logic vco,
    input  logic rst,
    output logic fdiv,
    output logic fdiv2
);

  logic [4:0] stages = 5'd0;

  initial fdiv2 = 1'b0;

  always @(posedge vco or posedge rst)
    if (rst) stages <= 5'd0;
    else     stages <= stages + 5'd1;

  assign fdiv = stages[4];

  always @(posedge fdiv or posedge rst)
    if (rst) fdiv2 <= 1'b0;
    else     fdiv2 <= ~fdiv2;

endmodule
