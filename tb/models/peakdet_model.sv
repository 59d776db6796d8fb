// ----------------------------------------------------------------------------
// peakdet_model.sv  Amplitude detector against the trip code
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module peakdet_model (
    input  logic [3:0] tail,
    output logic       amp_low
);

  `include "loop_table.svh"

  localparam real RESPONSE = 60000.0;   // ps, tank and detector settling

  integer trip;
  logic   low_now;

  initial begin
    load_table();
    trip = table_tail_trip;
    if ($value$plusargs("tail_trip=%d", trip)) $display("INFO peakdet trip code forced to %0d", trip);
    low_now = 1'b0;
    amp_low = 1'b0;
  end

  always @(tail or trip) low_now = (integer'(tail) <= trip);
  always @(low_now) amp_low <= #(RESPONSE) low_now;

endmodule
