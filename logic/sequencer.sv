// Self-test sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       test,
    input  logic       bgood,
    input  logic       hi,
    input  logic       lo,
    output logic [2:0] code,
    output logic       clkc,
    output logic       en,
    output logic       pass,
    output logic       done
);

  // The wait ends about 24 us after the supply ramp starts, past the 20 us start-up bound.
  // A slot is 4 us at 2 MHz, longer than the 3 us settling bound of a full load step.
  localparam int WaitClocks = 32;
  localparam int SlotClocks = 8;

  // The strobe rises at the start of slot count 5 and the sample is taken at the end of
  // count 7, so the comparators and the down-shifters get two full clocks to settle.
  localparam int StrobeCount = SlotClocks - 3;
  localparam int SampleCount = SlotClocks - 1;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Step,
    Finished
  } state_t;

  logic [1:0] ready_sync;
  logic       ready;
  state_t     state;
  logic [5:0] wait_count;
  logic [2:0] slot_count;
  logic       in_window;
  logic       all_in_window;
  logic       reset_n;

  // Drive the reset from always_comb, which runs once at time zero, so that a TEST held low
  // from power-up with the clock stopped still clears every flop in simulation.
  always_comb reset_n = test;

  // synchronise test and bgood
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ready_sync <= 2'b00;
    else ready_sync <= {ready_sync[0], bgood};
  end

  assign ready = ready_sync[1];
  assign in_window = ~hi & ~lo;

  // sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= Idle;
      wait_count    <= '0;
      slot_count    <= '0;
      code          <= '0;
      clkc          <= 1'b0;
      en            <= 1'b0;
      pass          <= 1'b0;
      done          <= 1'b0;
      all_in_window <= 1'b0;
    end else if (!ready) begin
      state         <= Idle;
      wait_count    <= '0;
      slot_count    <= '0;
      code          <= '0;
      clkc          <= 1'b0;
      en            <= 1'b0;
      pass          <= 1'b0;
      done          <= 1'b0;
      all_in_window <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          state         <= Settle;
          en            <= 1'b1;
          all_in_window <= 1'b1;
        end

        Settle: begin
          if (wait_count == 6'(WaitClocks - 2)) begin
            state <= Step;
          end
          wait_count <= wait_count + 6'd1;
        end

        Step: begin
          clkc       <= (slot_count == 3'(StrobeCount - 1));
          slot_count <= slot_count + 3'd1;

          // end at the first sample outside the window, or after code 7
          if (slot_count == 3'(SampleCount)) begin
            all_in_window <= all_in_window & in_window;
            if (code == 3'd7 || !in_window) begin
              state <= Finished;
              pass  <= all_in_window & in_window;
              done  <= 1'b1;
              en    <= 1'b0;
              code  <= '0;
            end else begin
              code <= code + 3'd1;
            end
          end
        end

        Finished: ;

        default: state <= Idle;
      endcase
    end
  end

endmodule
