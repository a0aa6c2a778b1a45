// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

  // 2 for sequencer, 3 for sequencer3. The gate-level netlist is built with
  // the default intervals.
  parameter int WORD_BITS     = 2;
  parameter int SETTLE_CYCLES = 3;
  parameter int READY_CYCLES  = 3;

  localparam real PERIOD = 62.5;
  localparam int  WAKE_EDGES = 2 + SETTLE_CYCLES + 1 + READY_CYCLES;

  // Sample 10 ns after each rising edge, past the gate delays
  localparam real STROBE = 10.0;
  localparam int  MAX_CYCLES = 2000;
  localparam int  MAX_REPORTS = 30;

  localparam logic [WORD_BITS-1:0] FIRST = WORD_BITS'(1);
  localparam logic [WORD_BITS-1:0] ALL   = '1;
  localparam logic [WORD_BITS-1:0] UPPER = ALL ^ FIRST;

  // Inputs start unknown, registers start unknown
  logic                 clk = 1'b0;
  logic                 en = 1'bx;
  logic [WORD_BITS-1:0] word = 'x;
  wire  [WORD_BITS-1:0] phase;
  wire                  ready;

  // Low bits of the word changes, repeated for each value of the bits above
  logic [1:0] low_sequence[4] = '{2'b01, 2'b10, 2'b00, 2'b11};

  bit en_has_been_low = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int cycles = 0;

  sequencer_select #(
      .WORD_BITS    (WORD_BITS),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) dut (
      .clk  (clk),
      .en   (en),
      .word (word),
      .phase(phase),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count every output that is X or Z
  function automatic void sample(input string where);
    logic [WORD_BITS:0] outputs;
    outputs = {phase, ready};
    samples++;
    for (int index = 0; index <= WORD_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= MAX_REPORTS)
          $display("  UNKNOWN at %.2f ns, %s: phase ready = %b %b", $realtime, where, phase,
                   ready);
      end
  endfunction

  // Sample after every rising and falling edge once en has been low
  always @(negedge en)
    if (en === 1'b0)
      en_has_been_low = 1'b1;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("sequencer_reset: stopped after %0d cycles without finishing", MAX_CYCLES);
      $finish;
    end
    #(STROBE);
    if (en_has_been_low)
      sample("after a rising edge");
  end

  always @(negedge clk)
    if (en_has_been_low)
      sample("at a falling edge");

  task automatic at_falling_edge;
    @(negedge clk);
  endtask

  // Wait for ready after the next edge, and stop without a summary if it never rises
  task automatic wait_for_ready(input int limit, input string what);
    int edge_count = 0;
    do begin
      @(posedge clk);
      #(STROBE + 1.0);
      edge_count++;
      if (edge_count > limit) begin
        $display("sequencer_reset: %s, ready not high after %0d edges", what, limit);
        $finish;
      end
    end while (ready !== 1'b1);
    $display("  %s: ready after %0d edges", what, edge_count);
  endtask

  initial begin
    $display("sequencer_reset: %0d word bits, SETTLE_CYCLES %0d, READY_CYCLES %0d", WORD_BITS,
             SETTLE_CYCLES, READY_CYCLES);

    $display("case: unknown start, en and word unknown");
    repeat (3) @(posedge clk);

    $display("case: en low, word unknown");
    #20;
    en = 1'b0;
    #(STROBE);
    sample("10 ns after en fell");
    repeat (4) @(posedge clk);

    $display("case: wake-up");
    at_falling_edge();
    word = ALL;
    en   = 1'b1;
    wait_for_ready(WAKE_EDGES + 4, "wake-up");

    $display("case: word changes");
    for (int upper = 0; upper < 1 << (WORD_BITS - 2); upper++)
      foreach (low_sequence[index]) begin
        at_falling_edge();
        word = WORD_BITS'(upper << 2 | low_sequence[index]);
        wait_for_ready(READY_CYCLES + 5, $sformatf("word %b", word));
      end

    $display("case: word change with ready low");
    at_falling_edge();
    word = FIRST;
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = UPPER;
    wait_for_ready(READY_CYCLES + 5, "second change");

    $display("case: en low mid-count and wake-up again");
    at_falling_edge();
    word = ALL;
    repeat (2) @(posedge clk);
    #20;
    en = 1'b0;
    #(STROBE);
    sample("10 ns after en fell");
    repeat (3) @(posedge clk);
    at_falling_edge();
    en = 1'b1;
    wait_for_ready(WAKE_EDGES + 4, "second wake-up");
    repeat (4) @(posedge clk);

    $display("sequencer_reset: %0d samples, %0d unknown outputs", samples, unknown_outputs);
    $finish;
  end

endmodule
