// The model bench's runs: the real calibration logic and the model with a sum of tones at the input
`timescale 1ns / 1ps
module model_tb;
  logic clk = 0, rst_n = 0, cal_en = 0, cmp;
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;
  real vin = 0.0, vout;

  wicfilt_cal logic_u (.*);
  wicfilt_model model_u (.*);

  real freqs[$];
  real amp = 0.0, settle = 20e-6;
  int samples = 100, out_fd, draws_fd, run = 0;
  logic recording = 0;

  function automatic real stimulus(input realtime t);
    real sum = 0.0;
    foreach (freqs[k]) sum += amp * $sin(2.0 * 3.14159265358979 * freqs[k] * t * 1.0e-9);
    return sum;
  endfunction

  // the input is set at each edge before the model samples it
  initial forever begin
    #100;
    vin = stimulus($realtime);
    clk = ~clk;
  end

  always @(posedge clk or negedge clk) begin
    real sampled;
    sampled = vin;
    #1;
    if (recording) $fdisplay(out_fd, "%0d %.12e %.12e", run, sampled, vout);
  end

  task automatic parse_tones(input string text);
    int start = 0;
    string word;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == ",") begin
        word = text.substr(start, i - 1);
        if (i > start) freqs.push_back(word.atoreal());
        start = i + 1;
      end
    end
  endtask

  task automatic one_run();
    int cycles = 0;
    rst_n = 0;
    repeat (4) @(posedge clk);
    #30 rst_n = 1;
    while (done !== 1'b1) begin
      @(posedge clk);
      if (++cycles > 1000) $fatal(1, "model_tb: CAL_DONE never rose");
    end
    #(settle * 1.0e9);
    @(posedge clk);
    #2 recording = 1;
    repeat (samples) @(posedge clk or negedge clk);
    #2 recording = 0;
    $display("run %0d: code1 = %0d code2 = %0d vout_mv = %.6f", run, trim1, trim2, vout * 1e3);
  endtask

  initial begin
    string text, path, line;
    real c[10];
    int n;
    // tones in Hz, each amp volts peak differential; samples from settle seconds after CAL_DONE
    if ($value$plusargs("tones=%s", text)) parse_tones(text);
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("settle=%f", settle));
    void'($value$plusargs("n=%d", samples));
    if ($value$plusargs("cal_en=%d", n)) cal_en = n[0];

    // lines "run vin vout"; the codes and the settled output of each run go to the log
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: no +out file");
    out_fd = $fopen(path, "w");
    if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", path);
    // after the model has read its parameters at time 0
    #1;

    // one run per draw of the capacitors, else one run with the parameters as they are
    if ($value$plusargs("draws=%s", path)) begin
      draws_fd = $fopen(path, "r");
      if (draws_fd == 0) $fatal(1, "model_tb: cannot open %s", path);
      while ($fgets(line, draws_fd) != 0) begin
        n = $sscanf(line, "c1a = %f c1b = %f c3a = %f c3b = %f cqa = %f cqb = %f c2a = %f c2b = %f ca = %f cb = %f",
                    c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], c[9]);
        if (n != 10) $fatal(1, "model_tb: %s: not a draw line: %s", path, line);
        model_u.c1a = c[0]; model_u.c1b = c[1]; model_u.c3a = c[2]; model_u.c3b = c[3];
        model_u.cqa = c[4]; model_u.cqb = c[5]; model_u.c2a = c[6]; model_u.c2b = c[7];
        model_u.ca = c[8]; model_u.cb = c[9];
        one_run();
        run++;
      end
      $fclose(draws_fd);
    end else begin
      one_run();
      run++;
    end
    $fclose(out_fd);
    $display("runs = %0d", run);
    $finish;
  end
endmodule
