// Single-vector wrapper of the lock logic for d_cosim, which reorders separate ports.

module brephase8_lock_cosim (
  input  wire [3:0] din,   // clk rst_n en fast
  output wire [6:0] dout   // locked code5 .. code0
);

  brephase8_lock lock (
    .clk    (din[3]),
    .rst_n  (din[2]),
    .en     (din[1]),
    .fast   (din[0]),
    .code   (dout[5:0]),
    .locked (dout[6])
  );

endmodule
