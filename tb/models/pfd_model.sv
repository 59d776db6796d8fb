// ----------------------------------------------------------------------------
// pfd_model.sv  Tri-state PFD with reset delay and slip flop
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module pfd_model (
    input  logic ref_in,
    input  logic div,
    output logic up,
    output logic dn,
    output logic slip
);

  `include "loop_table.svh"

  real reset_delay;

  initial begin
    load_table();
    reset_delay = table_pfd_delay * 1.0e12;
    up   = 1'b0;
    dn   = 1'b0;
    slip = 1'b0;
  end

  always @(posedge ref_in) up <= 1'b1;
  always @(posedge div)    dn <= 1'b1;

  always begin
    wait (up && dn);
    #(reset_delay);
    up = 1'b0;
    dn = 1'b0;
  end

  always @(negedge ref_in) slip <= up | dn;

endmodule
