// ----------------------------------------------------------------------------
// vco_model.sv  LC VCO from the measured band table
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module vco_model #(
    parameter real GATE_TAU = 1.05e9    // ps, gate-line filter at tt (tail bench)
) (
    input  real        vtune,
    input  logic [3:0] band,
    input  logic [3:0] tail,
    input  logic       tail_fast,
    output logic       vco,
    output real        frequency,
    output real        tail_current
);

  `include "loop_table.svh"

  localparam int  PERIODS   = 4;        // periods between frequency updates, 1 ns
  localparam real GATE_STEP = 10000.0;  // ps between gate-line updates
  localparam real DAC_BASE  = 3.0;      // always-on units of the tail DAC

  // ==========================================================================
  // Mirror gate line
  // ==========================================================================

  // The gate holds a code, a real number. With tail_fast high the bypass
  // carries a code change at once, with it low the gate follows through the
  // filter. The code and tail_fast in force are the ones held since the last
  // update, so a code that changes on the edge where tail_fast falls lags.
  real  gate, gate_time;
  real  held_code;
  logic held_fast;

  task automatic advance();
    real span;
    span = $realtime - gate_time;
    if (span > 0.0) begin
      if (held_fast) gate = held_code;
      else           gate = held_code + (gate - held_code) * $exp(-span / GATE_TAU);
      gate_time = $realtime;
    end
    tail_current = DAC_BASE + gate;
  endtask

  initial begin
    gate      = 8.0;
    gate_time = 0.0;
    held_code = 8.0;
    held_fast = 1'b1;
    tail_current = DAC_BASE + gate;
  end

  // codes are unknown only before the logic's reset takes hold
  always @(tail or tail_fast) begin
    advance();
    held_code = $isunknown(tail) ? 8.0 : real'(tail);
    held_fast = (tail_fast !== 1'b0);
  end

  always begin
    #(GATE_STEP);
    advance();
  end

  // ==========================================================================
  // Oscillator
  // ==========================================================================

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
      row   = $isunknown(band) ? 8 * 9 : integer'(band) * 9;
      scale = 1.0 + table_push * (gate - table_tail_trim);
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
