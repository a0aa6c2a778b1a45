// Sequencer logic bench

`timescale 1ns / 1ps

// RF path behind the phase bits
//
// The phase reaches the state that b45, b90 and b180 select SETTLING_NS after
// their last change, and counts as moving until then.
module rf_path_model #(
    parameter int  WORD_BITS   = 2,
    parameter real SETTLING_NS = 54.0
) (
    input  wire  [WORD_BITS-1:0] phase,
    output logic [WORD_BITS-1:0] state,
    output logic                 settled
);

  int changes = 0;
  int arrived = 0;

  initial begin
    state   = 'x;
    settled = 1'b0;
  end

  // Restart the settling time on every change
  always @(phase) begin
    changes++;
    settled = 1'b0;
    arrived <= #(SETTLING_NS) changes;
  end

  always @(arrived)
    if (arrived == changes) begin
      state   = phase;
      settled = 1'b1;
    end

  // Let a test start from a settled phase
  task automatic snap;
    state   = phase;
    settled = 1'b1;
  endtask

endmodule

module sequencer_bench;

  // 2 for sequencer, 3 for sequencer3. The gate-level netlist is built with
  // the default intervals.
  parameter int WORD_BITS     = 2;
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

  // Words of the fixed cases, with word_2 set where the sequencer has it
  localparam int                   WORDS = 1 << WORD_BITS;
  localparam logic [WORD_BITS-1:0] NONE  = '0;
  localparam logic [WORD_BITS-1:0] FIRST = WORD_BITS'(1);
  localparam logic [WORD_BITS-1:0] ALL   = '1;
  localparam logic [WORD_BITS-1:0] UPPER = ALL ^ FIRST;

  logic                 clk = 1'b0;
  logic                 en = 1'b0;
  logic [WORD_BITS-1:0] word = NONE;
  wire  [WORD_BITS-1:0] phase;
  wire                  ready;
  wire  [WORD_BITS-1:0] rf_state;
  wire                  rf_settled;

  // Second sequencer for the start with en high
  logic                 early_en = 1'b1;
  logic [WORD_BITS-1:0] early_word = ALL;
  wire  [WORD_BITS-1:0] early_phase;
  wire                  early_ready;
  wire  [WORD_BITS-1:0] early_rf_state;
  wire                  early_rf_settled;

  int checks = 0;
  int failures = 0;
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

  rf_path_model #(.WORD_BITS(WORD_BITS), .SETTLING_NS(SETTLING_NS)) rf_path (
      .phase  (phase),
      .state  (rf_state),
      .settled(rf_settled)
  );

  sequencer_select #(
      .WORD_BITS    (WORD_BITS),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) early (
      .clk  (clk),
      .en   (early_en),
      .word (early_word),
      .phase(early_phase),
      .ready(early_ready)
  );

  rf_path_model #(.WORD_BITS(WORD_BITS), .SETTLING_NS(SETTLING_NS)) early_rf_path (
      .phase  (early_phase),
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

  function automatic string phase_names;
    return WORD_BITS == 3 ? "b180 b90 b45" : "b90 b45";
  endfunction

  function automatic string outputs;
    return $sformatf("%s ready = %b %b", phase_names(), phase, ready);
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
  logic [WORD_BITS-1:0] expected_phase = NONE;
  logic                 expected_ready = 1'b0;
  int                   edges_since_en = 0;
  int                   edges_since_apply = 0;

  always @(en)
    if (en !== 1'b1) begin
      expected_phase    = NONE;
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

    check(phase === expected_phase && ready === expected_ready,
          $sformatf("%s, expected %b %b", outputs(), expected_phase, expected_ready));

    check(ready === 1'b0 || (ready === 1'b1 && rf_settled === 1'b1 && rf_state === phase),
          $sformatf("ready is %b while the phase is %s %b, applied %b", ready,
                    rf_settled === 1'b1 ? "settled at" : "moving from", rf_state, phase));

    if (en === 1'b1 && edges_since_en >= 1 && edges_since_en <= HOLD_EDGES)
      check(phase === NONE && ready === 1'b0,
            $sformatf("reference not held at edge %0d after en rose, %s", edges_since_en,
                      outputs()));
  end

  // Check the phase behind every rise of ready
  always @(posedge ready)
    check(rf_settled === 1'b1 && rf_state === phase,
          $sformatf("ready rose while the phase is %s %b, applied %b",
                    rf_settled === 1'b1 ? "settled at" : "moving from", rf_state, phase));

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
  task automatic wait_for_ready(input int expected, input string what, input bit report = 1'b1);
    int edge_count = 0;
    while (edge_count < expected + 8) begin
      after_edge(STROBE + 1.0);
      edge_count++;
      if (ready === 1'b1)
        break;
    end
    check(ready === 1'b1 && edge_count == expected,
          $sformatf("%s: ready after %0d edges, expected %0d", what, edge_count, expected));
    if (report)
      $display("  %s: ready after %0d edges", what, edge_count);
  endtask

  // Raise en with a word, optionally change the word halfway through the hold
  task automatic wake_up(input logic [WORD_BITS-1:0] first_word,
                         input logic [WORD_BITS-1:0] later_word, input string what);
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
    check(phase === later_word,
          $sformatf("%s: applied %b, expected %b", what, phase, later_word));
    $display("  %s: en to ready %0d edges, %.2f ns", what, edge_count, $realtime - STROBE - 1.0
             - rise_time);
  endtask

  // Drop en between edges and check that the outputs clear at once
  task automatic drop_en(input real delay, input string what);
    after_edge(delay);
    en = 1'b0;
    #(STROBE);
    check(phase === NONE && ready === 1'b0,
          $sformatf("%s: 10 ns after en fell, %s", what, outputs()));
  endtask

  task automatic change_word(input logic [WORD_BITS-1:0] value);
    at_falling_edge();
    word = value;
  endtask

  // Step through every ordered change of word
  //
  // From each word in turn the walk goes to every higher word and back, so it
  // makes every change once and each step up to the next word once more. A
  // change counts only if ready is as the walk wants it. With ready high each
  // word is held until ready rises. With ready low the next change comes 1 to
  // READY_CYCLES edges after the last, before ready can rise.
  bit covered[WORDS][WORDS];
  int walk_changes = 0;

  task automatic walk_to(input int value, input bit ready_high);
    logic [WORD_BITS-1:0] from;
    if (word === WORD_BITS'(value))
      return;
    at_falling_edge();
    from = word;
    if (ready === ready_high)
      covered[from][value] = 1'b1;
    word = WORD_BITS'(value);
    walk_changes++;
    if (ready_high)
      wait_for_ready(READY_CYCLES + 1, $sformatf("%b to %b", from, word), 1'b0);
    else
      repeat (1 + walk_changes % READY_CYCLES) @(posedge clk);
  endtask

  task automatic every_change(input bit ready_high, input string what);
    int pairs = 0;
    foreach (covered[from, to])
      covered[from][to] = 1'b0;
    walk_changes = 0;
    for (int from = 0; from < WORDS; from++) begin
      walk_to(from, ready_high);
      for (int to = from + 1; to < WORDS; to++) begin
        walk_to(to, ready_high);
        walk_to(from, ready_high);
      end
    end
    foreach (covered[from, to])
      pairs += covered[from][to];
    check(pairs == WORDS * (WORDS - 1),
          $sformatf("%s: %0d of %0d ordered changes made", what, pairs, WORDS * (WORDS - 1)));
    $display("  %s: %0d changes, %0d of %0d ordered changes", what, walk_changes, pairs,
             WORDS * (WORDS - 1));

    // Return to the reference word, settled
    change_word(NONE);
    wait_for_ready(READY_CYCLES + 1, "back to the reference word");
  endtask

  // Main sequences
  task automatic run_sequences;
    $display("case: power-up with en low");
    repeat (6) @(posedge clk);

    $display("case: wake-up, word changed during the hold");
    at_falling_edge();
    wake_up(FIRST, UPPER, "wake-up");

    $display("case: word held after ready");
    repeat (4) after_edge(STROBE + 1.0);
`ifndef GATE_LEVEL
    check(dut.width.unit.core.gate_open === 1'b0, "counter clock still enabled while idle");
`endif

    $display("case: word changes with ready high");
    change_word(ALL);
    wait_for_ready(READY_CYCLES + 1, $sformatf("%b to %b", UPPER, ALL));
    change_word(NONE);
    wait_for_ready(READY_CYCLES + 1, $sformatf("%b to %b", ALL, NONE));
    change_word(ALL);
    wait_for_ready(READY_CYCLES + 1, $sformatf("%b to %b", NONE, ALL));

    $display("case: word changes with ready low");
    change_word(FIRST);
    repeat (2) @(posedge clk);
    change_word(UPPER);
    repeat (READY_CYCLES) @(posedge clk);
    change_word(NONE);
    wait_for_ready(READY_CYCLES + 1, "change on the edge where ready would rise");
    change_word(ALL);
    @(posedge clk);
    change_word(NONE);
    wait_for_ready(READY_CYCLES + 1, "change back to the applied word");

    $display("case: every word change with ready high");
    every_change(1'b1, "ready high");

    $display("case: every word change with ready low");
    every_change(1'b0, "ready low");

    $display("case: en falling while ready is high");
    repeat (2) @(posedge clk);
    drop_en(20.0, "ready high");
    repeat (3) @(posedge clk);

    $display("case: en falling in the synchroniser");
    at_falling_edge();
    word = ALL;
    en   = 1'b1;
    drop_en(20.0, "synchroniser");
    repeat (3) @(posedge clk);
    at_falling_edge();
    wake_up(ALL, ALL, "wake-up after the synchroniser was cut");

    $display("case: en falling during SETTLE_CYCLES, low for 20 ns");
    drop_en(20.0, "ready high again");
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = UPPER;
    en   = 1'b1;
    repeat (SYNC_STAGES + SETTLE_CYCLES / 2) @(posedge clk);
    drop_en(20.0, "settling");
    #10;
    en = 1'b1;
    wake_up(UPPER, FIRST, "wake-up after a short en low pulse");

    $display("case: en falling during READY_CYCLES of the wake-up");
    drop_en(20.0, "ready high before the wake-up count");
    repeat (2) @(posedge clk);
    at_falling_edge();
    word = ALL;
    en   = 1'b1;
    repeat (LOAD_EDGE + READY_CYCLES / 2 - 1) @(posedge clk);
    drop_en(20.0, "wake-up ready count");
    repeat (3) @(posedge clk);
    after_edge(20.0);
    wake_up(ALL, ALL, "wake-up with en 20 ns after an edge");

    $display("case: en falling during READY_CYCLES after a change");
    change_word(FIRST);
    repeat (READY_CYCLES / 2) @(posedge clk);
    drop_en(20.0, "change ready count");
    repeat (3) @(posedge clk);
    at_falling_edge();
    wake_up(FIRST, FIRST, "wake-up after the change was cut");

    $display("case: en low at the end");
    drop_en(20.0, "end");
    repeat (3) @(posedge clk);
  endtask

  // Start with en high, registers unknown
  //
  // With en high from power-up no register is cleared. The simulator keeps
  // every register of the RTL and of the gate-level netlist at X, and the phase
  // bits and ready stay X until en falls, after which the wake-up is normal. The
  // RTL is also started from each defined register state with every word bit
  // set, as silicon would start. At the default parameters of the 2-bit
  // sequencer 65 of the 130 states apply the word before the sixth edge, so the
  // reference hold is cut short or skipped, and 48 show ready high to the host
  // while the phase is not the word. One state (count at its end, phase already
  // the word, ready low) never raises ready, because the counter clock stays
  // gated until the word changes. en must therefore be low while vdd ramps.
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
      if (first_applied < 0 && early_phase === early_word)
        first_applied = edge_index;
    end
    reached = early_ready === 1'b1 && early_phase === early_word;
  endtask

  // Count the edges at which the outputs are unknown, until en first falls
  int powered_edges = 0;
  int unknown_edges = 0;

  always @(posedge clk)
    if (early_en === 1'b1 && powered_edges >= 0) begin
      #(STROBE);
      powered_edges++;
      if ($isunknown({early_phase, early_ready}))
        unknown_edges++;
    end

  task automatic run_start_with_en_high;
    int first_applied;
    bit wrong_ready;
    bit reached;

    $display("  en high from power-up: %s ready = %b %b, unknown after %0d of %0d edges",
             phase_names(), early_phase, early_ready, unknown_edges, powered_edges);
    powered_edges = -1;

    // Recover by taking en low
    at_falling_edge();
    early_en = 1'b0;
    #(STROBE);
    check(early_phase === NONE && early_ready === 1'b0,
          $sformatf("en high start: 10 ns after en fell, %s ready = %b %b", phase_names(),
                    early_phase, early_ready));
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
`define EARLY early.width.unit.core
    for (int sync_value = 0; sync_value < 4; sync_value++)
      for (int count_value = 0; count_value < (1 << $bits(`EARLY.count)); count_value++)
        for (int phase_value = 0; phase_value < WORDS; phase_value++)
          for (int ready_value = 0; ready_value < 2; ready_value++) begin
            if (!sync_value[1] && (count_value != 0 || phase_value != 0 || ready_value != 0))
              continue;
            at_falling_edge();
            `EARLY.sync  = sync_value[1:0];
            `EARLY.count = count_value[$bits(`EARLY.count)-1:0];
            `EARLY.phase = phase_value[WORD_BITS-1:0];
            `EARLY.ready = ready_value[0];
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
    $display("  en high, RTL from %0d defined register states with word %b: %0d apply it before edge %0d, %0d raise ready while the phase is not the word, %0d never raise ready",
             start_states, early_word, early_apply, LOAD_EDGE, false_ready, never_ready);
`undef EARLY
`endif
  endtask

  initial begin
    $display("sequencer_bench: %0d word bits, SETTLE_CYCLES %0d, READY_CYCLES %0d, plant settling %.2f ns",
             WORD_BITS, SETTLE_CYCLES, READY_CYCLES, SETTLING_NS);
    run_sequences();
    $display("case: start with en high");
    run_start_with_en_high();
    $display("sequencer_bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
