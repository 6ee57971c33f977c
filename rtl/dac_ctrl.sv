// Code register and segment decoder for the firth-ladder array.

module dac_ctrl (
  input  logic        clk,
  input  logic        rst_n,      // asynchronous, every half to vrefn
  input  logic        low_range,
  input  logic [9:0]  code,
  output logic [15:1] seg_a,
  output logic [15:1] seg_b,
  output logic [5:0]  bit_a,
  output logic [5:0]  bit_b
);

  // THERMOMETER DECODE
  logic [3:0]  segment_count;
  logic [15:1] thermometer;

  assign segment_count = code[9:6];

  always_comb begin
    for (int k = 1; k <= 15; k++)
      thermometer[k] = (segment_count >= 4'(k));
  end

  // OUTPUT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg_a <= '0;
      seg_b <= '0;
      bit_a <= '0;
      bit_b <= '0;
    end else begin
      seg_a <= thermometer;
      seg_b <= thermometer & {15{~low_range}};
      bit_a <= code[5:0];
      bit_b <= code[5:0] & {6{~low_range}};
    end
  end

endmodule
