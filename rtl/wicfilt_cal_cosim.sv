// wicfilt_cal_cosim: the calibration logic as ngspice's d_cosim sees it. Verilator's vlnggen
// reorders ports, so the wrapper has one input vector and one output vector. In the ngspice
// instance the nodes of a vector are listed MSB first:
//   din  = [clk rst_n cal_en cmp]
//   dout = [trim1[5:0] trim2[5:0] half1 half2 cal fben hold chold sel1 sel2 ores1 ores2 irst cstb done]
`timescale 1ns / 1ps
module wicfilt_cal_cosim (
    input  logic [3:0]  din,
    output logic [24:0] dout
);
  logic [5:0] trim1, trim2;
  logic half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done;

  wicfilt_cal u_cal (
      .clk(din[3]), .rst_n(din[2]), .cal_en(din[1]), .cmp(din[0]),
      .trim1, .trim2, .half1, .half2, .cal, .fben, .hold, .chold, .sel1, .sel2,
      .ores1, .ores2, .irst, .cstb, .done
  );

  assign dout = {trim1, trim2, half1, half2, cal, fben, hold, chold, sel1, sel2, ores1, ores2, irst, cstb, done};
endmodule
