// Sequencer smoke test

`timescale 1ns / 1ps

module sequencer_smoke;

  // The gate-level netlist is built with the default parameters
  parameter int SETTLE_CYCLES = 8;
  parameter int READY_CYCLES  = 6;

  localparam real PERIOD = 62.5;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [1:0] word = 2'b00;
  wire        b45;
  wire        b90;
  wire        ready;

  int passed = 0;
  int failed = 0;
  int errors = 0;
  string case_name;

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

  // Bookkeeping
  task automatic begin_case(input string name);
    case_name = name;
    errors = 0;
    $display("case: %s", name);
  endtask

  task automatic end_case;
    if (errors == 0) begin
      passed++;
      $display("  PASS %s", case_name);
    end else begin
      failed++;
      $display("  FAIL %s (%0d errors)", case_name, errors);
    end
  endtask

  task automatic expect_outputs(input logic [1:0] phase, input logic ready_expected,
                                input string where);
    if ({b90, b45} !== phase || ready !== ready_expected) begin
      errors++;
      $display("  error at %0t ns, %s: b90 b45 ready = %b %b %b, expected %b %b %b",
               $realtime, where, b90, b45, ready, phase[1], phase[0], ready_expected);
    end
  endtask

  // Step to just after the next rising edge, past the gate delays
  task automatic step;
    @(posedge clk);
    #10;
  endtask

  // Change inputs halfway between rising edges
  task automatic at_falling_edge;
    @(negedge clk);
  endtask

  task automatic wait_for_ready(input logic [1:0] phase, input string what);
    for (int edge_index = 1; edge_index <= READY_CYCLES; edge_index++) begin
      step();
      expect_outputs(phase, edge_index == READY_CYCLES,
                     $sformatf("%s, edge %0d", what, edge_index));
    end
  endtask

  initial begin
    // Reference state while disabled
    begin_case("reference state while en is low");
    repeat (4) step();
    expect_outputs(2'b00, 1'b0, "en low");
    end_case();

    begin_case("reference held through the synchroniser and settling");
    at_falling_edge();
    word = 2'b01;
    en   = 1'b1;
    for (int edge_index = 1; edge_index <= 2 + SETTLE_CYCLES; edge_index++) begin
      if (edge_index == 2 + (SETTLE_CYCLES + 1) / 2)
        word = 2'b10;
      step();
      expect_outputs(2'b00, 1'b0, $sformatf("edge %0d after en", edge_index));
    end
    end_case();

    begin_case("first load");
    step();
    expect_outputs(2'b10, 1'b0, "load edge");
    end_case();

    begin_case("ready rises READY_CYCLES after the first load");
    wait_for_ready(2'b10, "after first load");
    end_case();

    begin_case("ready stays high and the counter clock stops while word is held");
    for (int edge_index = 1; edge_index <= 4; edge_index++) begin
      step();
      expect_outputs(2'b10, 1'b1, $sformatf("hold edge %0d", edge_index));
    end
`ifndef GATE_LEVEL
    if (dut.gate_open !== 1'b0) begin
      errors++;
      $display("  error: counter clock still enabled while idle");
    end
`endif
    end_case();

    begin_case("word change drops ready on the applying edge");
    at_falling_edge();
    word = 2'b11;
    #1;
    expect_outputs(2'b10, 1'b1, "before the applying edge");
    step();
    expect_outputs(2'b11, 1'b0, "applying edge");
    end_case();

    begin_case("ready rises READY_CYCLES after the change");
    wait_for_ready(2'b11, "after change");
    end_case();

    begin_case("second change while ready is low restarts the count");
    at_falling_edge();
    word = 2'b00;
    step();
    expect_outputs(2'b00, 1'b0, "first change applied");
    step();
    at_falling_edge();
    word = 2'b01;
    step();
    expect_outputs(2'b01, 1'b0, "second change applied");
    wait_for_ready(2'b01, "after second change");
    end_case();

    begin_case("en low clears everything at once");
    repeat (2) step();
    expect_outputs(2'b01, 1'b1, "before en falls");
    #20;
    en = 1'b0;
    #5;
    expect_outputs(2'b00, 1'b0, "5 ns after en falls");
    repeat (3) step();
    expect_outputs(2'b00, 1'b0, "three edges after en falls");
    end_case();

    begin_case("restart after en rises again");
    at_falling_edge();
    word = 2'b11;
    en   = 1'b1;
    for (int edge_index = 1; edge_index <= 2 + SETTLE_CYCLES; edge_index++) begin
      step();
      expect_outputs(2'b00, 1'b0, $sformatf("edge %0d after en", edge_index));
    end
    step();
    expect_outputs(2'b11, 1'b0, "load edge");
    wait_for_ready(2'b11, "after load");
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer smoke test failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #200us;
    $fatal(1, "sequencer smoke test timed out");
  end

endmodule
