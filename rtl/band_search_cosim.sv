`timescale 1ns/1ps

// the first node of an XSPICE vector is the msb, so the instance lists
// [clk_ref rst_n en fdiv band_force band_in3 band_in2 band_in1 band_in0]
// and [band3 band2 band1 band0 done]
module band_search_cosim (
  input  logic [8:0] din,
  output logic [4:0] dout
);

  band_search search (
    .clk_ref    (din[8]),
    .rst_n      (din[7]),
    .en         (din[6]),
    .fdiv       (din[5]),
    .band_force (din[4]),
    .band_in    (din[3:0]),
    .band       (dout[4:1]),
    .done       (dout[0])
  );

endmodule
