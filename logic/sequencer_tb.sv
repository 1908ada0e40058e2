// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PeriodNs = 500.0;
  localparam int SyncClocks = 2;
  localparam int WaitClocks = 32;
  localparam int SlotClocks = 8;
  localparam int PassClocks = SyncClocks + WaitClocks + 8 * SlotClocks;
  localparam int StrobeLead = 3;
  localparam int TimeoutClocks = 200;
  localparam real TesterTimeoutNs = 60000.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       test;
  logic       bgood;
  logic       hi;
  logic       lo;
  logic [2:0] code;
  logic       clkc;
  logic       en;
  logic       pass;
  logic       done;
  int         fault_code = -1;
  logic       fault_high = 1'b0;

  int         failures = 0;
  int         edges = 0;
  int         done_edge = -1;
  int         strobes = 0;
  int         strobe_codes[16];
  int         strobe_edges[16];
  logic       hi_at_edge;
  logic       lo_at_edge;
  logic       done_hi;
  logic       done_lo;

  sequencer dut (
      .clk  (clk),
      .test (test),
      .bgood(bgood),
      .hi   (hi),
      .lo   (lo),
      .code (code),
      .clkc (clkc),
      .en   (en),
      .pass (pass),
      .done (done)
  );

  selftest_model model (
      .bgood     (bgood),
      .code      (code),
      .en        (en),
      .clkc      (clkc),
      .fault_code(fault_code),
      .fault_high(fault_high),
      .hi        (hi),
      .lo        (lo)
  );

  // tester clock at 2 MHz
  initial
    forever begin
      #(PeriodNs / 2);
      if (clock_on) clk = ~clk;
    end

  // count edges, strobes and the end of the test
  always @(posedge clk) begin
    edges++;
    hi_at_edge = hi;
    lo_at_edge = lo;
  end

  always @(posedge clkc) begin
    if (strobes < 16) begin
      strobe_codes[strobes] = code;
      strobe_edges[strobes] = edges;
    end
    strobes++;
  end

  always @(posedge done) begin
    done_edge = edges;
    done_hi   = hi_at_edge;
    done_lo   = lo_at_edge;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_cleared(input string when);
    check(code === 3'd0 && clkc === 1'b0 && en === 1'b0 && pass === 1'b0 && done === 1'b0,
          $sformatf("outputs not cleared %s (code %b clkc %b en %b pass %b done %b)", when, code,
                    clkc, en, pass, done));
  endtask

  // restart the counts
  task automatic mark_start();
    edges = 0;
    done_edge = -1;
    strobes = 0;
  endtask

  // Raise TEST a quarter period after a falling edge, so the next rising edge is clock 1.
  task automatic raise_test();
    @(negedge clk);
    #(PeriodNs / 4);
    test = 1'b1;
    mark_start();
  endtask

  task automatic drop_test();
    @(negedge clk);
    #(PeriodNs / 4);
    test = 1'b0;
    #1;
    check_cleared("at once after TEST fell");
    repeat (4) @(posedge clk);
    #1;
    check_cleared("four clocks after TEST fell");
  endtask

  // Wake 1 ns after each rising edge, once the counts and the outputs have moved.
  task automatic wait_edge(input int count);
    while (edges < count) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic wait_done();
    while (done !== 1'b1 && edges < TimeoutClocks) begin
      @(posedge clk);
      #1;
    end
  endtask

  // expect a whole passing run, counted from the last start
  task automatic expect_pass(input string name);
    wait_done();
    check(done_edge == PassClocks, $sformatf("%s: DONE at clock %0d, expected %0d", name,
                                              done_edge, PassClocks));
    check(pass === 1'b1, $sformatf("%s: PASS is %b with DONE", name, pass));
    check(strobes == 8, $sformatf("%s: %0d strobes, expected 8", name, strobes));
    for (int index = 0; index < 8 && index < strobes; index++) begin
      check(strobe_codes[index] == index, $sformatf("%s: strobe %0d at code %0d", name, index,
                                                    strobe_codes[index]));
      check(strobe_edges[index] == SyncClocks + WaitClocks + SlotClocks * (index + 1) - StrobeLead,
            $sformatf("%s: strobe %0d at clock %0d", name, index, strobe_edges[index]));
    end
  endtask

  // expect a run that stops at the sample of one code
  task automatic expect_fail(input int at_code, input bit high, input string name);
    int expected;
    expected = SyncClocks + WaitClocks + SlotClocks * (at_code + 1);
    wait_done();
    check(done_edge == expected, $sformatf("%s: DONE at clock %0d, expected %0d", name,
                                            done_edge, expected));
    check(pass === 1'b0, $sformatf("%s: PASS is %b with DONE", name, pass));
    check(strobes == at_code + 1, $sformatf("%s: %0d strobes, expected %0d", name, strobes,
                                            at_code + 1));
    check(done_hi === high && done_lo === !high, $sformatf(
          "%s: HI %b and LO %b at the last sample", name, done_hi, done_lo));
  endtask

  // expect the result to hold while TEST stays high
  task automatic expect_held(input bit passed, input string name);
    int strobes_at_done;
    strobes_at_done = strobes;
    repeat (20) begin
      @(posedge clk);
      #1;
      check(done === 1'b1 && pass === passed && en === 1'b0 && code === 3'd0 && clkc === 1'b0,
            $sformatf("%s: result not held (done %b pass %b en %b code %b)", name, done, pass, en,
                      code));
    end
    check(strobes == strobes_at_done, $sformatf("%s: strobe after DONE", name));
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    test  = 1'b1;
    bgood = 1'b0;

    // TEST high from power-up, BGOOD late
    $display("case: TEST high from power-up, BGOOD at 7.125 us");
    wait_edge(SyncClocks + 1);
    while ($time < 7000) begin
      check_cleared("while BGOOD is low after power-up");
      @(negedge clk);
    end
    #(PeriodNs / 4);
    bgood = 1'b1;
    mark_start();
    expect_pass("power-up");
    expect_held(1'b1, "power-up");
    drop_test();

    // correct part
    $display("case: correct part");
    raise_test();
    wait_edge(SyncClocks + 1);
    while (done !== 1'b1 && edges < TimeoutClocks) begin
      check(en === 1'b1, $sformatf("correct part: EN is %b at clock %0d", en, edges));
      check(done === 1'b0 && pass === 1'b0, $sformatf("correct part: early result at clock %0d",
                                                      edges));
      @(posedge clk);
      #1;
    end
    expect_pass("correct part");
    expect_held(1'b1, "correct part");
    drop_test();

    // one sample outside the window
    for (int at_code = 0; at_code < 8; at_code++) begin
      for (int kind = 0; kind < 2; kind++) begin
        string name;
        name = $sformatf("%s at code %0d", kind ? "HI" : "LO", at_code);
        $display("case: sample %s", name);
        fault_code = at_code;
        fault_high = kind;
        raise_test();
        expect_fail(at_code, kind, name);
        expect_held(1'b0, name);
        drop_test();
      end
    end
    fault_code = -1;

    // TEST falling mid-sequence, then a full rerun
    $display("case: TEST falls at clock 60");
    raise_test();
    wait_edge(60);
    drop_test();
    check(done_edge == -1, "TEST falling: DONE rose after TEST fell");
    raise_test();
    expect_pass("rerun after TEST fell");
    drop_test();

    // BGOOD falling mid-sequence, then a full rerun
    $display("case: BGOOD falls at clock 70");
    raise_test();
    wait_edge(70);
    @(negedge clk);
    #(PeriodNs / 4);
    bgood = 1'b0;
    wait_edge(70 + SyncClocks + 1);
    check_cleared("three clocks after BGOOD fell");
    repeat (40) begin
      @(posedge clk);
      #1;
      check_cleared("while BGOOD is low");
    end
    check(done_edge == -1, "BGOOD falling: DONE rose while BGOOD was low");
    @(negedge clk);
    #(PeriodNs / 4);
    bgood = 1'b1;
    mark_start();
    expect_pass("rerun after BGOOD fell");
    drop_test();

    // CLK stopping mid-sequence
    $display("case: CLK stops at clock 50");
    raise_test();
    wait_edge(50);
    @(negedge clk);
    clock_on = 1'b0;
    repeat (200) begin
      #(TesterTimeoutNs / 100);
      check(done === 1'b0 && pass === 1'b0, "CLK stopped: DONE or PASS rose without a clock");
    end

    // clear with the clock still stopped
    test = 1'b0;
    #1;
    check_cleared("after TEST fell with CLK stopped");
    #(PeriodNs * 2);
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_cleared("after CLK restarted with TEST low");

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs without printing a count.
  initial begin
    #5ms;
    $display("sequencer bench did not finish");
    $fatal(1);
  end

endmodule
