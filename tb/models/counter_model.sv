// ----------------------------------------------------------------------------
// counter_model.sv  Band counter on fdiv2 with gate and clear
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module counter_model (
    input  logic       fdiv2,
    input  logic       en,
    input  logic       clr,
    output logic [8:0] count
);

  initial count = 9'd0;

  always @(posedge fdiv2 or posedge clr)
    if (clr)     count <= 9'd0;
    else if (en) count <= count + 9'd1;

endmodule
