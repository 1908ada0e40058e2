// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PeriodNs = 500.0;
  localparam int Outputs = 7;

  // Scenario index: reset style (2) x clock during reset (2) x BGOOD, HI, LO during reset
  // (0, 1 or X each, 27) x BGOOD, HI, LO after reset (0 or 1 each, 8).
  localparam int Scenarios = 2 * 2 * 27 * 8;

  localparam real FallNs = 1000.0;
  localparam real DuringCheckNs = 5000.0;
  localparam real LegalNs = 10000.0;
  localparam real LegalCheckNs = 11000.0;
  localparam real RiseNs = 12000.0;
  localparam real RiseCheckNs = 13000.0;
  localparam real ClockStartNs = 14000.0;
  localparam int RunClocks = 120;
  localparam int ReportLimit = 20;

  logic clock_free = 1'b0;
  logic clock_late = 1'b0;
  logic checking = 1'b0;

  int unknown_outputs = 0;
  int checks = 0;

  // free-running clock and one that starts after reset
  initial
    forever begin
      #(PeriodNs / 2);
      clock_free = ~clock_free;
      if ($realtime >= ClockStartNs) clock_late = clock_free;
    end

  function automatic logic level(input int digit);
    return digit == 0 ? 1'b0 : digit == 1 ? 1'b1 : 1'bx;
  endfunction

  for (genvar scenario = 0; scenario < Scenarios; scenario++) begin : run
    localparam int After = scenario % 8;
    localparam int During = (scenario / 8) % 27;
    localparam bit ClockDuringReset = (scenario / 216) % 2;
    localparam bit ResetByEdge = (scenario / 432) % 2;

    // Without an edge TEST is low from its declaration, so no event reaches the sequencer.
    logic test = ResetByEdge;
    logic bgood = level(During % 3);
    logic hi = level((During / 3) % 3);
    logic lo = level(During / 9);
    logic clk;
    logic [Outputs-1:0] outputs;
    logic [Outputs-1:0] seen_unknown = '0;

    assign clk = ClockDuringReset ? clock_free : clock_late;

    sequencer dut (
        .clk  (clk),
        .test (test),
        .bgood(bgood),
        .hi   (hi),
        .lo   (lo),
        .code (outputs[6:4]),
        .clkc (outputs[3]),
        .en   (outputs[2]),
        .pass (outputs[1]),
        .done (outputs[0])
    );

    // drive the scenario
    initial begin
      #(FallNs);
      test = 1'b0;
      #(LegalNs - FallNs);
      bgood = After[0];
      hi = After[1];
      lo = After[2];
      #(RiseNs - LegalNs);
      test = 1'b1;
    end

    // note every output bit that is ever unknown
    always @(posedge checking) begin
      for (int bit_index = 0; bit_index < Outputs; bit_index++)
        if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
          seen_unknown[bit_index] = 1'b1;
          unknown_outputs++;
          if (unknown_outputs <= ReportLimit)
            $display("  unknown output bit %0d in scenario %0d at %t (edge %0b, clock %0b, during %0d, after %0d)",
                   bit_index, scenario, $realtime, ResetByEdge, ClockDuringReset, During, After);
        end
    end
  end

  task automatic check_all();
    checking = 1'b1;
    #1;
    checking = 1'b0;
    checks++;
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    $display("reset test: %0d scenarios", Scenarios);

    // check with TEST low and the inputs unknown, then legal, then just after TEST rises
    #(DuringCheckNs);
    $display("checking with TEST low");
    check_all();
    #(LegalCheckNs - $realtime);
    check_all();
    #(RiseCheckNs - $realtime);
    $display("checking after TEST rose");
    check_all();

    // check at every falling edge of the running clock
    #(ClockStartNs - $realtime);
    repeat (RunClocks) begin
      @(negedge clock_free);
      check_all();
    end
  end

  initial begin
    #(ClockStartNs + PeriodNs * (RunClocks + 2));
    $display("%0d checks of %0d output bits in %0d scenarios", checks, Outputs, Scenarios);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
