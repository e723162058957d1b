`timescale 1ns/1fs

module reset_case #(
  parameter int  INDEX = 0,
  parameter int  SOURCE = 0,
  parameter real EN_RISE_NS = 0.0,
  parameter bit  RESET_UNKNOWN = 0,
  parameter bit  FORCE_UNKNOWN = 0,
  parameter real FORCE_RISE_NS = 0.0,
  parameter real FORCE_FALL_NS = 0.0,
  parameter int  BAND_IN = 0,
  parameter real FALL_NS = 3.0,
  parameter real RELEASE_NS = 203.0,
  parameter real END_NS = 700.0
) (
  output logic finished,
  output int   samples,
  output int   unknowns
);

  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 1.0;
  localparam real FREE_HALF_NS = 1.13;
  localparam real SETTLE_NS = 0.001;

  logic       clk_ref = 1'b0;
  logic       rst_n = RESET_UNKNOWN ? 1'bx : 1'b1;
  logic       en = EN_RISE_NS <= 0.0;
  logic       band_force = FORCE_UNKNOWN ? 1'bx : 1'b0;
  logic [3:0] band_in = (BAND_IN < 0) ? 4'bxxxx : 4'(BAND_IN);
  logic       free_clock = 1'b0;
  logic       ring_fdiv;
  logic       fdiv;
  logic [3:0] band;
  logic       done;
  real        vctrl = 0.7;
  real        freq_ghz;

  // fdiv held low, from the ring model, or from a free clock running from time 0
  assign fdiv = (SOURCE == 1) ? ring_fdiv : (SOURCE == 2) ? free_clock : 1'b0;

  band_search search (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .en         (en),
    .fdiv       (fdiv),
    .band_force (band_force),
    .band_in    (band_in),
    .band       (band),
    .done       (done)
  );

  sq_ring_model ring (
    .en       (en),
    .band     (band),
    .vctrl    (vctrl),
    .freq_ghz (freq_ghz),
    .fdiv     (ring_fdiv)
  );

  // stimulus
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk_ref = 1'b1;
      #(PERIOD_NS / 2.0);
      clk_ref = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  always #(FREE_HALF_NS) free_clock = ~free_clock;

  initial begin
    fork
      if (EN_RISE_NS > 0.0)
        #(EN_RISE_NS) en = 1'b1;
      #(FALL_NS) rst_n = 1'b0;
      #(RELEASE_NS) rst_n = 1'b1;
      if (FORCE_UNKNOWN)
        #(FALL_NS) band_force = 1'b0;
      if (FORCE_RISE_NS > 0.0)
        #(FORCE_RISE_NS) band_force = 1'b1;
      if (FORCE_FALL_NS > 0.0)
        #(FORCE_FALL_NS) band_force = 1'b0;
    join
  end

  function string force_text();
    string text;
    if (FORCE_UNKNOWN)
      text = "band_force unknown until rst_n falls, then low";
    else if (FORCE_RISE_NS > 0.0)
      text = $sformatf("band_force high from %.1f ns", FORCE_RISE_NS);
    else
      text = "band_force low";
    if (FORCE_FALL_NS > 0.0)
      text = {text, $sformatf(" to %.1f ns", FORCE_FALL_NS)};
    if (BAND_IN < 0)
      text = {text, ", band_in unknown"};
    else
      text = {text, $sformatf(", band_in %0d", BAND_IN)};
    return text;
  endfunction

  function string source_name();
    case (SOURCE)
      1: return "fdiv from the ring model";
      2: return "fdiv from a free 442 MHz clock";
      default: return "fdiv held low";
    endcase
  endfunction

  // samples
  bit checking = 0;
  int edge_samples = 0;
  int planned_edges;

  function void sample(input string kind);
    samples++;
    if ($isunknown({band, done})) begin
      unknowns++;
      if (unknowns == 1)
        $display("# reset case %0d: band %b done %b at %.3f ns, on %s", INDEX, band, done, $realtime, kind);
    end
  endfunction

  always @(band or done)
    if (checking)
      sample("an output change");

  initial begin
    string start;
    samples = 0;
    unknowns = 0;
    finished = 1'b0;
    planned_edges = $rtoi($floor((END_NS - FIRST_EDGE_NS) / (PERIOD_NS / 2.0))) -
                    $rtoi($floor((FALL_NS - FIRST_EDGE_NS) / (PERIOD_NS / 2.0)));

    @(negedge rst_n);
    @(clk_ref);
    checking = 1;
    while ($realtime < END_NS) begin
      #(SETTLE_NS);
      sample("a clk_ref edge");
      edge_samples++;
      @(clk_ref);
    end
    checking = 0;

    finished = edge_samples == planned_edges;
    if (RESET_UNKNOWN)
      start = "unknown";
    else
      start = "high";
    $display("# reset case %0d: %s, en high from %.1f ns, rst_n %0s then low %.1f to %.1f ns, %s, %0d of %0d clk_ref edges and %0d output changes sampled to %.0f ns, %0d unknown",
             INDEX, source_name(), EN_RISE_NS, start, FALL_NS, RELEASE_NS, force_text(),
             edge_samples, planned_edges, samples - edge_samples, END_NS, unknowns);
  end

endmodule

module reset_tb;

  localparam int CASES = 14;
  localparam real END_NS = 700.0;

  logic [CASES-1:0] finished;
  int               samples[CASES];
  int               unknowns[CASES];

  reset_case #(.INDEX(0), .SOURCE(0), .FALL_NS(3.2), .RELEASE_NS(203.4), .END_NS(END_NS))
    stopped (.finished(finished[0]), .samples(samples[0]), .unknowns(unknowns[0]));
  reset_case #(.INDEX(1), .SOURCE(1), .FALL_NS(2.7), .RELEASE_NS(207.9), .END_NS(END_NS))
    ring_running (.finished(finished[1]), .samples(samples[1]), .unknowns(unknowns[1]));
  reset_case #(.INDEX(2), .SOURCE(2), .FALL_NS(4.1), .RELEASE_NS(198.6), .END_NS(END_NS))
    free_running (.finished(finished[2]), .samples(samples[2]), .unknowns(unknowns[2]));

  // en low until after rst_n falls, then raised while rst_n is still low
  reset_case #(.INDEX(3), .SOURCE(0), .EN_RISE_NS(57.3), .FALL_NS(3.6), .RELEASE_NS(214.2), .END_NS(END_NS))
    stopped_late_enable (.finished(finished[3]), .samples(samples[3]), .unknowns(unknowns[3]));
  reset_case #(.INDEX(4), .SOURCE(1), .EN_RISE_NS(121.8), .FALL_NS(2.3), .RELEASE_NS(202.5), .END_NS(END_NS))
    ring_late_enable (.finished(finished[4]), .samples(samples[4]), .unknowns(unknowns[4]));
  reset_case #(.INDEX(5), .SOURCE(2), .EN_RISE_NS(88.6), .FALL_NS(3.9), .RELEASE_NS(209.7), .END_NS(END_NS))
    free_late_enable (.finished(finished[5]), .samples(samples[5]), .unknowns(unknowns[5]));

  // rst_n unknown until it falls, with en high
  reset_case #(.INDEX(6), .SOURCE(1), .RESET_UNKNOWN(1), .FALL_NS(3.4), .RELEASE_NS(205.1), .END_NS(END_NS))
    ring_unknown_reset (.finished(finished[6]), .samples(samples[6]), .unknowns(unknowns[6]));
  reset_case #(.INDEX(7), .SOURCE(2), .RESET_UNKNOWN(1), .FALL_NS(2.9), .RELEASE_NS(211.8), .END_NS(END_NS))
    free_unknown_reset (.finished(finished[7]), .samples(samples[7]), .unknowns(unknowns[7]));

  // band_force high through reset and release
  reset_case #(.INDEX(8), .SOURCE(0), .FALL_NS(3.1), .RELEASE_NS(204.7), .END_NS(END_NS), .FORCE_RISE_NS(1.6), .BAND_IN(5))
    stopped_forced (.finished(finished[8]), .samples(samples[8]), .unknowns(unknowns[8]));
  reset_case #(.INDEX(9), .SOURCE(1), .FALL_NS(2.6), .RELEASE_NS(206.3), .END_NS(END_NS), .FORCE_RISE_NS(0.8), .BAND_IN(10))
    ring_forced (.finished(finished[9]), .samples(samples[9]), .unknowns(unknowns[9]));
  reset_case #(.INDEX(10), .SOURCE(2), .EN_RISE_NS(93.2), .FALL_NS(3.8), .RELEASE_NS(201.4), .END_NS(END_NS),
               .FORCE_RISE_NS(1.2), .BAND_IN(15))
    free_late_enable_forced (.finished(finished[10]), .samples(samples[10]), .unknowns(unknowns[10]));

  // band_force raised during the search and dropped again, and raised after done
  reset_case #(.INDEX(11), .SOURCE(1), .FALL_NS(3.3), .RELEASE_NS(208.4), .END_NS(END_NS),
               .FORCE_RISE_NS(287.6), .FORCE_FALL_NS(451.3), .BAND_IN(3))
    ring_force_pulse (.finished(finished[11]), .samples(samples[11]), .unknowns(unknowns[11]));
  reset_case #(.INDEX(12), .SOURCE(2), .FALL_NS(2.4), .RELEASE_NS(199.9), .END_NS(END_NS),
               .FORCE_RISE_NS(463.7), .BAND_IN(12))
    free_force_after_done (.finished(finished[12]), .samples(samples[12]), .unknowns(unknowns[12]));

  // band_force unknown until rst_n falls, and band_in unknown while band_force is low
  reset_case #(.INDEX(13), .SOURCE(1), .FORCE_UNKNOWN(1), .FALL_NS(3.5), .RELEASE_NS(203.8), .END_NS(END_NS), .BAND_IN(-1))
    ring_unknown_force (.finished(finished[13]), .samples(samples[13]), .unknowns(unknowns[13]));

  // summary
  initial begin
    int ran;
    int total_samples;
    int total_unknowns;
    $display("planned = %0d", CASES);
    #(END_NS + 20.0);

    ran = 0;
    total_samples = 0;
    total_unknowns = 0;
    for (int i = 0; i < CASES; i++) begin
      if (finished[i] === 1'b1)
        ran++;
      total_samples += samples[i];
      total_unknowns += unknowns[i];
    end

    $display("ran = %0d", ran);
    $display("samples = %0d", total_samples);
    $display("unknown_outputs = %0d", total_unknowns);
    $finish;
  end

endmodule
