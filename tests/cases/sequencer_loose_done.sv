// Sequencer stand-in with DONE left undriven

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
  assign {code, clkc, en, pass} = '0;
endmodule
