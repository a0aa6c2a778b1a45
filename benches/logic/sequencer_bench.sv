// Sequencer logic bench

`timescale 1ns / 1ps

// RF path behind b45 and b90
//
// The phase reaches the state that b45 and b90 select SETTLING_NS after their
// last change, and counts as moving until then.
module rf_path_model #(
    parameter real SETTLING_NS = 54.0
) (
    input  wire        b45,
    input  wire        b90,
    output logic [1:0] state,
    output logic       settled
);

  int changes = 0;
  int arrived = 0;

  initial begin
    state   = 2'bxx;
    settled = 1'b0;
  end

  // Restart the settling time on every change
  always @(b45 or b90) begin
    changes++;
    settled = 1'b0;
    arrived <= #(SETTLING_NS) changes;
  end

  always @(arrived)
    if (arrived == changes) begin
      state   = {b90, b45};
      settled = 1'b1;
    end

  // Let a test start from a settled phase
  task automatic snap;
    state   = {b90, b45};
    settled = 1'b1;
  endtask

endmodule

module sequencer_bench;

  // The gate-level netlist is built with the default parameters
  parameter int SETTLE_CYCLES = 3;
  parameter int READY_CYCLES  = 3;

  localparam real PERIOD = 62.5;

  // Slowest settling of the RF path, from the crossing runs on the extracted
  // cores and the routed, extracted sequencer (make crossings). At
  // ff_hot_rc_high the wake bench settled within 2 deg 0.4188 us after en rose
  // 72.5 ns after an edge, so 53.84 ns after the applying edge, the sixth after
  // en. The function bench's slowest word change there settled 51.73 ns after
  // ready fell on its applying edge (settling_max_ns). The plant rounds the
  // slower up.
  localparam real SETTLING_NS = 54.0;

  localparam int SYNC_STAGES = 2;
  localparam int HOLD_EDGES  = SYNC_STAGES + SETTLE_CYCLES;
  localparam int LOAD_EDGE   = HOLD_EDGES + 1;
  localparam int WAKE_EDGES  = LOAD_EDGE + READY_CYCLES;

  // Sample 10 ns after each rising edge, past the gate delays
  localparam real STROBE = 10.0;
  localparam int  MAX_CYCLES = 20000;
  localparam int  MAX_REPORTS = 30;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [1:0] word = 2'b00;
  wire        b45;
  wire        b90;
  wire        ready;
  wire [1:0]  rf_state;
  wire        rf_settled;

  // Second sequencer for the start with en high
  logic       early_en = 1'b1;
  logic [1:0] early_word = 2'b11;
  wire        early_b45;
  wire        early_b90;
  wire        early_ready;
  wire [1:0]  early_rf_state;
  wire        early_rf_settled;

  int checks = 0;
  int failures = 0;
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

  rf_path_model #(.SETTLING_NS(SETTLING_NS)) rf_path (
      .b45    (b45),
      .b90    (b90),
      .state  (rf_state),
      .settled(rf_settled)
  );

`ifdef GATE_LEVEL
  sequencer early (
`else
  sequencer #(
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) early (
`endif
      .clk  (clk),
      .en   (early_en),
      .word (early_word),
      .b45  (early_b45),
      .b90  (early_b90),
      .ready(early_ready)
  );

  rf_path_model #(.SETTLING_NS(SETTLING_NS)) early_rf_path (
      .b45    (early_b45),
      .b90    (early_b90),
      .state  (early_rf_state),
      .settled(early_rf_settled)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Bookkeeping
  function automatic void check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("  FAIL at %.2f ns: %s", $realtime, message);
    end
  endfunction

  function automatic string outputs;
    return $sformatf("b90 b45 ready = %b %b %b", b90, b45, ready);
  endfunction

  // Stop a hung run, by cycle count
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("sequencer_bench: stopped after %0d cycles without finishing", MAX_CYCLES);
      $finish;
    end
  end

  // Expected outputs, from Operation in the clasp-beam-shifter datasheet
  logic [1:0] expected_phase = 2'b00;
  logic       expected_ready = 1'b0;
  int         edges_since_en = 0;
  int         edges_since_apply = 0;

  always @(en)
    if (en !== 1'b1) begin
      expected_phase    = 2'b00;
      expected_ready    = 1'b0;
      edges_since_en    = 0;
      edges_since_apply = 0;
    end

  always @(posedge clk)
    if (en === 1'b1) begin
      edges_since_en++;
      if (edges_since_en == LOAD_EDGE
          || (edges_since_en > LOAD_EDGE && word !== expected_phase)) begin
        expected_phase    = word;
        expected_ready    = 1'b0;
        edges_since_apply = 0;
      end else if (edges_since_en > LOAD_EDGE) begin
        edges_since_apply++;
        expected_ready = edges_since_apply >= READY_CYCLES;
      end
    end

  // Check every cycle, once the outputs have moved
  always @(posedge clk) begin
    #(STROBE);

    check({b90, b45} === expected_phase && ready === expected_ready,
          $sformatf("%s, expected %b %b %b", outputs(), expected_phase[1], expected_phase[0],
                    expected_ready));

    check(ready === 1'b0 || (ready === 1'b1 && rf_settled === 1'b1 && rf_state === {b90, b45}),
          $sformatf("ready is %b while the phase is %s %b, applied %b%b", ready,
                    rf_settled === 1'b1 ? "settled at" : "moving from", rf_state, b90, b45));

    if (en === 1'b1 && edges_since_en >= 1 && edges_since_en <= HOLD_EDGES)
      check(b45 === 1'b0 && b90 === 1'b0 && ready === 1'b0,
            $sformatf("reference not held at edge %0d after en rose, %s", edges_since_en,
                      outputs()));
  end

  // Check the phase behind every rise of ready
  always @(posedge ready)
    check(rf_settled === 1'b1 && rf_state === {b90, b45},
          $sformatf("ready rose while the phase is %s %b, applied %b%b",
                    rf_settled === 1'b1 ? "settled at" : "moving from", rf_state, b90, b45));

  // Check ready as the host samples it, from the second edge after a change of word
  int edges_since_word = 0;

  always @(word) edges_since_word = 0;

  always @(posedge clk) begin
    if (ready === 1'b1 && edges_since_word >= 1)
      check(rf_settled === 1'b1 && rf_state === word,
            $sformatf("host sampled ready high with word %b while the phase is %s %b", word,
                      rf_settled === 1'b1 ? "settled at" : "moving from", rf_state));
    edges_since_word++;
  end

  // Stimulus, changed halfway between rising edges
  task automatic at_falling_edge;
    @(negedge clk);
  endtask

  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  // Count edges until ready is high, and check the count
  task automatic wait_for_ready(input int expected, input string what);
    int edge_count = 0;
    while (edge_count < expected + 8) begin
      after_edge(STROBE + 1.0);
      edge_count++;
      if (ready === 1'b1)
        break;
    end
    check(ready === 1'b1 && edge_count == expected,
          $sformatf("%s: ready after %0d edges, expected %0d", what, edge_count, expected));
    $display("  %s: ready after %0d edges", what, edge_count);
  endtask

  // Raise en with a word, optionally change the word halfway through the hold
  task automatic wake_up(input logic [1:0] first_word, input logic [1:0] later_word,
                         input string what);
    realtime rise_time;
    int edge_count = 0;
    word = first_word;
    en   = 1'b1;
    rise_time = $realtime;
    while (edge_count < WAKE_EDGES + 8) begin
      after_edge(STROBE + 1.0);
      edge_count++;
      if (ready === 1'b1)
        break;
      if (edge_count == (HOLD_EDGES + 1) / 2) begin
        at_falling_edge();
        word = later_word;
      end
    end
    check(ready === 1'b1 && edge_count == WAKE_EDGES,
          $sformatf("%s: ready after %0d edges from en, expected %0d", what, edge_count,
                    WAKE_EDGES));
    check({b90, b45} === later_word,
          $sformatf("%s: applied %b%b, expected %b", what, b90, b45, later_word));
    $display("  %s: en to ready %0d edges, %.2f ns", what, edge_count, $realtime - STROBE - 1.0
             - rise_time);
  endtask

  // Drop en between edges and check that the outputs clear at once
  task automatic drop_en(input real delay, input string what);
    after_edge(delay);
    en = 1'b0;
    #(STROBE);
    check(b45 === 1'b0 && b90 === 1'b0 && ready === 1'b0,
          $sformatf("%s: 10 ns after en fell, %s", what, outputs()));
  endtask

  task automatic change_word(input logic [1:0] value);
    at_falling_edge();
    word = value;
  endtask

  // Main sequences
  task automatic run_sequences;
    $display("case: power-up with en low");
    repeat (6) @(posedge clk);

    $display("case: wake-up, word changed during the hold");
    at_falling_edge();
    wake_up(2'b01, 2'b10, "wake-up");

    $display("case: word held after ready");
    repeat (4) after_edge(STROBE + 1.0);
`ifndef GATE_LEVEL
    check(dut.gate_open === 1'b0, "counter clock still enabled while idle");
`endif

    $display("case: word changes with ready high");
    change_word(2'b11);
    wait_for_ready(READY_CYCLES + 1, "10 to 11");
    change_word(2'b00);
    wait_for_ready(READY_CYCLES + 1, "11 to 00");
    change_word(2'b11);
    wait_for_ready(READY_CYCLES + 1, "00 to 11");

    $display("case: word changes with ready low");
    change_word(2'b01);
    repeat (2) @(posedge clk);
    change_word(2'b10);
    repeat (READY_CYCLES) @(posedge clk);
    change_word(2'b00);
    wait_for_ready(READY_CYCLES + 1, "change on the edge where ready would rise");
    change_word(2'b11);
    @(posedge clk);
    change_word(2'b00);
    wait_for_ready(READY_CYCLES + 1, "change back to the applied word");

    $display("case: en falling while ready is high");
    repeat (2) @(posedge clk);
    drop_en(20.0, "ready high");
    repeat (3) @(posedge clk);

    $display("case: en falling in the synchroniser");
    at_falling_edge();
    word = 2'b11;
    en   = 1'b1;
    drop_en(20.0, "synchroniser");
    repeat (3) @(posedge clk);
    at_falling_edge();
    wake_up(2'b11, 2'b11, "wake-up after the synchroniser was cut");

    $display("case: en falling during SETTLE_CYCLES, low for 20 ns");
    drop_en(20.0, "ready high again");
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = 2'b10;
    en   = 1'b1;
    repeat (SYNC_STAGES + SETTLE_CYCLES / 2) @(posedge clk);
    drop_en(20.0, "settling");
    #10;
    en = 1'b1;
    wake_up(2'b10, 2'b01, "wake-up after a short en low pulse");

    $display("case: en falling during READY_CYCLES of the wake-up");
    drop_en(20.0, "ready high before the wake-up count");
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = 2'b11;
    en   = 1'b1;
    repeat (LOAD_EDGE + READY_CYCLES / 2 - 1) @(posedge clk);
    drop_en(20.0, "wake-up ready count");
    repeat (3) @(posedge clk);
    after_edge(20.0);
    wake_up(2'b11, 2'b11, "wake-up with en 20 ns after an edge");

    $display("case: en falling during READY_CYCLES after a change");
    change_word(2'b01);
    repeat (READY_CYCLES / 2) @(posedge clk);
    drop_en(20.0, "change ready count");
    repeat (3) @(posedge clk);
    at_falling_edge();
    wake_up(2'b01, 2'b01, "wake-up after the change was cut");

    $display("case: en low at the end");
    drop_en(20.0, "end");
    repeat (3) @(posedge clk);
  endtask

  // Start with en high, registers unknown
  //
  // With en high from power-up no register is cleared. The simulator keeps
  // every register of the RTL and of the gate-level netlist at X, and b45, b90
  // and ready stay X until en falls, after which the wake-up is normal. The RTL
  // is also started from each defined register state with word 11 held, as
  // silicon would start. At the default parameters 65 of the 130 states apply
  // the word before the sixth edge, so the reference hold is cut short or
  // skipped, and 48 show ready high to the host while the phase is not the word.
  // One state (count at its end, b90 b45 already 11, ready low) never raises
  // ready, because the counter clock stays gated until the word changes. en
  // must therefore be low while vdd ramps.
  int start_states = 0;
  int early_apply = 0;
  int false_ready = 0;
  int never_ready = 0;

  task automatic observe_start(output int first_applied, output bit wrong_ready,
                               output bit reached);
    first_applied = -1;
    wrong_ready   = 1'b0;
    reached       = 1'b0;
    for (int edge_index = 1; edge_index <= WAKE_EDGES + 4; edge_index++) begin
      @(posedge clk);
      if (early_ready === 1'b1
          && !(early_rf_settled === 1'b1 && early_rf_state === early_word))
        wrong_ready = 1'b1;
      #(STROBE);
      if (first_applied < 0 && {early_b90, early_b45} === early_word)
        first_applied = edge_index;
    end
    reached = early_ready === 1'b1 && {early_b90, early_b45} === early_word;
  endtask

  // Count the edges at which the outputs are unknown, until en first falls
  int powered_edges = 0;
  int unknown_edges = 0;

  always @(posedge clk)
    if (early_en === 1'b1 && powered_edges >= 0) begin
      #(STROBE);
      powered_edges++;
      if ($isunknown({early_b90, early_b45, early_ready}))
        unknown_edges++;
    end

  task automatic run_start_with_en_high;
    int first_applied;
    bit wrong_ready;
    bit reached;

    $display("  en high from power-up: b90 b45 ready = %b %b %b, unknown after %0d of %0d edges",
             early_b90, early_b45, early_ready, unknown_edges, powered_edges);
    powered_edges = -1;

    // Recover by taking en low
    at_falling_edge();
    early_en = 1'b0;
    #(STROBE);
    check(early_b45 === 1'b0 && early_b90 === 1'b0 && early_ready === 1'b0,
          $sformatf("en high start: 10 ns after en fell, b90 b45 ready = %b %b %b",
                    early_b90, early_b45, early_ready));
    repeat (3) @(posedge clk);
    at_falling_edge();
    early_en = 1'b1;
    observe_start(first_applied, wrong_ready, reached);
    check(first_applied == LOAD_EDGE && !wrong_ready && reached,
          $sformatf("en high start: after en low, word applied at edge %0d, ready %s",
                    first_applied, reached ? "high" : "not high"));

`ifndef GATE_LEVEL
    // Start the RTL from each defined register state
    //
    // A register under reset (run low) is held clear, so those states start
    // cleared. Values are put in with clk low, where the clock gate latch is
    // open and follows them.
    for (int sync_value = 0; sync_value < 4; sync_value++)
      for (int count_value = 0; count_value < (1 << $bits(early.count)); count_value++)
        for (int phase_value = 0; phase_value < 4; phase_value++)
          for (int ready_value = 0; ready_value < 2; ready_value++) begin
            if (!sync_value[1] && (count_value != 0 || phase_value != 0 || ready_value != 0))
              continue;
            at_falling_edge();
            early.sync  = sync_value[1:0];
            early.count = count_value[$bits(early.count)-1:0];
            early.b45   = phase_value[0];
            early.b90   = phase_value[1];
            early.ready = ready_value[0];
            #1;
            early_rf_path.snap();
            observe_start(first_applied, wrong_ready, reached);
            start_states++;
            if (first_applied >= 0 && first_applied < LOAD_EDGE)
              early_apply++;
            if (wrong_ready)
              false_ready++;
            if (!reached)
              never_ready++;
          end
    $display("  en high, RTL from %0d defined register states with word 11: %0d apply it before edge %0d, %0d raise ready while the phase is not the word, %0d never raise ready",
             start_states, early_apply, LOAD_EDGE, false_ready, never_ready);
`endif
  endtask

  initial begin
    $display("sequencer_bench: SETTLE_CYCLES %0d, READY_CYCLES %0d, plant settling %.2f ns",
             SETTLE_CYCLES, READY_CYCLES, SETTLING_NS);
    run_sequences();
    $display("case: start with en high");
    run_start_with_en_high();
    $display("sequencer_bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
