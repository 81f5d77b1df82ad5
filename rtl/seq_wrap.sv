// seq_wrap: seq behind one input vector and one output vector, for ngspice's
// d_cosim (vlnggen reorders scalar ports, so the sequencer's ports are packed).
//   din[0] clk     din[1] rst_n   din[2] en      din[3] vin_ok
//   dout[0] en_bias dout[1] en_amp dout[2] boost  dout[3] ready
// d_cosim numbers a vector from its most significant bit: the first node in
// the instance's input list is din[3] and the first in its output list is
// dout[3], so a deck lists [vin_ok en rst_n clk] and [ready boost en_amp en_bias].

module seq_wrap (
  input  logic [3:0] din,
  output logic [3:0] dout
);

  seq u_seq (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .en      (din[2]),
    .vin_ok  (din[3]),
    .en_bias (dout[0]),
    .en_amp  (dout[1]),
    .boost   (dout[2]),
    .ready   (dout[3])
  );

endmodule
