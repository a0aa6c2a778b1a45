// Sequencer of either width

// The gate-level netlist is built with the default parameters, so none are
// passed to it.
`ifdef GATE_LEVEL
`define SEQUENCER_PARAMETERS
`else
`define SEQUENCER_PARAMETERS #(.SETTLE_CYCLES(SETTLE_CYCLES), .READY_CYCLES(READY_CYCLES))
`endif

module sequencer_select #(
    parameter int WORD_BITS     = 2,
    parameter int SETTLE_CYCLES = 3,
    parameter int READY_CYCLES  = 3
) (
    input  wire                 clk,
    input  wire                 en,
    input  wire [WORD_BITS-1:0] word,
    output wire [WORD_BITS-1:0] phase,
    output wire                 ready
);

  // Pick the macro's own module by width
  if (WORD_BITS == 2) begin : width
    sequencer `SEQUENCER_PARAMETERS unit (
        .clk  (clk),
        .en   (en),
        .word (word),
        .b45  (phase[0]),
        .b90  (phase[1]),
        .ready(ready)
    );
  end else if (WORD_BITS == 3) begin : width
    sequencer3 `SEQUENCER_PARAMETERS unit (
        .clk  (clk),
        .en   (en),
        .word (word),
        .b45  (phase[0]),
        .b90  (phase[1]),
        .b180 (phase[2]),
        .ready(ready)
    );
  end else begin : width
    initial $fatal(1, "no sequencer has %0d word bits", WORD_BITS);
  end

endmodule

`undef SEQUENCER_PARAMETERS
