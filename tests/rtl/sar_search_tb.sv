// Self-checking test of the calibration search alone (not the model bench): an ideal comparator
// answers cmp = 1 when the trial code, less the half-LSB cell, lies above the ideal code t of the
// OTA under trim. t sweeps the trim range in LSB/8 steps for each OTA; the search must end with
// |t - code| <= 1/2 LSB, within the cycle budget. Prints 'N passed, N failed'.
`timescale 1ns / 1ps
module sar_search_tb;
  logic clk = 0, rst_n = 0, cal_en = 1, cmp;
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;
  real t1, t2;
  logic force_x = 0;  // the comparator answers x (metastable or undriven)
  int passed = 0, failed = 0, cycles, worst_cycles = 0;

  wicfilt_cal dut (.*);
  always #100 clk = ~clk;

  // The comparator decides at the rising edge of its strobe and holds its answer.
  always @(posedge cstb) begin
    if (force_x) cmp <= 1'bx;
    else if (sel1) cmp <= (trim1 - 0.5 * half1) > t1;
    else if (sel2) cmp <= (trim2 - 0.5 * half2) > t2;
    else cmp <= 1'bx;
  end

  task automatic run(input real a, input real b);
    rst_n = 0;
    t1 = a; t2 = b;
    repeat (4) @(posedge clk);
    #3 rst_n = 1;
    cycles = 0;
    while (!done && cycles < 1000) begin
      @(posedge clk);
      cycles++;
    end
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (done && cycles <= 256 && (t1 - trim1) <= 0.5 && (trim1 - t1) <= 0.5 && (t2 - trim2) <= 0.5 && (trim2 - t2) <= 0.5
        && !half1 && !half2 && !cal && fben && !hold && !irst)
      passed++;
    else begin
      failed++;
      $display("miss: t1=%0.3f code1=%0d t2=%0.3f code2=%0d done=%b cycles=%0d", t1, trim1, t2, trim2, done, cycles);
    end
  endtask

  initial begin
    for (int k = 0; k <= 8 * 63; k++) run(k / 8.0, 63.0 - k / 8.0);
    // Beyond the range the codes must end at the rails (0 and 63), not wrap.
    rst_n = 0; t1 = -3.0; t2 = 70.0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1;
    wait (done);
    if (trim1 == 6'd0 && trim2 == 6'd63) passed++;
    else begin failed++; $display("miss: out of range gave codes %0d %0d", trim1, trim2); end
    // A comparator that never answers (x) keeps every trial bit: codes 63, and done still rises.
    rst_n = 0; force_x = 1;
    repeat (4) @(posedge clk);
    #3 rst_n = 1;
    wait (done);
    if (trim1 == 6'd63 && trim2 == 6'd63) passed++;
    else begin failed++; $display("miss: unknown comparator gave codes %0d %0d", trim1, trim2); end
    $display("worst cycles = %0d", worst_cycles);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
