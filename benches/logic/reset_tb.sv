// Reset test of the calibration logic (Icarus): rst_n goes low at power-up with no clock yet, and
// every output bit must be a known 0 or 1 before the first clock edge; the clock then starts, and
// the outputs must stay known at each of 4 rising and falling edges still in reset. Prints
// unknown_outputs = N (the output bits seen x or z) for the sign-off.
`timescale 1ns / 1ps
module reset_tb;
  logic clk = 0, rst_n, cal_en = 1, cmp = 1'bx;
  logic clk_on = 0;  // the clock starts after the reset has acted
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;
  int unknown = 0;

  wicfilt_cal dut (.*);
  always #100 if (clk_on) clk = ~clk;

  wire [24:0] outs = {trim1, trim2, half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done};

  task automatic check();
    for (int i = 0; i < 25; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d at %0t", i, $time);
      end
  endtask

  initial begin
    #1 rst_n = 0;
    #500 check();
    clk_on = 1;
    repeat (4) @(posedge clk);
    repeat (4) begin
      @(posedge clk) #1 check();
      @(negedge clk) #1 check();
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
