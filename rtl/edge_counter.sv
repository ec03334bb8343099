// Counts both edges of the quantizer MSB in test mode, for the centre-frequency trim.
`timescale 1ns / 1ps
module edge_counter #(
  parameter int WAIT_CYCLES  = 64,
  parameter int COUNT_CYCLES = 256
) (
  input  logic       clk,    // modulator clock, sampled on its falling edge
  input  logic       rst_n,
  input  logic       test,
  input  logic       msb,
  output logic [8:0] count,
  output logic       done
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNTING, HOLD} state_t;

  state_t     state;
  logic [8:0] cycles;
  logic       test_sync;
  logic       msb_last;

  // TEST SYNCHRONISER
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) test_sync <= 1'b0;
    else        test_sync <= test;

  // SEQUENCE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      cycles   <= '0;
      count    <= '0;
      msb_last <= 1'b0;
    end else begin
      msb_last <= msb;
      case (state)
        IDLE: begin
          cycles <= '0;
          count  <= '0;
          if (test_sync) state <= SETTLE;
        end
        SETTLE: begin
          if (!test_sync) state <= IDLE;
          else if (cycles == 9'(WAIT_CYCLES - 1)) begin
            cycles <= '0;
            state  <= COUNTING;
          end else cycles <= cycles + 9'd1;
        end
        COUNTING: begin
          // the first sample of the window is compared with the last one of the settling time
          if (msb != msb_last) count <= count + 9'd1;
          if (!test_sync) state <= IDLE;
          else if (cycles == 9'(COUNT_CYCLES - 1)) state <= HOLD;
          else cycles <= cycles + 9'd1;
        end
        HOLD: if (!test_sync) state <= IDLE;
        default: state <= IDLE;
      endcase
    end
  end

  assign done = (state == HOLD);

endmodule
