// Two-vector wrapper of dac_ctrl for d_cosim.

module dac_ctrl_cosim (
  input  logic [14:0] din,        // hiz, code, low_range, en, rst_n, clk from the top down
  output logic [22:0] dout_high,  // dout[43:21]
  output logic [20:0] dout_low    // dout[20:0]
);

  // The shim of vlnggen tests output bits with a 32-bit mask, so a wide port
  // reads back wrong above bit 30. The select vector is split in two halves,
  // which Verilator keeps in declaration order.
  logic [43:0] dout;

  assign dout_high = dout[43:21];
  assign dout_low  = dout[20:0];

  dac_ctrl controller (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .en        (din[2]),
    .low_range (din[3]),
    .code      (din[13:4]),
    .hiz       (din[14]),
    .seg_a     (dout[14:0]),
    .seg_b     (dout[29:15]),
    .bit_a     (dout[35:30]),
    .bit_b     (dout[41:36]),
    .on        (dout[42]),
    .out_hiz   (dout[43])
  );

endmodule
