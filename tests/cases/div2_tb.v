// Divide-by-2 model testbench
`timescale 1ns/1ps

module div2_tb;
  reg clk = 1'b0;
  reg before;
  wire q;
  wire vdd;
  wire vss;
  integer rising = 0;
  integer errors = 0;

  bd33_div2_1 dut (.CLK(clk), .Q(q), .VDD(vdd), .VSS(vss));
  bd33_tap_1 tap (.VDD(vdd), .VSS(vss));
  bd33_fill_1 fill (.VDD(vdd), .VSS(vss));

  initial begin
    // check the power-up state
    #1;
    if (q !== 1'b0) begin
      $display("FAIL: Q is %b at start, expected 0", q);
      errors = errors + 1;
    end

    // check eight clock periods
    repeat (8) begin
      before = q;
      #4 clk = 1'b1;
      #1;
      rising = rising + 1;
      if (q !== ~before) begin
        $display("FAIL: Q is %b after rising edge %0d, expected %b", q, rising, ~before);
        errors = errors + 1;
      end

      before = q;
      #4 clk = 1'b0;
      #1;
      if (q !== before) begin
        $display("FAIL: Q changed to %b on falling edge %0d", q, rising);
        errors = errors + 1;
      end
    end

    $display("div2_tb: %0d rising edges, %0d errors", rising, errors);
    $finish;
  end
endmodule
