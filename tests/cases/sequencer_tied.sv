// Sequencer stand-in with every output tied low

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
  assign {code, clkc, en, pass, done} = '0;
endmodule
