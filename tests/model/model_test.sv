// Known answers of the real-number model, driven by the real calibration logic. Prints
// 'N passed, N failed'.
`timescale 1ns / 1ps
module model_test;
  localparam real PI = 3.14159265358979;
  localparam real FS = 10.0e6;

  logic clk = 0, rst_n = 0, cal_en = 0, cmp;
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;
  real vin = 0.0, vout;

  wicfilt_cal logic_u (.*);
  wicfilt_model model_u (.*);

  real freq = 0.0, amp = 0.0, level = 0.0;
  realtime opened = 0;  // OTA1's first release after RST_N rises
  always @(negedge ores1) if (opened == 0 && cal === 1'b1) opened = $realtime;
  real xin[0:1999], xout[0:1999], instants[0:1999];
  real offsets[5] = '{1.0e-3, -0.5e-3, 2.3e-3, -3.9e-3, 0.02e-3};
  int passed = 0, failed = 0;

  initial forever begin
    #100;
    vin = level + amp * $sin(2.0 * PI * freq * $realtime * 1.0e-9);
    clk = ~clk;
  end

  task automatic check(input string what, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // reset, release with or without calibration, and wait for CAL_DONE
  task automatic restart(input logic with_cal);
    rst_n = 0;
    cal_en = with_cal;
    repeat (4) @(posedge clk);
    #30 rst_n = 1;
    wait (done === 1'b1);
  endtask

  // a fresh run settled for 30 us, then n samples of it
  task automatic settled(input logic with_cal, input int n);
    restart(with_cal);
    #30000;
    capture(n);
  endtask

  task automatic capture(input int n);
    for (int k = 0; k < n; k++) begin
      @(posedge clk or negedge clk);
      #1;
      instants[k] = $realtime * 1.0e-9;
      xin[k] = vin;
      xout[k] = vout;
    end
  endtask

  // amplitude of the output at f by least squares over n samples (needs no whole periods)
  function automatic real amplitude(input real f, input int n);
    real scc = 0, sss = 0, scs = 0, syc = 0, sys = 0, c, s, det, a, b;
    for (int k = 0; k < n; k++) begin
      c = $cos(2.0 * PI * f * instants[k]);
      s = $sin(2.0 * PI * f * instants[k]);
      scc += c * c; sss += s * s; scs += c * s;
      syc += xout[k] * c; sys += xout[k] * s;
    end
    det = scc * sss - scs * scs;
    a = (syc * sss - sys * scs) / det;
    b = (sys * scc - syc * scs) / det;
    return $sqrt(a * a + b * b);
  endfunction

  task automatic gain_at(input real f, output real gain);
    level = 0.0;
    amp = 0.01;
    freq = f;
    settled(0, 1000);
    gain = amplitude(f, 1000) / amp;
  endtask

  task automatic dc_gain(output real gain);
    level = 0.01;
    amp = 0.0;
    settled(0, 1);
    gain = xout[0] / level;
    level = 0.0;
  endtask

  // the -3 dB point by bisection against the DC gain
  task automatic f3db(output real f);
    real lo = 200e3, hi = 1.2e6, g0, g;
    dc_gain(g0);
    repeat (24) begin
      f = (lo + hi) / 2;
      gain_at(f, g);
      if (g > g0 / $sqrt(2.0)) lo = f;
      else hi = f;
    end
  endtask

  // the loop with ideal OTAs and the given units, both sets alike
  task automatic units(input real ca, input real c1, input real c3, input real cq, input real cb,
                       input real c2);
    model_u.ca = ca; model_u.cb = cb;
    model_u.c1a = c1; model_u.c1b = c1; model_u.c3a = c3; model_u.c3b = c3;
    model_u.cqa = cq; model_u.cqb = cq; model_u.c2a = c2; model_u.c2b = c2;
    model_u.a1 = 1e12; model_u.a2 = 1e12;
    model_u.vos1 = 0; model_u.vos2 = 0; model_u.q1 = 0; model_u.q2 = 0;
  endtask

  // |D(e^jw)|^2 of the loop's denominator z^2 - (2 - kQ) z + (1 - kQ + k2 k3)
  function automatic real denominator2(input real f, input real kq, input real k23);
    real x, a1, a0;
    x = $cos(2.0 * PI * f / FS);
    a1 = -(2.0 - kq);
    a0 = 1.0 - kq + k23;
    return 1.0 + a1 * a1 + a0 * a0 - 2.0 * a0 + 2.0 * a1 * (1.0 + a0) * x + 4.0 * a0 * x * x;
  endfunction

  initial begin
    real f, g, g_image, expected, measured, first;
    #1;

    // single-sampled LDI coefficients in this loop, then the chosen units
    units(10000, 10000, 10000, 4425, 10000, 979);
    f3db(f);
    $display("LDI coefficients: f3db %.2f kHz", f / 1e3);
    check("LDI coefficients give 637.7 kHz", f > 637.0e3 && f < 638.4e3);
    units(13, 7, 7, 6, 26, 4);
    f3db(f);
    $display("chosen units: f3db %.2f kHz", f / 1e3);
    check("the chosen units give 500.36 kHz", f > 500.11e3 && f < 500.61e3);
    dc_gain(g);
    check("0 dB at DC with C1 = C3", g > 0.9999 && g < 1.0001);

    // 1 % more C1 in set A: set A and B alternate, so the input charge carries (e/2)/(1 + e/2) of
    // the tone modulated by fs/2, which the loop passes from the charge into V1 as it passes the
    // tone itself: image/tone = (c1a - c1b)/(c1a + c1b) |D(f_in)| / |D(fs/2 - f_in)|.
    units(13, 7, 7, 6, 26, 4);
    model_u.c1a = 7.07;
    level = 0.0;
    amp = 0.5;
    freq = 100e3;
    settled(0, 100);
    g = amplitude(100e3, 100);
    g_image = amplitude(FS / 2 - 100e3, 100);
    measured = 20.0 * $log10(g_image / g);
    expected = 20.0 * $log10(0.07 / 14.07)
               + 10.0 * $log10(denominator2(100e3, 6.0 / 13, 7.0 / 13 * 4.0 / 26)
                               / denominator2(FS / 2 - 100e3, 6.0 / 13, 7.0 / 13 * 4.0 / 26));
    $display("1 %% C1 mismatch: image %.2f dBc, equations %.2f dBc", measured, expected);
    check("the image of a 1 % C1 mismatch matches the equations to 0.5 dB", measured - expected < 0.5 && expected - measured < 0.5);
    model_u.c1a = 7.0;
    settled(0, 100);
    check("no image with equal sets", amplitude(FS / 2 - 100e3, 100) < 1e-9 * amplitude(100e3, 100));

    // offsets and injection reach the output with G1 = (C1 + C3 + CQ)/C3 and G2 = CQ/C3
    amp = 0.0;
    units(13, 7, 7, 6, 26, 4);
    model_u.vos1 = 1e-3;
    settled(0, 1);
    $display("vos1 = 1 mV: %.5f mV at the output", xout[0] * 1e3);
    check("OTA1's offset reaches the output with G1 = 2.857", xout[0] > 2.8567e-3 && xout[0] < 2.8576e-3);
    model_u.vos1 = 0.0;
    model_u.vos2 = 1e-3;
    settled(0, 1);
    $display("vos2 = 1 mV: %.5f mV at the output", xout[0] * 1e3);
    check("OTA2's offset reaches the output with G2 = 0.857", xout[0] > 0.8569e-3 && xout[0] < 0.8574e-3);
    model_u.vos2 = -1e-3;
    settled(0, 1);
    check("a negative offset on OTA2 gives -G2", xout[0] < -0.8569e-3 && xout[0] > -0.8574e-3);
    model_u.vos2 = 0.0;
    model_u.q1 = 20 * model_u.cu * 1e-3;
    settled(0, 1);
    check("injection q1 = Csw1 x 1 mV acts as 1 mV on OTA1", xout[0] > 2.8567e-3 && xout[0] < 2.8576e-3);
    model_u.q1 = 0.0;

    // the real search: each code rounds 32 - offset/LSB, and the trimmed output is within
    // (G1 + G2) LSB/2
    for (int i = 0; i < 5; i++) begin
      int code1, code2;
      units(13, 7, 7, 6, 26, 4);
      model_u.vos1 = offsets[i];
      model_u.vos2 = -offsets[4 - i];
      code1 = $rtoi(32.0 - offsets[i] / model_u.lsb1 + 0.5);
      code2 = $rtoi(32.0 + offsets[4 - i] / model_u.lsb2 + 0.5);
      settled(1, 1);
      $display("vos1 %.3f mV, vos2 %.3f mV: codes %0d %0d (expected %0d %0d), output %.4f mV",
               offsets[i] * 1e3, -offsets[4 - i] * 1e3, trim1, trim2, code1, code2, xout[0] * 1e3);
      check("the search rounds OTA1's code", trim1 == code1);
      check("the search rounds OTA2's code", trim2 == code2);
      check("the trimmed output is within (G1 + G2) LSB/2", xout[0] < 0.2506e-3 && xout[0] > -0.2506e-3);
    end

    // A comparator trip point of 100 mV leaves 100/526 = 0.19 mV on OTA1 untrimmed: for 1.1 mV the
    // code is then 32 - 0.91/0.135 = 25.3, not 23.9, and -100 mV gives 32 - 1.29/0.135 = 22.4.
    units(13, 7, 7, 6, 26, 4);
    model_u.aeff1 = 526.0;
    model_u.vos1 = 1.1e-3;
    restart(1);
    check("1.1 mV on OTA1 gives code 24", trim1 == 24);
    model_u.cmp_os = 0.1;
    restart(1);
    check("a 100 mV comparator trip point moves it to 25", trim1 == 25);
    model_u.cmp_os = -0.1;
    restart(1);
    check("a -100 mV comparator trip point moves it to 22", trim1 == 22);

    // The gain grows with the time from the release, A_eff at t_aeff. With 200 mV the trip point
    // leaves 0.38 mV at 1100 ns (code 26.7), 0.76 mV when the logic integrates half of t_aeff
    // (29.5) and 0.19 mV when it integrates twice t_aeff (25.3).
    model_u.cmp_os = 0.2;
    restart(1);
    check("a 200 mV trip point at t_aeff gives code 27", trim1 == 27);
    model_u.t_aeff = 2.0 * 1100.0e-9;
    restart(1);
    check("half of t_aeff gives code 29", trim1 == 29);
    model_u.t_aeff = 0.5 * 1100.0e-9;
    restart(1);
    check("twice t_aeff gives code 25", trim1 == 25);
    model_u.t_aeff = model_u.T_AEFF;
    model_u.aeff1 = model_u.AEFF1;
    model_u.cmp_os = 0.0;

    // An integration that starts before the bias has started answers x, which keeps the trial bit:
    // bit 5 of OTA1 stays set and 1.1 mV ends at code 32. The first release comes `first` ns after
    // RST_N rises, so a start-up 1 ns shorter leaves the search alone.
    opened = 0;
    restart(1);
    first = opened - model_u.powered;
    check("the first release comes after the default start-up", first > model_u.t_start * 1.0e9);
    model_u.t_start = (first - 1.0) * 1.0e-9;
    restart(1);
    check("a start-up that ends 1 ns before the first release gives code 24", trim1 == 24);
    model_u.t_start = (first + 1.0) * 1.0e-9;
    restart(1);
    check("a start-up that ends 1 ns after the first release gives code 32", trim1 == 32 && trim2 == 32);
    model_u.t_start = model_u.T_START;

    // chold low during an integration: the CMFB refresh runs into it and every answer is x
    force chold = 1'b0;
    restart(1);
    release chold;
    check("chold low during every integration ends at codes 63", trim1 == 63 && trim2 == 63);

    // banks parked during the search: the injection q1 = Csw1 x 1 mV is not seen, so the code
    // nulls OTA1's offset alone (32 for none) instead of rounding 32 - 1/0.135 = 24.6
    model_u.vos1 = 0.0;
    model_u.q1 = 20 * model_u.cu * 1e-3;
    restart(1);
    check("injection of 1 mV on OTA1 gives code 25", trim1 == 25);
    force hold = 1'b1;
    restart(1);
    release hold;
    check("with the banks parked through the search the code stays 32", trim1 == 32);
    model_u.q1 = 0.0;

    // An unknown comparator keeps every trial bit.
    model_u.cmp_band = 10.0;
    restart(1);
    check("an unknown comparator ends at codes 63", trim1 == 63 && trim2 == 63);
    model_u.cmp_band = 0.0;

    // Bit 5 0.8 LSB heavy (a 31-to-32 step of 1.8 LSB): 0.3 LSB on OTA1 overshoots at the first
    // trial (32 less the half cell), so the code ends at 31.
    units(13, 7, 7, 6, 26, 4);
    model_u.vos1 = 0.3 * model_u.lsb1;
    restart(1);
    check("0.3 LSB on OTA1 gives code 32", trim1 == 32);
    model_u.dac1_err[5] = 0.8;
    restart(1);
    check("with bit 5 0.8 LSB heavy the code is 31", trim1 == 31);
    model_u.dac1_err[5] = 0.0;
    model_u.vos1 = 0.0;

    // a parameter file, read as the model bench writes it (run from the project's root)
    model_u.load("tests/cases/model_good.par");
    check("a parameter file sets c1a and vos1", model_u.c1a == 7.07 && model_u.vos1 == 1e-3 && model_u.ca == 13);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
