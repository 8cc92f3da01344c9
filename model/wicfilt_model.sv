// Real-number model of wicfilt, driven by the calibration logic's outputs. Every clock edge ends a
// phase (fs = 10 MHz), and in normal mode the set that delivered in it (B while clk was high, A
// while it was low) moves both delaying integrators by the charge that it sampled at the edge
// before, with finite OTA gain, first-order settling, offsets, trim and switch injection. In
// calibration the released OTA integrates its effective input offset open loop with the search's
// gain, and the comparator decides on its output at the rising strobe. An integration that overlaps
// the start-up after RST_N rises, or the CMFB refresh (chold low), gives the comparator no valid input.
`timescale 1ns / 1ps
module wicfilt_model #(
    // capacitors in units, delivered charge per path and set
    parameter real CA = 13.0,
    parameter real CB = 26.0,
    parameter real C1 = 7.0,
    parameter real C3 = 7.0,
    parameter real CQ = 6.0,
    parameter real C2 = 4.0,
    parameter real CU = 53.0e-15,     // one unit, F
    // OTAs
    parameter real A1 = 2400.0,       // DC gain, 67.6 dB
    parameter real A2 = 2400.0,
    parameter real GBW1 = 92.0e6,     // unity-gain frequency, Hz
    parameter real GBW2 = 92.0e6,
    parameter real CP1 = 0.0,         // virtual-ground parasitic, units
    parameter real CP2 = 0.0,
    parameter real T_SETTLE = 90.0e-9,
    parameter real VOS1 = 0.0,        // input offsets, V
    parameter real VOS2 = 0.0,
    parameter real Q1 = 0.0,          // injection per phase into each virtual ground, C
    parameter real Q2 = 0.0,
    // calibration
    parameter real AEFF1 = 619.5,
    parameter real AEFF2 = 463.2,
    parameter real T_AEFF = 1100.0e-9, // integration time at which AEFF holds, s
    parameter real T_START = 2.213e-6, // bias start-up after the release of RST_N, s
    parameter real VSAT = 1.0,        // differential output limit, V
    parameter real LSB1 = 0.135e-3,   // trim step, input-referred, V
    parameter real LSB2 = 0.135e-3,
    parameter real HALF_STEP = -0.5,  // the half cell's step, LSB
    parameter real CMP_OS = 0.0,      // comparator trip point, V
    parameter real CMP_BAND = 0.0     // inputs closer than this to the trip point give x, V
) (
    input  logic       clk,
    input  logic       rst_n,  // taken as the start of power-up (release at 90 % of the supply)
    input  logic [5:0] trim1,
    input  logic [5:0] trim2,
    input  logic       half1,
    input  logic       half2,
    input  logic       cal,
    input  logic       fben,
    input  logic       hold,
    input  logic       chold,  // the CMFB is not modelled, only whether it is parked
    input  logic       sel1,
    input  logic       sel2,
    input  logic       ores1,
    input  logic       ores2,
    input  logic       irst,
    input  logic       cstb,
    input  real        vin,
    output real        vout,
    output logic       cmp
);
  // parameters a testbench may assign before it releases reset
  real ca, cb, c1a, c1b, c3a, c3b, cqa, cqb, c2a, c2b, cu;
  real a1, a2, gbw1, gbw2, cp1, cp2, t_settle;
  real vos1, vos2, q1, q2;
  real aeff1, aeff2, t_aeff, t_start, vsat, lsb1, lsb2, half1_step, half2_step, cmp_os, cmp_band;
  real dac1_err[0:5], dac2_err[0:5];  // bit weight errors, LSB

  // state: each OTA's differential output at the end of the last phase, and the input sampled then
  real v1 = 0.0, v2 = 0.0, vin_held = 0.0;
  realtime last_edge = 0, powered = 0;

  // whether an open-loop integration so far gives the comparator a valid input
  logic valid1 = 1'b1, valid2 = 1'b1;

  initial begin
    string path;
    ca = CA; cb = CB; cu = CU;
    c1a = C1; c1b = C1; c3a = C3; c3b = C3; cqa = CQ; cqb = CQ; c2a = C2; c2b = C2;
    a1 = A1; a2 = A2; gbw1 = GBW1; gbw2 = GBW2; cp1 = CP1; cp2 = CP2; t_settle = T_SETTLE;
    vos1 = VOS1; vos2 = VOS2; q1 = Q1; q2 = Q2;
    aeff1 = AEFF1; aeff2 = AEFF2; t_aeff = T_AEFF; t_start = T_START; vsat = VSAT;
    lsb1 = LSB1; lsb2 = LSB2; half1_step = HALF_STEP; half2_step = HALF_STEP; cmp_os = CMP_OS; cmp_band = CMP_BAND;
    for (int b = 0; b < 6; b++) begin
      dac1_err[b] = 0.0;
      dac2_err[b] = 0.0;
    end
    if ($value$plusargs("params=%s", path)) load(path);
  end

  // Lines "name = value"; # starts a comment. An unknown name or a garbled line stops the run.
  task automatic load(input string path);
    int fd, n, bit_index;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wicfilt_model: cannot open %s", path);
    while ($fgets(line, fd) != 0) begin
      n = $sscanf(line, "%s = %f", name, value);
      if (n <= 0 || name.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "wicfilt_model: %s: not a line 'name = value': %s", path, line);
      if (name == "ca") ca = value;
      else if (name == "cb") cb = value;
      else if (name == "c1a") c1a = value;
      else if (name == "c1b") c1b = value;
      else if (name == "c3a") c3a = value;
      else if (name == "c3b") c3b = value;
      else if (name == "cqa") cqa = value;
      else if (name == "cqb") cqb = value;
      else if (name == "c2a") c2a = value;
      else if (name == "c2b") c2b = value;
      else if (name == "cu") cu = value;
      else if (name == "a1") a1 = value;
      else if (name == "a2") a2 = value;
      else if (name == "gbw1") gbw1 = value;
      else if (name == "gbw2") gbw2 = value;
      else if (name == "cp1") cp1 = value;
      else if (name == "cp2") cp2 = value;
      else if (name == "t_settle") t_settle = value;
      else if (name == "vos1") vos1 = value;
      else if (name == "vos2") vos2 = value;
      else if (name == "q1") q1 = value;
      else if (name == "q2") q2 = value;
      else if (name == "aeff1") aeff1 = value;
      else if (name == "aeff2") aeff2 = value;
      else if (name == "t_aeff") t_aeff = value;
      else if (name == "t_start") t_start = value;
      else if (name == "vsat") vsat = value;
      else if (name == "lsb1") lsb1 = value;
      else if (name == "lsb2") lsb2 = value;
      else if (name == "half1_step") half1_step = value;
      else if (name == "half2_step") half2_step = value;
      else if (name == "cmp_os") cmp_os = value;
      else if (name == "cmp_band") cmp_band = value;
      else if ($sscanf(name, "dac1_err%d", bit_index) == 1 && bit_index >= 0 && bit_index < 6)
        dac1_err[bit_index] = value;
      else if ($sscanf(name, "dac2_err%d", bit_index) == 1 && bit_index >= 0 && bit_index < 6)
        dac2_err[bit_index] = value;
      else $fatal(1, "wicfilt_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
  endtask

  // Trim correction referred to the OTA's input: a larger code moves the output up, and the half
  // cell moves it down by about half a step. Each bit's weight error counts against mid-scale.
  function automatic real correction(input logic [5:0] code, input logic half, input int dac);
    real steps;
    steps = real'(code) - 32.0 + (half === 1'b1 ? (dac == 1 ? half1_step : half2_step) : 0.0);
    for (int b = 0; b < 6; b++) steps += (dac == 1 ? dac1_err[b] : dac2_err[b]) * (code[b] - 0.5);
    return (dac == 1 ? lsb1 : lsb2) * steps;
  endfunction

  // what each OTA integrates: its offset, the trim and the injection over the caps it switches
  function automatic real offset1();
    return vos1 + correction(trim1, half1, 1);
  endfunction

  function automatic real offset2();
    return vos2 + correction(trim2, half2, 2);
  endfunction

  function automatic real searched1();
    return offset1() + q1 / (cu * (c1a + c3a + cqa + c1b + c3b + cqb) / 2.0);
  endfunction

  function automatic real searched2();
    return offset2() + q2 / (cu * (c2a + c2b) / 2.0);
  endfunction

  // With its bank parked (hold) the virtual ground sees no injection, so only the OTA's own offset
  // and the trim are integrated.
  function automatic real integrated1();
    return hold === 1'b1 ? offset1() : searched1();
  endfunction

  function automatic real integrated2();
    return hold === 1'b1 ? offset2() : searched2();
  endfunction

  function automatic real clip(input real v);
    return v > vsat ? vsat : (v < -vsat ? -vsat : v);
  endfunction

  // One phase of open-loop integration, phase seconds long. The gain is A_eff at t_aeff and scales
  // with the time from the release.
  function automatic real open_loop(input real v, input real aeff, input real offset, input real phase);
    return clip(v + aeff * offset * phase / t_aeff);
  endfunction

  // The phase that just ended counts only if the bias had started before it and the CMFB refresh
  // was parked through it.
  function automatic logic steady();
    return last_edge >= powered + t_start * 1.0e9 && chold === 1'b1 && (hold === 1'b0 || hold === 1'b1);
  endfunction

  // One delaying integrator over one phase: charge into the virtual ground, finite gain, and the
  // part of the step that settles in t_settle with feedback factor cf / (cf + cs + cp).
  function automatic real integrate(input real v, input real charge, input real cf, input real cs,
                                    input real cp, input real gain, input real gbw, input real offset);
    real settled, lag;
    settled = ((cf * (1.0 + 1.0 / gain) + cp / gain) * v + charge + cs * offset)
              / (cf * (1.0 + 1.0 / gain) + (cs + cp) / gain);
    lag = $exp(-2.0 * 3.14159265358979 * gbw * cf / (cf + cs + cp) * t_settle);
    return settled - lag * (settled - v);
  endfunction

  always @(posedge rst_n) powered = $realtime;
  always @(negedge ores1) valid1 = 1'b1;
  always @(negedge ores2) valid2 = 1'b1;

  // Every edge ends a phase. The controls read here are those of the phase that just ended.
  always @(posedge clk or negedge clk) begin
    real s1, s3, sq, s2, v1_next, v2_next, phase;
    phase = ($realtime - last_edge) * 1.0e-9;
    if (irst !== 1'b0) begin
      v1 = 0.0;
      v2 = 0.0;
    end else if (cal !== 1'b0) begin
      v1 = ores1 !== 1'b0 ? 0.0 : open_loop(v1, aeff1, integrated1(), phase);
      v2 = ores2 !== 1'b0 ? 0.0 : open_loop(v2, aeff2, integrated2(), phase);
      if (ores1 === 1'b0 && !steady()) valid1 = 1'b0;
      if (ores2 === 1'b0 && !steady()) valid2 = 1'b0;
    end else if (hold === 1'b0 && fben === 1'b1) begin
      // a rising edge ends a low phase, in which set A delivered; a falling edge ends set B's
      if (clk) begin
        s1 = c1a; s3 = c3a; sq = cqa; s2 = c2a;
      end else begin
        s1 = c1b; s3 = c3b; sq = cqb; s2 = c2b;
      end
      v1_next = integrate(v1, s1 * vin_held - s3 * v2 - sq * v1 + q1 / cu, ca, s1 + s3 + sq, cp1,
                          a1, gbw1, offset1());
      v2_next = integrate(v2, s2 * v1 + q2 / cu, cb, s2, cp2, a2, gbw2, offset2());
      v1 = clip(v1_next);
      v2 = clip(v2_next);
    end
    vin_held = vin;
    last_edge = $realtime;
  end

  assign vout = v2;

  // The comparator decides on the selected OTA's output at the rising strobe and holds its answer.
  // With neither or both mux switches on, its inputs are not an OTA's output and it answers x, and
  // so it does after an integration that was not valid.
  initial cmp = 1'b0;
  always @(posedge cstb) begin
    real v;
    logic known;
    known = 1'b1;
    v = 0.0;
    if (sel1 === 1'b1 && sel2 === 1'b0) begin
      v = v1;
      if (cal === 1'b1 && ores1 === 1'b0) known = valid1;
    end else if (sel2 === 1'b1 && sel1 === 1'b0) begin
      v = v2;
      if (cal === 1'b1 && ores2 === 1'b0) known = valid2;
    end else known = 1'b0;
    if (!known || (v - cmp_os < cmp_band && cmp_os - v < cmp_band)) cmp = 1'bx;
    else cmp = v > cmp_os;
  end
endmodule
