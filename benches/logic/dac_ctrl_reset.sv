// Reset test of dac_ctrl from unknown and random inputs.

module dac_ctrl_reset;

  localparam int HELD_CYCLES = 8;
  localparam int OPEN_CHANGES = 6;
  localparam int OFF_CYCLES = 2;
  localparam int ON_CYCLES = 4;
  localparam int SAMPLES = 1 + 3 * HELD_CYCLES + 1 + OPEN_CHANGES + 2 * OFF_CYCLES + 2 * ON_CYCLES;

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        low_range;
  logic        hiz;
  logic [9:0]  code;
  logic [15:1] seg_a;
  logic [15:1] seg_b;
  logic [5:0]  bit_a;
  logic [5:0]  bit_b;
  logic        on;
  logic        out_hiz;

  integer seed = 1;
  int unknowns = 0;
  int set_lines = 0;
  int samples = 0;

  dac_ctrl dut (.*);

  // Unknown bits are counted in every sample. Where the controller must be off, a select or on at 1 is counted
  // too, and so is out_hiz at 1 wherever the last registered hiz and en do not give 1.
  task automatic sample(input string moment, input bit must_be_off, input bit hiz_loaded);
    logic [43:0] lines;
    int unknown;
    int set;
    lines = {out_hiz, on, seg_a, seg_b, bit_a, bit_b};
    unknown = 0;
    set = 0;
    for (int i = 0; i < 44; i++) begin
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) unknown++;
      else if (i == 43 && !hiz_loaded && lines[i] === 1'b1) set++;
      else if (i < 43 && must_be_off && lines[i] === 1'b1) set++;
    end
    if (unknown > 0)
      $display("%0d unknown lines %s at %0t: %b", unknown, moment, $time, lines);
    if (set > 0)
      $display("%0d lines set %s at %0t, where they must be 0: %b", set, moment, $time, lines);
    unknowns += unknown;
    set_lines += set;
    samples++;
  endtask

  // One clock cycle with known inputs; off, the controller must hold every select and on at 0.
  task automatic clocked_cycle(input logic level, input logic hiz_level);
    code = $random(seed);
    low_range = $random(seed);
    en = level;
    hiz = hiz_level;
    #2 clk = 1'b1;
    #1 sample(level ? "after an edge with en = 1" : "after an edge with en = 0", !level, !level && hiz_level);
    #2 clk = 1'b0;
    #1 sample(level ? "after an edge with en = 1" : "after an edge with en = 0", !level, !level && hiz_level);
  endtask

  initial begin
    // UNKNOWN INPUTS
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    low_range = 1'bx;
    hiz = 1'bx;
    code = 'x;
    #5;

    // RESET HELD
    // The clock passes through x, so 0 to x and x to 1 give rising edges as well as 0 to 1.
    rst_n = 1'b0;
    #1 sample("on assertion", 1, 0);
    repeat (HELD_CYCLES) begin
      clk = 1'bx;
      code = $random(seed);
      low_range = 1'bx;
      en = $random(seed);
      hiz = 1'b1;
      #2 sample("in reset", 1, 0);
      clk = 1'b1;
      code = 'x;
      low_range = $random(seed);
      en = 1'bx;
      hiz = 1'bx;
      #2 sample("in reset", 1, 0);
      clk = 1'b0;
      code[4:0] = 'x;
      en = 1'b1;
      hiz = $random(seed);
      #2 sample("in reset", 1, 0);
    end

    // RELEASED, NO EDGE YET
    rst_n = 1'b1;
    #1 sample("after release", 1, 0);
    repeat (OPEN_CHANGES) begin
      code = $random(seed);
      code[9] = 1'bx;
      low_range = ($random(seed) % 2 == 0) ? 1'bx : 1'b1;
      en = ($random(seed) % 2 == 0) ? 1'bx : 1'b1;
      hiz = ($random(seed) % 2 == 0) ? 1'bx : 1'b1;
      #2 sample("before the first edge", 1, 0);
    end

    // FIRST EDGES WITH EN LOW
    // The first edge opens the pin and the next one holds it again.
    for (int i = 0; i < OFF_CYCLES; i++) clocked_cycle(1'b0, i % 2 == 0);

    // EDGES WITH EN HIGH
    repeat (ON_CYCLES) clocked_cycle(1'b1, $random(seed));

    if (samples != SAMPLES) $fatal(1, "%0d samples of %0d", samples, SAMPLES);
    $display("set_lines = %0d", set_lines);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
