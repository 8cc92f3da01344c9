// Power-up offset calibration of wicfilt's two OTAs. After reset release the filter waits in a
// settle state with its input shorted and both banks switching on VCM, then a successive-
// approximation search sets OTA1's and then OTA2's 6-bit trim code from the comparator's answer
// after each open-loop integration. The search rounds with a half-LSB cell, and cal_en = 0 at
// release skips it and keeps the mid-scale codes.
`timescale 1ns / 1ps
module wicfilt_cal #(
    parameter int N_W = 24,  // settle cycles after reset release (>= 2x the measured start-up)
    parameter int N_R = 3,   // output-short cycles per bit (the first one applies the last decision)
    parameter int N_I = 5,   // open-loop integration cycles per bit, before the strobe cycle
    parameter int N_X = 2    // integrator-reset cycles at the exit
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic       half1,
    output logic       half2,
    output logic       cal,
    output logic       fben,
    output logic       hold,
    output logic       chold,
    output logic       sel1,
    output logic       sel2,
    output logic       ores1,
    output logic       ores2,
    output logic       irst,
    output logic       cstb,
    output logic       done
);
  typedef enum logic [2:0] {
    S_RESET, S_SETTLE, S_ORES, S_INTEG, S_STROBE, S_EXIT, S_DONE
  } state_t;

  state_t     state;
  logic [1:0] rst_sync;  // reset release synchronised to clk
  logic [5:0] count;     // cycles left in the present state
  logic [2:0] bitn;      // bit under test, 5..0
  logic       ota;       // 0: OTA1 under trim, 1: OTA2
  logic       cmp_r;     // registered comparator answer: 1 only for a clean 1
  logic       pending;   // cmp_r holds a decision not yet applied to the code
  logic       strobe;    // request for cstb at the next falling edge

  wire run = rst_sync[1];

  // RST_N low resets the logic at once, with or without a clock (CLK may start after RST_N rises);
  // its release reaches the state machine through two flip-flops on clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end

  // Apply a pending decision to the code of the OTA that was strobed.
  function automatic logic [5:0] decided(input logic [5:0] code, input logic [2:0] b, input logic over);
    decided = code;
    if (over) decided[b] = 1'b0;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_RESET;
      count   <= '0;
      bitn    <= 3'd5;
      ota     <= 1'b0;
      cmp_r   <= 1'b0;
      pending <= 1'b0;
      strobe  <= 1'b0;
      trim1   <= 6'b100000;
      trim2   <= 6'b100000;
      half1   <= 1'b0;
      half2   <= 1'b0;
      cal     <= 1'b0;
      fben    <= 1'b1;
      hold    <= 1'b1;
      chold   <= 1'b0;
      sel1    <= 1'b0;
      sel2    <= 1'b0;
      ores1   <= 1'b0;
      ores2   <= 1'b0;
      irst    <= 1'b1;
      done    <= 1'b0;
    end else begin
      pending <= 1'b0;
      strobe  <= 1'b0;
      case (state)
        S_RESET: begin
          if (!run) begin
            // the release is not yet through the synchroniser
          end else if (cal_en) begin
            state <= S_SETTLE;
            count <= 6'(N_W - 1);
            cal   <= 1'b1;
            fben  <= 1'b0;
            hold  <= 1'b0;
            ores1 <= 1'b1;
            ores2 <= 1'b1;
            irst  <= 1'b0;
          end else begin
            state <= S_EXIT;
            count <= 6'(N_X - 1);
            cal   <= 1'b0;
            fben  <= 1'b1;
            hold  <= 1'b0;
            irst  <= 1'b1;
          end
        end
        S_SETTLE: begin
          if (count != 0) count <= count - 1'b1;
          else begin
            state <= S_ORES;
            count <= 6'(N_R - 1);
            bitn  <= 3'd5;
            ota   <= 1'b0;
            trim1 <= 6'b100000;
            half1 <= 1'b1;
            sel1  <= 1'b1;
          end
        end
        S_ORES: begin
          // The first ORES cycle applies the decision of the bit strobed last.
          if (pending) begin
            if (ota == 1'b0) trim1 <= decided(trim1, 3'(bitn + 1), cmp_r);
            else if (bitn == 3'd5) trim1 <= decided(trim1, 3'd0, cmp_r);
            else trim2 <= decided(trim2, 3'(bitn + 1), cmp_r);
          end
          if (count != 0) count <= count - 1'b1;
          else begin
            state <= S_INTEG;
            count <= 6'(N_I - 1);
            chold <= 1'b1;
            if (ota == 1'b0) ores1 <= 1'b0;
            else ores2 <= 1'b0;
          end
        end
        S_INTEG: begin
          if (count != 0) count <= count - 1'b1;
          else begin
            state  <= S_STROBE;
            strobe <= 1'b1;
          end
        end
        S_STROBE: begin
          cmp_r   <= (cmp === 1'b1);
          pending <= 1'b1;
          chold   <= 1'b0;
          if (ota == 1'b0) ores1 <= 1'b1;
          else ores2 <= 1'b1;
          if (bitn != 3'd0) begin
            // Next bit of the same OTA.
            state <= S_ORES;
            count <= 6'(N_R - 1);
            bitn  <= bitn - 1'b1;
            if (ota == 1'b0) trim1[bitn-1] <= 1'b1;
            else trim2[bitn-1] <= 1'b1;
          end else if (ota == 1'b0) begin
            // OTA1 done (its last decision lands in the next cycle): OTA2's search starts.
            state <= S_ORES;
            count <= 6'(N_R - 1);
            bitn  <= 3'd5;
            ota   <= 1'b1;
            trim2 <= 6'b100000;
            sel1  <= 1'b0;
            sel2  <= 1'b1;
          end else begin
            state <= S_EXIT;
            count <= 6'(N_X);
          end
        end
        S_EXIT: begin
          // The first EXIT cycle after a search applies OTA2's last decision and leaves the search.
          if (pending) trim2 <= decided(trim2, 3'd0, cmp_r);
          half1 <= 1'b0;
          half2 <= 1'b0;
          sel1  <= 1'b0;
          sel2  <= 1'b0;
          cal   <= 1'b0;
          fben  <= 1'b1;
          hold  <= 1'b0;
          ores1 <= 1'b0;
          ores2 <= 1'b0;
          irst  <= 1'b1;
          if (count != 0) count <= count - 1'b1;
          else begin
            state <= S_DONE;
            irst  <= 1'b0;
            done  <= 1'b1;
          end
        end
        default: begin  // S_DONE: normal mode, codes held
          state <= S_DONE;
        end
      endcase
      // The half-LSB cell follows the OTA under trim during its search.
      if (state == S_STROBE && bitn == 3'd0 && ota == 1'b0) begin
        half1 <= 1'b0;
        half2 <= 1'b1;
      end
    end
  end

  // The strobe rises at the falling edge that ends the first half of the STROBE cycle and falls at
  // the next falling edge; the answer is read at the rising edge between them.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cstb <= 1'b0;
    else cstb <= strobe;
  end
endmodule
