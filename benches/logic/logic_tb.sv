// Self-checking bench of the calibration logic in the loop with the real-number model
`timescale 1ns / 1ps
module logic_tb;
  localparam real PERIOD = 200.0;  // ns
  localparam int BUDGET = 256;     // cycles from the reset release to done
  localparam int SETTLE = 100;     // cycles of normal mode before the output is read
  localparam int STEPS = 252;      // LSB/8 steps each side of zero (+-31.5 LSB)

  // Ties between two codes sit exactly on the LSB/8 grid and end at exactly LSB/2, so the bound
  // allows for rounding in the model's arithmetic and nothing more.
  localparam real ROUNDING = 1.0e-9;

  logic clk = 0, rst_n = 0, cal_en = 1;
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;
  logic cmp;
  real vin = 0.0, vout;

  wicfilt_cal dut (.*);
  wicfilt_model model (.*);
  always #(PERIOD / 2) clk = ~clk;

  wire [24:0] outs = {trim1, trim2, half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done};

  int cases = 0, failures = 0, x_strobes = 0, x_cases = 0;
  real worst_residual = 0.0, worst_cycles = 0.0;
  logic [11:0] clean_codes[0:4*STEPS+1];  // codes of the first pass, for the second

  // unknown outputs and unknown comparator answers, watched at every edge of a case
  logic watch = 0;
  int unknown, case_x;
  always @(clk) if (watch) #1 if (^outs === 1'bx) unknown++;
  always @(posedge clk) if (watch && cstb === 1'b1 && cmp !== 1'b0 && cmp !== 1'b1) case_x++;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic run(input int ota, input int step, input real band);
    real offset, lsb, g1, g2, r1, r2, budget, cycles, released;
    int missed, index;
    string what;

    lsb = ota == 1 ? model.lsb1 : model.lsb2;
    offset = step * lsb / 8.0;

    // offsets and comparator set while the logic is held in reset
    rst_n = 0;
    watch = 0;
    repeat (4) @(posedge clk);
    model.vos1 = ota == 1 ? offset : 0.0;
    model.vos2 = ota == 2 ? offset : 0.0;
    model.cmp_band = band;
    unknown = 0;
    case_x = 0;
    watch = 1;
    #3 rst_n = 1;
    released = $realtime;

    cycles = 0.0;
    for (int n = 0; n < 4 * BUDGET && done !== 1'b1; n++) begin
      @(posedge clk);
      #1 cycles = ($realtime - 1.0 - released) / PERIOD;
    end
    repeat (SETTLE) @(posedge clk);
    watch = 0;

    // each OTA's residual, input-referred, and the output offset they give through G1 and G2
    g1 = (model.c1a + model.c3a + model.cqa) / model.c3a;
    g2 = model.cqa / model.c3a;
    r1 = model.searched1();
    r2 = model.searched2();
    budget = (g1 * model.lsb1 + g2 * model.lsb2) / 2.0;
    index = (ota - 1) * (2 * STEPS + 1) + step + STEPS;
    if (band == 0.0) clean_codes[index] = {trim1, trim2};

    what = "";
    missed = 0;
    if (magnitude(r1) > model.lsb1 / 2.0 * (1.0 + ROUNDING)) begin missed++; what = {what, " residual1"}; end
    if (magnitude(r2) > model.lsb2 / 2.0 * (1.0 + ROUNDING)) begin missed++; what = {what, " residual2"}; end
    if (magnitude(vout) > budget * (1.0 + ROUNDING)) begin missed++; what = {what, " output"}; end
    if (magnitude(vout - g1 * r1 - g2 * r2) > 0.01 * budget) begin missed++; what = {what, " referral"}; end
    if (band != 0.0 && {trim1, trim2} !== clean_codes[index]) begin missed++; what = {what, " x_code"}; end
    if (done !== 1'b1) begin missed++; what = {what, " done"}; end
    if (done === 1'b1 && cycles > BUDGET) begin missed++; what = {what, " cycles"}; end
    if (unknown != 0) begin missed++; what = {what, " unknown"}; end

    cases++;
    failures += missed;
    x_strobes += case_x;
    if (case_x != 0) x_cases++;
    if (magnitude(r1) / model.lsb1 > worst_residual) worst_residual = magnitude(r1) / model.lsb1;
    if (magnitude(r2) / model.lsb2 > worst_residual) worst_residual = magnitude(r2) / model.lsb2;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (missed != 0)
      $display("fail:%s: ota%0d offset %+0.3f LSB band %0.3g V: codes %0d %0d, residuals %+0.4f %+0.4f LSB, output %+0.4f mV, done %b after %0.2f cycles, %0d unknown, %0d x strobes",
               what, ota, step / 8.0, band, trim1, trim2, r1 / model.lsb1, r2 / model.lsb2, vout * 1.0e3,
               done, cycles, unknown, case_x);
  endtask

  initial begin
    real band;

    // The second pass gives the comparator a dead band of +-LSB/16, referred to the input of the OTA
    // with the smaller A_eff over the 900 ns integration (t_aeff). Only an exact tie falls in it and
    // answers x, and the search must take that x as a 0, so the codes must match the first pass.
    #1 band = (model.aeff1 < model.aeff2 ? model.aeff1 : model.aeff2) * model.lsb1 / 16.0;
    for (int pass = 0; pass < 2; pass++)
      for (int ota = 1; ota <= 2; ota++)
        for (int step = -STEPS; step <= STEPS; step++)
          run(ota, step, pass == 0 ? 0.0 : band);

    $display("cases = %0d", cases);
    $display("x_cases = %0d", x_cases);
    $display("x_strobes = %0d", x_strobes);
    $display("worst_residual_lsb = %0.4f", worst_residual);
    $display("worst_cycles = %0.2f", worst_cycles);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
