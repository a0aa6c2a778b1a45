// Netlist cut short

module sequencer (clk, en, word, b45, b90, ready);
  input clk;
  input en;
  input [1:0] word;
  output b45;
  sky130_fd_sc_hd__dfrtp_1 _0_ (
    .CLK(clk),
