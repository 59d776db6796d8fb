// ----------------------------------------------------------------------------
// pump_model_tb.sv  Pump model current at set vctrl points
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

// The top is named pll_tb because the model reads pll_tb.vctrl.
module pll_tb;

  logic       up = 1'b0, dn = 1'b0, preset = 1'b0;
  logic [2:0] icp = 3'd3;
  real        current, vctrl;
  real        levels [0:3] = '{0.2, 0.9, 1.5, 1.7};
  integer     k;

  pump_model pump (.up(up), .dn(dn), .icp(icp), .preset(preset), .current(current));

  initial begin
    vctrl = 0.9;
    #10;
    for (k = 0; k < 4; k++) begin
      vctrl = levels[k];
      up = 1'b1; dn = 1'b0; #10;
      $display("UP %0.3f %0.6e", vctrl, current);
      up = 1'b0; dn = 1'b1; #10;
      $display("DN %0.3f %0.6e", vctrl, current);
      dn = 1'b0; #10;
      $display("IDLE %0.3f %0.6e", vctrl, current);
    end
    $finish;
  end

endmodule
