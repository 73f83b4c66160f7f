// Reset test for trim_sar: with EN low for two clock cycles every output must be known, and stay known.
`timescale 1ns/1ps

module trim_sar_reset_tb;
  logic       clk = 0;
  logic       en = 0;
  logic       pump = 0;
  logic       cal, ready;
  logic [5:0] trim;
  int         unknown = 0;
  bit         checking = 0;

  trim_sar dut (.clk(clk), .en(en), .pump(pump), .cal(cal), .ready(ready), .trim(trim));

  always #25 clk = ~clk;
  always @(negedge clk) pump <= $urandom_range(1);

  always #5 if (checking && (^{cal, ready, trim}) === 1'bx) begin
    unknown++;
    $display("unknown output at %0t: cal %b ready %b trim %b", $realtime, cal, ready, trim);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    repeat (2) @(posedge clk);
    #1 checking = 1;
    if ({cal, ready, trim} !== 8'b0) begin
      unknown++;
      $display("outputs not at rest after reset: cal %b ready %b trim %b", cal, ready, trim);
    end
    repeat (3) @(posedge clk);
    en = 1;
    repeat (40) @(posedge clk);
    en = 0;
    #7;
    if ({cal, ready, trim} !== 8'b0) begin
      unknown++;
      $display("outputs not cleared as EN fell: cal %b ready %b trim %b", cal, ready, trim);
    end
    repeat (5) @(posedge clk);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
