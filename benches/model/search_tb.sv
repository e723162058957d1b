`timescale 1ns/1fs

module model_search_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       fdiv;
  logic [3:0] band;
  logic       done;
  real        vctrl = 0.7;
  real        freq_ghz;

  band_search search (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .en         (en),
    .fdiv       (fdiv),
    .band_force (1'b0),
    .band_in    (4'b0000),
    .band       (band),
    .done       (done)
  );

  sq_ring_model #(
    .I07_UA      (`I07_UA),
    .SLOPE_UA_V  (`SLOPE_UA_V),
    .CURVE_UA_V2 (`CURVE_UA_V2),
    .K_V         (`K_V),
    .SWING_EXP   (`SWING_EXP),
    .C0_FF       (`C0_FF),
    .CU_FF       (`CU_FF)
  ) ring (
    .en       (en),
    .band     (band),
    .vctrl    (vctrl),
    .freq_ghz (freq_ghz),
    .fdiv     (fdiv)
  );

  always #5 clk_ref = ~clk_ref;

  // en at 0, rst_n released at 25 ns, as in the whole-circuit bench
  initial begin
    #0.1 en = 1'b1;
    #24.9 rst_n = 1'b1;
    wait (done === 1'b1);
    #50;
    $display("band = %0d", band);
    $display("freq_ghz = %.4f", freq_ghz);
    $finish;
  end

  initial begin
    #2000;
    $display("done never rose");
    $fatal(1);
  end

endmodule
