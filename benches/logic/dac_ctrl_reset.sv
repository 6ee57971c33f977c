// Reset test of dac_ctrl from unknown and random inputs.

module dac_ctrl_reset;

  localparam int HELD_CYCLES = 8;
  localparam int OPEN_CHANGES = 6;
  localparam int KNOWN_CYCLES = 4;
  localparam int SAMPLES = 1 + 3 * HELD_CYCLES + 1 + OPEN_CHANGES + 2 * KNOWN_CYCLES;

  logic        clk;
  logic        rst_n;
  logic        low_range;
  logic [9:0]  code;
  logic [15:1] seg_a;
  logic [15:1] seg_b;
  logic [5:0]  bit_a;
  logic [5:0]  bit_b;

  integer seed = 1;
  int unknowns = 0;
  int samples = 0;

  dac_ctrl dut (.*);

  task automatic sample(input string moment);
    logic [41:0] lines;
    int found;
    lines = {seg_a, seg_b, bit_a, bit_b};
    found = 0;
    for (int i = 0; i < 42; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) found++;
    if (found > 0)
      $display("%0d unknown lines %s at %0t: %b", found, moment, $time, lines);
    unknowns += found;
    samples++;
  endtask

  initial begin
    // UNKNOWN INPUTS
    clk = 1'bx;
    rst_n = 1'bx;
    low_range = 1'bx;
    code = 'x;
    #5;

    // RESET HELD
    // The clock passes through x, so 0 to x and x to 1 give rising edges as well as 0 to 1.
    rst_n = 1'b0;
    #1 sample("on assertion");
    repeat (HELD_CYCLES) begin
      clk = 1'bx;
      code = $random(seed);
      low_range = 1'bx;
      #2 sample("in reset");
      clk = 1'b1;
      code = 'x;
      low_range = $random(seed);
      #2 sample("in reset");
      clk = 1'b0;
      code[4:0] = 'x;
      #2 sample("in reset");
    end

    // RELEASED, NO EDGE YET
    rst_n = 1'b1;
    #1 sample("after release");
    repeat (OPEN_CHANGES) begin
      code = $random(seed);
      code[9] = 1'bx;
      low_range = ($random(seed) % 2 == 0) ? 1'bx : 1'b1;
      #2 sample("before the first edge");
    end

    // FIRST EDGES WITH KNOWN INPUTS
    repeat (KNOWN_CYCLES) begin
      code = $random(seed);
      low_range = $random(seed);
      #2 clk = 1'b1;
      #1 sample("after an edge");
      #2 clk = 1'b0;
      #1 sample("after an edge");
    end

    if (samples != SAMPLES) $fatal(1, "%0d samples of %0d", samples, SAMPLES);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
