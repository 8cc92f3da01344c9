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
  real least_integration = 1.0e9, most_integration = 0.0, least_settle = 1.0e9;
  logic [11:0] clean_codes[0:4*STEPS+1];  // codes of the pass without offset, for the dead band

  // unknown outputs and unknown comparator answers, watched at every edge of a case
  logic watch = 0;
  int unknown, case_x;
  always @(clk) if (watch) #1 if (^outs === 1'bx) unknown++;
  always @(posedge clk) if (watch && cstb === 1'b1 && cmp !== 1'b0 && cmp !== 1'b1) case_x++;

  // the sequence of each integration: from the release of an output short to the strobe
  realtime released, opened;
  int integrating = 0, first_release;  // the OTA integrating, 0 for none
  int bad_length, bad_hold, bad_chold, bad_sel, bad_settle;

  function automatic logic selected(input int ota);
    return ota == 1 ? sel1 === 1'b1 && sel2 === 1'b0 && ores2 === 1'b1
                    : sel2 === 1'b1 && sel1 === 1'b0 && ores1 === 1'b1;
  endfunction

  task automatic opening(input int ota);
    if (!watch || cal !== 1'b1) return;
    integrating = ota;
    opened = $realtime;
    if (first_release < 0) begin
      first_release = 1;
      if ($realtime - released < 2.0 * model.t_start * 1.0e9) bad_settle++;
      if ($realtime - released < least_settle) least_settle = $realtime - released;
    end
  endtask

  always @(negedge ores1) opening(1);
  always @(negedge ores2) opening(2);

  always @(posedge cstb) if (watch) begin
    real length;
    length = $realtime - opened;
    if (integrating == 0 || length - model.t_aeff * 1.0e9 > 1.0 || model.t_aeff * 1.0e9 - length > 1.0)
      bad_length++;
    if (integrating != 0 && !selected(integrating)) bad_sel++;
    if (integrating != 0 && length < least_integration) least_integration = length;
    if (integrating != 0 && length > most_integration) most_integration = length;
    integrating = 0;
  end

  always @(clk) if (watch) #1 if (integrating != 0) begin
    if (hold !== 1'b0) bad_hold++;
    if (chold !== 1'b1) bad_chold++;
    if (!selected(integrating)) bad_sel++;
  end

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic run(input int ota, input int step, input real trip, input real band, input int pass);
    real offset, lsb, g1, g2, r1, r2, bound1, bound2, budget, cycles;
    int missed, index;
    string what;

    // the step sets what the search nulls, the OTA's offset with its injection term
    lsb = ota == 1 ? model.lsb1 : model.lsb2;
    offset = step * lsb / 8.0;

    // offsets and comparator set while the logic is held in reset
    rst_n = 0;
    watch = 0;
    repeat (4) @(posedge clk);
    model.vos1 = (ota == 1 ? offset : 0.0) - (model.searched1() - model.offset1());
    model.vos2 = (ota == 2 ? offset : 0.0) - (model.searched2() - model.offset2());
    model.cmp_os = trip;
    model.cmp_band = band;
    unknown = 0;
    case_x = 0;
    integrating = 0;
    first_release = -1;
    {bad_length, bad_hold, bad_chold, bad_sel, bad_settle} = '0;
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

    // each OTA's residual, input-referred, and the output offset they give through G1 and G2; the
    // comparator's trip point, referred to each OTA's input by its A_eff, widens the bounds
    g1 = (model.c1a + model.c3a + model.cqa) / model.c3a;
    g2 = model.cqa / model.c3a;
    r1 = model.searched1();
    r2 = model.searched2();
    bound1 = model.lsb1 / 2.0 + magnitude(trip) / model.aeff1;
    bound2 = model.lsb2 / 2.0 + magnitude(trip) / model.aeff2;
    budget = g1 * bound1 + g2 * bound2;
    index = (ota - 1) * (2 * STEPS + 1) + step + STEPS;
    if (pass == 2) clean_codes[index] = {trim1, trim2};

    what = "";
    missed = 0;
    if (magnitude(r1) > bound1 * (1.0 + ROUNDING)) begin missed++; what = {what, " residual1"}; end
    if (magnitude(r2) > bound2 * (1.0 + ROUNDING)) begin missed++; what = {what, " residual2"}; end
    if (magnitude(vout) > budget * (1.0 + ROUNDING)) begin missed++; what = {what, " output"}; end
    if (magnitude(vout - g1 * r1 - g2 * r2) > 0.01 * budget) begin missed++; what = {what, " referral"}; end
    if (band != 0.0 && {trim1, trim2} !== clean_codes[index]) begin missed++; what = {what, " x_code"}; end
    if (band == 0.0 && case_x != 0) begin missed++; what = {what, " x_answer"}; end
    if (done !== 1'b1) begin missed++; what = {what, " done"}; end
    if (done === 1'b1 && cycles > BUDGET) begin missed++; what = {what, " cycles"}; end
    if (unknown != 0) begin missed++; what = {what, " unknown"}; end
    if (bad_length != 0) begin missed++; what = {what, " integration"}; end
    if (bad_settle != 0 || first_release < 0) begin missed++; what = {what, " settle"}; end
    if (bad_hold != 0) begin missed++; what = {what, " hold"}; end
    if (bad_chold != 0) begin missed++; what = {what, " chold"}; end
    if (bad_sel != 0) begin missed++; what = {what, " sel"}; end

    cases++;
    failures += missed;
    x_strobes += case_x;
    if (case_x != 0) x_cases++;
    if (magnitude(r1) / model.lsb1 > worst_residual) worst_residual = magnitude(r1) / model.lsb1;
    if (magnitude(r2) / model.lsb2 > worst_residual) worst_residual = magnitude(r2) / model.lsb2;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (missed != 0)
      $display("fail:%s: ota%0d offset %+0.3f LSB trip %+0.4g V band %0.3g V: codes %0d %0d, residuals %+0.4f %+0.4f LSB, output %+0.4f mV, done %b after %0.2f cycles, %0d unknown, %0d x strobes",
               what, ota, step / 8.0, trip, band, trim1, trim2, r1 / model.lsb1, r2 / model.lsb2, vout * 1.0e3,
               done, cycles, unknown, case_x);
  endtask

  initial begin
    real band, trip;

    // The parameter file's cmp_os is the comparator's 4.5-sigma offset, and the first two passes
    // put it on each side. The last two run with no offset. The fourth gives the comparator a dead
    // band of +-LSB/16, referred to the input of the OTA with the smaller A_eff, in which only an
    // exact tie falls. That tie answers x, the search must take the x as a 0, and so the codes must
    // match the third pass. The injection term leaves a tie some 1e-17 V off zero after rounding,
    // so the third pass puts the trip point 1 nV up, where such a tie answers 0 every time.
    #1 trip = magnitude(model.cmp_os);
    band = (model.aeff1 < model.aeff2 ? model.aeff1 : model.aeff2) * model.lsb1 / 16.0;
    for (int pass = 0; pass < 4; pass++)
      for (int ota = 1; ota <= 2; ota++)
        for (int step = -STEPS; step <= STEPS; step++)
          run(ota, step, pass == 0 ? trip : (pass == 1 ? -trip : (pass == 2 ? 1.0e-9 : 0.0)),
              pass == 3 ? band : 0.0, pass);

    $display("cases = %0d", cases);
    $display("trip_mv = %0.4f", trip * 1.0e3);
    $display("x_cases = %0d", x_cases);
    $display("x_strobes = %0d", x_strobes);
    $display("worst_residual_lsb = %0.4f", worst_residual);
    $display("worst_cycles = %0.2f", worst_cycles);
    $display("integration_ns_least = %0.2f", least_integration);
    $display("integration_ns_most = %0.2f", most_integration);
    $display("first_release_us = %0.3f", least_settle * 1.0e-3);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
