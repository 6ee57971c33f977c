// Two-vector wrapper of dac_ctrl for d_cosim.

module dac_ctrl_cosim (
  input  logic [12:0] din,        // code, low_range, rst_n, clk from the top down
  output logic [20:0] dout_high,  // dout[41:21]
  output logic [20:0] dout_low    // dout[20:0]
);

  // The shim of vlnggen tests output bits with a 32-bit mask, so a 42-bit port
  // reads back wrong above bit 30. The select vector is split in two 21-bit
  // halves, which Verilator keeps in declaration order.
  logic [41:0] dout;

  assign dout_high = dout[41:21];
  assign dout_low  = dout[20:0];

  dac_ctrl controller (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .low_range (din[2]),
    .code      (din[12:3]),
    .seg_a     (dout[14:0]),
    .seg_b     (dout[29:15]),
    .bit_a     (dout[35:30]),
    .bit_b     (dout[41:36])
  );

endmodule
