`timescale 1ns/1ps

// the first node of an XSPICE vector is the msb, so the instance lists
// [clk_ref rst_n en fdiv] and [band3 band2 band1 band0 done]
module band_search_cosim (
  input  logic [3:0] din,
  output logic [4:0] dout
);

  band_search search (
    .clk_ref (din[3]),
    .rst_n   (din[2]),
    .en      (din[1]),
    .fdiv    (din[0]),
    .band    (dout[4:1]),
    .done    (dout[0])
  );

endmodule
