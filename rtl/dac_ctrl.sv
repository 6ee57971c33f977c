// Code register and segment decoder for the firth-ladder array.

module dac_ctrl (
  input  logic        clk,
  input  logic        rst_n,      // asynchronous, off with every half to vrefn
  input  logic        en,         // 1 = on, sampled with the code
  input  logic        low_range,
  input  logic        hiz,        // 1 = pin high impedance while off
  input  logic [9:0]  code,
  output logic [15:1] seg_a,
  output logic [15:1] seg_b,
  output logic [5:0]  bit_a,
  output logic [5:0]  bit_b,
  output logic        on,         // buffer on
  output logic        out_hiz     // output switch open while off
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
  // Off, every select is 0, so the references carry no current.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg_a   <= '0;
      seg_b   <= '0;
      bit_a   <= '0;
      bit_b   <= '0;
      on      <= 1'b0;
      out_hiz <= 1'b0;
    end else begin
      seg_a   <= thermometer & {15{en}};
      seg_b   <= thermometer & {15{en & ~low_range}};
      bit_a   <= code[5:0] & {6{en}};
      bit_b   <= code[5:0] & {6{en & ~low_range}};
      on      <= en;
      out_hiz <= hiz & ~en;
    end
  end

endmodule
