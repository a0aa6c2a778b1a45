// Sequencer whose outputs never leave the reference state

module sequencer (
    input  clk,
    input  en,
    input  [1:0] word,
    output b45,
    output b90,
    output ready
);
  assign b45   = 1'b0;
  assign b90   = 1'b0;
  assign ready = 1'b0;
endmodule
