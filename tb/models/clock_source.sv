// ----------------------------------------------------------------------------
// clock_source.sv  Reference input that can start late and stop at a level
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module clock_source (
    output logic clock
);

  real  frequency = 0.0;     // Hz, 0 holds the input still
  real  start     = 0.0;     // ps
  logic stop_level;
  bit   running   = 1'b0;
  real  next_edge;

  initial clock = 1'b0;

  // stop at the next edge that reaches the asked level
  task automatic halt(input logic level);
    stop_level = level;
    wait (clock == level);
    running = 1'b0;
  endtask

  task automatic run(input real hz, input real delay_ps);
    frequency = hz;
    start     = $realtime + delay_ps;
    running   = 1'b1;
  endtask

  always begin
    wait (running && frequency > 0.0);
    #(start - $realtime);
    next_edge = $realtime;
    while (running) begin
      clock     = ~clock;
      next_edge = next_edge + 0.5e12 / frequency;
      #(next_edge - $realtime);
    end
  end

endmodule
