// ----------------------------------------------------------------------------
// vco_model.sv  LC VCO from the measured band table
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module vco_model (
    input  real        vtune,
    input  logic [3:0] band,
    input  logic [3:0] tail,
    output logic       vco,
    output real        frequency
);

  `include "loop_table.svh"

  localparam int PERIODS = 4;   // periods between frequency updates, 1 ns

  real    half_period, scale, volts;
  integer segment, row;

  // The frequency is taken every few periods and the table segment is
  // followed from the last one, because this loop carries most of the
  // bench's events. Relative delays round each half period to 1 fs (a few
  // ppm), and avoid $realtime, which costs more than the rest of the loop.
  // Pushing is relative to the trimmed code, where the table was measured.
  initial begin
    load_table();
    vco       = 1'b0;
    segment   = 0;
    forever begin
      if ($isunknown({band, tail})) begin
        // codes are unknown only before the logic's reset takes hold
        row   = 8 * 9;
        scale = 1.0;
      end else begin
        row   = integer'(band) * 9;
        scale = 1.0 + table_push * (integer'(tail) - table_tail_trim);
      end
      volts = vtune;
      if (volts < table_vctrl[0]) volts = table_vctrl[0];
      if (volts > table_vctrl[8]) volts = table_vctrl[8];
      while (segment > 0 && volts < table_vctrl[segment]) segment = segment - 1;
      while (segment < 7 && volts > table_vctrl[segment + 1]) segment = segment + 1;
      frequency = scale * (table_freq[row + segment] + (table_freq[row + segment + 1] - table_freq[row + segment])
                  * (volts - table_vctrl[segment]) / (table_vctrl[segment + 1] - table_vctrl[segment]));

      half_period = 0.5e12 / frequency;
      repeat (PERIODS) begin
        #(half_period) vco = 1'b1;
        #(half_period) vco = 1'b0;
      end
    end
  end

endmodule
