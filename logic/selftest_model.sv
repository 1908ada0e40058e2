// Self-test plant model

`timescale 1ns / 1ps

module selftest_model (
    input  logic       bgood,
    input  logic [2:0] code,
    input  logic       en,
    input  logic       clkc,
    input  int         fault_code,
    input  logic       fault_high,
    output logic       hi = 1'b0,
    output logic       lo = 1'b0
);

  localparam real NominalVolts = 1.2;
  localparam real WindowLow = 1.14;
  localparam real WindowHigh = 1.26;
  localparam real FaultVolts = 0.1;
  localparam real FullScaleMilliamps = 10.0;
  localparam real VoltsPerMilliamp = 0.002;
  localparam real TauNs = 500.0;
  localparam real StepNs = 10.0;
  localparam real CompareNs = 50.0;

  real vout = 0.0;
  real target;
  real sink_milliamps;

  // settle towards the target with one time constant
  always #(StepNs) begin
    sink_milliamps = (en === 1'b1) ? FullScaleMilliamps * code / 7.0 : 0.0;
    target = (bgood === 1'b1) ? NominalVolts - VoltsPerMilliamp * sink_milliamps : 0.0;
    if (en === 1'b1 && bgood === 1'b1 && code == fault_code)
      target = fault_high ? target + FaultVolts : target - FaultVolts;
    vout = vout + (target - vout) * (1.0 - $exp(-StepNs / TauNs));
  end

  // latch both comparators on the strobe and clear them while the test block is off
  always @(posedge clkc or negedge en) begin
    if (en !== 1'b1) begin
      hi <= 1'b0;
      lo <= 1'b0;
    end else begin
      hi <= #(CompareNs) (vout > WindowHigh);
      lo <= #(CompareNs) (vout < WindowLow);
    end
  end

endmodule
