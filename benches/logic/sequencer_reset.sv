// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

  // The gate-level netlist is built with the default parameters
  parameter int SETTLE_CYCLES = 3;
  parameter int READY_CYCLES  = 3;

  localparam real PERIOD = 62.5;
  localparam int  WAKE_EDGES = 2 + SETTLE_CYCLES + 1 + READY_CYCLES;

  // Sample 10 ns after each rising edge, past the gate delays
  localparam real STROBE = 10.0;
  localparam int  MAX_CYCLES = 2000;
  localparam int  MAX_REPORTS = 30;

  // Inputs start unknown, registers start unknown
  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic [1:0] word = 2'bxx;
  wire        b45;
  wire        b90;
  wire        ready;

  logic [1:0] word_sequence[4] = '{2'b01, 2'b10, 2'b00, 2'b11};

  bit en_has_been_low = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int cycles = 0;

`ifdef GATE_LEVEL
  sequencer dut (
`else
  sequencer #(
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) dut (
`endif
      .clk  (clk),
      .en   (en),
      .word (word),
      .b45  (b45),
      .b90  (b90),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count every output that is X or Z
  function automatic void sample(input string where);
    logic [2:0] outputs;
    outputs = {b90, b45, ready};
    samples++;
    for (int index = 0; index < 3; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= MAX_REPORTS)
          $display("  UNKNOWN at %.2f ns, %s: b90 b45 ready = %b %b %b", $realtime, where, b90,
                   b45, ready);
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
    $display("sequencer_reset: SETTLE_CYCLES %0d, READY_CYCLES %0d", SETTLE_CYCLES, READY_CYCLES);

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
    word = 2'b11;
    en   = 1'b1;
    wait_for_ready(WAKE_EDGES + 4, "wake-up");

    $display("case: word changes");
    foreach (word_sequence[index]) begin
      at_falling_edge();
      word = word_sequence[index];
      wait_for_ready(READY_CYCLES + 5, $sformatf("word %b", word_sequence[index]));
    end

    $display("case: word change with ready low");
    at_falling_edge();
    word = 2'b01;
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = 2'b10;
    wait_for_ready(READY_CYCLES + 5, "second change");

    $display("case: en low mid-count and wake-up again");
    at_falling_edge();
    word = 2'b11;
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
