// Phase shifter control sequencer

// One counter and apply rule for every word width. The 2-bit macro and the
// 3-bit variant each get a wrapper of their own rather than one 3-bit design
// with word_2 tied low, so the signed-off 2-bit macro keeps its ports and
// gains no third phase register.
module sequencer_core #(
    parameter int WORD_BITS = 2,
    // Both intervals are 187.5 ns, over three times the slowest settling to
    // 2 deg, so each leaves at least twice that settling as margin. The slowest
    // was 53.8 ns from the applying edge, the 135 deg step of the wake bench at
    // the ff_hot_rc_high crossing (make crossings, routed and extracted
    // sequencer). The function bench gave at most 51.7 ns there (settling_max_ns)
    // and 41.1 ns at the sign-off corners (ff_hot).
    parameter int SETTLE_CYCLES = 3,
    parameter int READY_CYCLES  = 3
) (
    input  logic                 clk,
    // en must be held low while vdd ramps, because it is the only reset
    input  logic                 en,
    input  logic [WORD_BITS-1:0] word,
    output logic [WORD_BITS-1:0] phase,
    // Sampled on rising clk, ready is valid from the second edge after word
    // changes. The first edge applies the word and clears ready.
    output logic                 ready
);

  localparam int APPLIED = SETTLE_CYCLES + 1;
  localparam int DONE    = SETTLE_CYCLES + READY_CYCLES + 1;
  localparam int WIDTH   = $clog2(DONE + 1);

  initial begin
    if (SETTLE_CYCLES < 1 || READY_CYCLES < 1)
      $fatal(1, "SETTLE_CYCLES and READY_CYCLES must be at least 1");
    if (WORD_BITS < 1)
      $fatal(1, "WORD_BITS must be at least 1");
  end

  logic [1:0]       sync;
  logic             run;
  logic [WIDTH-1:0] count;
  logic             loaded;
  logic             apply;
  logic             clock_enable;
  logic             gate_open;
  logic             gated_clk;

  // Release the internal reset
  always_ff @(posedge clk or negedge en)
    if (!en)
      sync <= '0;
    else
      sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // Decide when the phase moves
  assign loaded = count > WIDTH'(SETTLE_CYCLES);
  assign apply  = count == WIDTH'(SETTLE_CYCLES)
                || (loaded && word != phase);

  // Gate the clock once nothing is left to count
  assign clock_enable = run && (apply || count != WIDTH'(DONE));

  always_latch
    if (!clk)
      gate_open = clock_enable;

  assign gated_clk = clk & gate_open;

  // Count settling and ready delay, apply words
  always_ff @(posedge gated_clk or negedge run)
    if (!run) begin
      count <= '0;
      phase <= '0;
      ready <= 1'b0;
    end else if (apply) begin
      count <= WIDTH'(APPLIED);
      phase <= word;
      ready <= 1'b0;
    end else if (count != WIDTH'(DONE)) begin
      count <= count + 1'b1;
      if (count == WIDTH'(DONE - 1))
        ready <= 1'b1;
    end

endmodule

// 2-bit macro
module sequencer #(
    parameter int SETTLE_CYCLES = 3,
    parameter int READY_CYCLES  = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] word,
    output logic       b45,
    output logic       b90,
    output logic       ready
);

  sequencer_core #(
      .WORD_BITS    (2),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) core (
      .clk  (clk),
      .en   (en),
      .word (word),
      .phase({b90, b45}),
      .ready(ready)
  );

endmodule

// 3-bit variant with the 180 degree swap
module sequencer3 #(
    parameter int SETTLE_CYCLES = 3,
    parameter int READY_CYCLES  = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] word,
    output logic       b45,
    output logic       b90,
    output logic       b180,
    output logic       ready
);

  sequencer_core #(
      .WORD_BITS    (3),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .READY_CYCLES (READY_CYCLES)
  ) core (
      .clk  (clk),
      .en   (en),
      .word (word),
      .phase({b180, b90, b45}),
      .ready(ready)
  );

endmodule
