// Self-checking bench for trim_sar around a comparator model with offset and occasional wrong votes.
`timescale 1ns/1ps

module trim_sar_tb;
  localparam real LSB_MV = 1.0;
  localparam int CYCLES_TO_READY = 2 + 8 + 18;

  logic       clk = 0;
  logic       en = 0;
  logic       pump;
  logic       cal, ready;
  logic [5:0] trim;

  real offset_mv;          // comparator offset, input-referred
  int  flip_vote = -1;     // a comparison whose decision is inverted, to exercise the majority
  int  compare_count;

  trim_sar dut (.clk(clk), .en(en), .pump(pump), .cal(cal), .ready(ready), .trim(trim));

  always #25 clk = ~clk;

  // COMPARATOR MODEL
  // It decides late in each cycle on the code it sees then, as the StrongARM does, and holds the decision.
  function automatic real trim_mv(logic [5:0] code);
    return (code[5] ? -1.0 : 1.0) * code[4:0] * LSB_MV;
  endfunction

  always @(negedge clk) begin
    #15;
    pump <= ((offset_mv + trim_mv(trim)) > 0.0) ^ (compare_count == flip_vote);
    compare_count <= compare_count + 1;
  end

  // CASES
  int failures = 0;
  int cases = 0;

  task automatic run_case(real offset, int flip);
    int cycles;
    real residual;
    offset_mv = offset;
    flip_vote = flip;
    en = 0;
    repeat (3) @(posedge clk);
    if (cal !== 1'b0 || ready !== 1'b0 || trim !== 6'd0) begin
      $display("FAIL offset %0.2f: outputs not at rest with EN low (cal %b ready %b trim %b)", offset, cal, ready, trim);
      failures++;
    end
    compare_count = 0;
    @(negedge clk) en = 1;
    cycles = 0;
    while (ready !== 1'b1 && cycles < 100) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles > 3 && ready !== 1'b1 && cal !== 1'b1) begin
        $display("FAIL offset %0.2f: cal low before READY at cycle %0d", offset, cycles);
        failures++;
        break;
      end
    end
    residual = offset + trim_mv(trim);
    cases++;
    if (ready !== 1'b1 || cal !== 1'b0) begin
      $display("FAIL offset %0.2f: no READY after %0d cycles", offset, cycles);
      failures++;
    end else if (cycles > CYCLES_TO_READY + 1) begin
      $display("FAIL offset %0.2f: READY after %0d cycles", offset, cycles);
      failures++;
    end else if (((offset > -31.0 && offset < 31.0) && (residual > 1.0 * LSB_MV || residual < -1.0 * LSB_MV))) begin
      $display("FAIL offset %0.2f flip %0d: trim %b leaves %0.2f mV", offset, flip, trim, residual);
      failures++;
    end
    // The code holds while EN is high, however the comparator moves.
    begin
      logic [5:0] held = trim;
      offset_mv = -offset;
      repeat (20) @(posedge clk);
      #1;
      if (trim !== held || ready !== 1'b1) begin
        $display("FAIL offset %0.2f: code moved after READY", offset);
        failures++;
      end
    end
  endtask

  initial begin
    pump = 0;
    compare_count = 0;
    offset_mv = 0;
    // Offsets on a grid, between codes, at the ends of the range, in both signs.
    for (int step = -31; step <= 31; step += 2) run_case(step + 0.37, -1);
    run_case(0.2, -1);
    run_case(-0.2, -1);
    // One wrong vote in each group of three must not change the result.
    for (int vote = 0; vote < 18; vote += 4) run_case(13.6, 10 + vote);
    for (int vote = 1; vote < 18; vote += 4) run_case(-21.3, 10 + vote);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
