`timescale 1ns/1fs

package search_plan;

  localparam real PERIOD_NS = 10.0;
  localparam real END_NS = 2000.0;

  // model parameter sets, band steps of 15 to 4.8%, 6.2 to 3.3% and 1.7 to 1.4%
  function automatic string set_name(input int set);
    case (set)
      0: return "coarse";
      1: return "budget";
      default: return "fine";
    endcase
  endfunction

  function automatic real set_c0_ff(input int set);
    case (set)
      0: return 60.0;
      1: return 145.0;
      default: return 150.0;
    endcase
  endfunction

  function automatic real set_cu_ff(input int set);
    case (set)
      0: return 9.0;
      1: return 9.0;
      default: return 2.5;
    endcase
  endfunction

  function automatic real set_k_v(input int set);
    case (set)
      0: return 1.5;
      1: return 2.5;
      default: return 3.0;
    endcase
  endfunction

  // one count step either side of 2.05 GHz, where the window holds the threshold's 41
  // edges, and half steps
  function automatic real grid_ghz(input int step);
    case (step)
      0: return 2.0;
      1: return 2.025;
      2: return 2.05;
      3: return 2.075;
      default: return 2.1;
    endcase
  endfunction

  // spread the start phases of clk_ref and fdiv over a period, to the picosecond
  function automatic real spread_ns(input int index, input real ratio, input real span);
    real position;
    position = (index + 1) * ratio;
    position = position - $floor(position);
    return $floor(span * position * 1000.0) / 1000.0;
  endfunction

endpackage

module search_case #(
  parameter int  INDEX = 0,
  parameter int  SET = 0,
  parameter int  BAND = 8,
  parameter real GHZ = 2.0,
  parameter real PHASE_NS = 5.0,
  parameter real EN_RISE_NS = 20.0,
  parameter real RST_RISE_NS = 40.0,
  parameter real EN_DROP_NS = 0.0,
  parameter real EN_RAISE_NS = 0.0,
  parameter real RST_DROP_NS = 0.0,
  parameter real RST_RAISE_NS = 0.0,
  parameter real FORCE_RISE_NS = 0.0,
  parameter real FORCE_FALL_NS = 0.0,
  parameter int  BAND_IN = 0,
  parameter real BAND_IN_NEXT_NS = 0.0,
  parameter int  BAND_IN_NEXT = 0,
  parameter real BAND_IN_LAST_NS = 0.0,
  parameter int  BAND_IN_LAST = 0,
  parameter int  FORCE_BIT = -1,
  parameter int  STATED_BAND = -1
) (
  output logic       finished,
  output logic       failed,
  output logic [3:0] answer
);

  import search_plan::*;

  // answer rule
  localparam real TARGET_GHZ = 2.0;
  localparam int  THRESHOLD = 41;
  localparam int  WINDOW_PERIODS = 4;
  localparam int  BIT_PERIODS = 5;
  localparam int  HOLD_PERIODS = 100;
  localparam real GUARD_NS = 0.0000005;

  localparam real C0_FF = set_c0_ff(SET);
  localparam real CU_FF = set_cu_ff(SET);
  localparam real K_V = set_k_v(SET);
  localparam real I07_UA = GHZ * K_V * (C0_FF + BAND * CU_FF);

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       en;
  logic       fdiv;
  logic       band_force;
  logic [3:0] band_in;
  logic [3:0] band;
  logic       done;
  real        vctrl = 0.7;
  real        freq_ghz;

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

  sq_ring_model #(
    .I07_UA (I07_UA),
    .K_V    (K_V),
    .C0_FF  (C0_FF),
    .CU_FF  (CU_FF)
  ) ring (
    .en       (en),
    .band     (band),
    .vctrl    (vctrl),
    .freq_ghz (freq_ghz),
    .fdiv     (fdiv)
  );

  // stimulus
  initial begin
    #(PHASE_NS);
    forever begin
      clk_ref = 1'b1;
      #(PERIOD_NS / 2.0);
      clk_ref = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    band_force = 1'b0;
    band_in = 4'(BAND_IN);
    fork
      #(EN_RISE_NS) en = 1'b1;
      #(RST_RISE_NS) rst_n = 1'b1;
      if (EN_DROP_NS > 0.0) begin
        #(EN_DROP_NS) en = 1'b0;
        #(EN_RAISE_NS - EN_DROP_NS) en = 1'b1;
      end
      if (RST_DROP_NS > 0.0) begin
        #(RST_DROP_NS) rst_n = 1'b0;
        #(RST_RAISE_NS - RST_DROP_NS) rst_n = 1'b1;
      end
      if (FORCE_RISE_NS > 0.0) begin
        #(FORCE_RISE_NS) band_force = 1'b1;
        if (FORCE_FALL_NS > 0.0)
          #(FORCE_FALL_NS - FORCE_RISE_NS) band_force = 1'b0;
      end
      if (BAND_IN_NEXT_NS > 0.0) begin
        #(BAND_IN_NEXT_NS) band_in = 4'(BAND_IN_NEXT);
        if (BAND_IN_LAST_NS > 0.0)
          #(BAND_IN_LAST_NS - BAND_IN_NEXT_NS) band_in = 4'(BAND_IN_LAST);
      end
    join
  end

  function automatic real ring_ghz(input int code);
    return I07_UA / (K_V * (C0_FF + code * CU_FF));
  endfunction

  function automatic real edge_ns(input int number);
    return PHASE_NS + number * PERIOD_NS;
  endfunction

  function automatic int edge_number(input real time_ns);
    return $rtoi($floor((time_ns - PHASE_NS) / PERIOD_NS + 0.5));
  endfunction

  function automatic int next_edge(input real time_ns);
    return (time_ns < PHASE_NS) ? 0 : $rtoi($floor((time_ns - PHASE_NS) / PERIOD_NS)) + 1;
  endfunction

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // records
  real  fdiv_edges[$];
  real  band_changes[$];
  real  done_rises[$];
  real  interruptions[$];
  logic fdiv_last = 1'bx;

  always @(fdiv) begin
    if (fdiv_last !== 1'bx && fdiv !== fdiv_last)
      fdiv_edges.push_back($realtime);
    fdiv_last = fdiv;
  end

  always @(band)
    band_changes.push_back($realtime);

  always @(posedge done)
    done_rises.push_back($realtime);

  // errors
  int    errors = 0;
  string first_error = "";

  function void report(input string text);
    if (errors == 0)
      first_error = $sformatf("%s at %.3f ns", text, $realtime);
    errors++;
  endfunction

  // Every fdiv edge strictly inside the window is counted, rise and fall alike. An edge
  // in the same time step as either end races the window flop, so it voids the case.
  // The last edge of each polarity reaches its counter two edges of that polarity
  // later, which must still come before the read.
  function int window_count(input real open_ns, input real close_ns, input real read_ns);
    int count;
    int last;
    count = 0;
    last = -1;
    foreach (fdiv_edges[j]) begin
      if (distance(fdiv_edges[j], open_ns) < GUARD_NS || distance(fdiv_edges[j], close_ns) < GUARD_NS)
        report("fdiv edge on a window edge");
      if (fdiv_edges[j] > open_ns && fdiv_edges[j] < close_ns) begin
        count++;
        last = j;
      end
    end
    if (last < 0 || last + 4 >= fdiv_edges.size() || fdiv_edges[last + 4] > read_ns - GUARD_NS)
      report("count not settled at its read");
    return count;
  endfunction

  // en as the reset sees it: it rises with en, and falls at the second clk_ref edge
  // after en falls, when the synchroniser passes it on. An en low shorter than that
  // is not modelled, and no case makes one.
  logic en_reset = 1'b0;
  int   en_reset_edge = -1;

  always @(posedge en) begin
    en_reset = 1'b1;
    en_reset_edge = -1;
  end

  always @(negedge en)
    if ($realtime > 0.0) begin
      check_phase("en fall");
      en_reset_edge = next_edge($realtime) + 1;
    end

  always @(posedge clk_ref)
    if (en_reset_edge >= 0 && edge_number($realtime) == en_reset_edge) begin
      en_reset = 1'b0;
      en_reset_edge = -1;
    end

  // expected search
  wire        request = rst_n & en_reset;
  wire        search_request = request & ~band_force;
  wire        force_request = request & band_force;
  logic [3:0] expected_band = 4'b1000;
  logic       expected_done = 1'b0;
  logic [3:0] kept;
  bit         starting = 0;
  bit         applying = 0;
  bit         forcing = 0;
  bit         searching = 0;
  int         release_edge;
  int         force_edge;
  int         forced_bit = -1;
  int         step;
  int         counts[4];
  int         answers[$];
  string      count_text = "";
  real        done_due_ns;
  real        expected_done_rises[$];
  real        search_ends[$];

  function void check_phase(input string name);
    int first;
    first = next_edge($realtime);
    if (edge_ns(first) - $realtime < 0.5 || (first > 0 && $realtime - edge_ns(first - 1) < 0.5))
      report($sformatf("%s within 0.5 ns of a clk_ref edge", name));
  endfunction

  // The synchroniser releases at the second clk_ref edge after the request, and the
  // first window opens one edge later. A fall of band_force releases the search in the
  // same way, and a rise takes effect one edge after the synchroniser.
  always @(posedge search_request) begin
    check_phase("request");
    if (applying)
      report("band_force shorter than its synchroniser");
    release_edge = next_edge($realtime) + 1;
    done_due_ns = edge_ns(release_edge + 1 + 4 * BIT_PERIODS);
    starting = 1;
  end

  always @(posedge force_request) begin
    check_phase("forced request");
    force_edge = next_edge($realtime) + 2;
    applying = 1;
  end

  always @(band_in)
    if ($realtime > 0.0)
      check_phase("band_in change");

  always @(negedge request)
    if ($realtime > 0.0) begin
      interruptions.push_back($realtime);
      starting = 0;
      applying = 0;
      forcing = 0;
      searching = 0;
      expected_band = 4'b1000;
      expected_done = 1'b0;
    end

  // a force and a start on the same edge leave the search forced
  always @(posedge clk_ref) begin
    int number;
    number = edge_number($realtime);

    if (starting && number == release_edge + 1) begin
      starting = 0;
      forcing = 0;
      searching = 1;
      kept = 4'b0000;
      step = 0;
      expected_band = 4'b1000;
      expected_done = 1'b0;
    end

    if (applying && number == force_edge) begin
      applying = 0;
      forcing = 1;
      if (searching && forced_bit < 0)
        forced_bit = 3 - step;
      searching = 0;
      interruptions.push_back($realtime);
    end

    if (forcing) begin
      if (!expected_done)
        expected_done_rises.push_back($realtime);
      expected_band = band_in;
      expected_done = 1'b1;
    end

    if (searching && number == release_edge + 1 + BIT_PERIODS * (step + 1)) begin
      real open_ns;
      logic [3:0] trial;
      open_ns = $realtime - BIT_PERIODS * PERIOD_NS;
      trial = 4'b1000 >> step;
      counts[step] = window_count(open_ns, open_ns + WINDOW_PERIODS * PERIOD_NS, $realtime);
      if (counts[step] >= THRESHOLD)
        kept = kept | trial;
      step++;
      if (step < 4)
        expected_band = kept | (trial >> 1);
      else begin
        expected_band = kept;
        expected_done = 1'b1;
        expected_done_rises.push_back(done_due_ns);
        search_ends.push_back(done_due_ns);
        answers.push_back(kept);
        count_text = $sformatf("%0d %0d %0d %0d", counts[0], counts[1], counts[2], counts[3]);
        searching = 0;
      end
    end
  end

  // outputs at mid period
  bit strayed = 0;

  always @(negedge clk_ref)
    if (band !== expected_band || done !== expected_done) begin
      report($sformatf("band %b done %b, expected %b %b", band, done, expected_band, expected_done));
      strayed |= band !== expected_band;
    end

  function int slowest_fast_band();
    int code;
    code = 0;
    for (int b = 0; b < 16; b++)
      if (ring_ghz(b) >= TARGET_GHZ)
        code = b;
    return code;
  endfunction

  function string schedule();
    string text;
    text = $sformatf("en %.1f ns, rst_n %.1f ns", EN_RISE_NS, RST_RISE_NS);
    if (EN_DROP_NS > 0.0)
      text = {text, $sformatf(", en low %.1f to %.1f ns", EN_DROP_NS, EN_RAISE_NS)};
    if (RST_DROP_NS > 0.0)
      text = {text, $sformatf(", rst_n low %.1f to %.1f ns", RST_DROP_NS, RST_RAISE_NS)};
    if (FORCE_RISE_NS > 0.0)
      text = {text, $sformatf(", band_force %.1f to %.1f ns", FORCE_RISE_NS, FORCE_FALL_NS)};
    if (FORCE_RISE_NS > 0.0 || BAND_IN_NEXT_NS > 0.0)
      text = {text, $sformatf(", band_in %0d", BAND_IN)};
    if (BAND_IN_NEXT_NS > 0.0)
      text = {text, $sformatf(", %0d at %.1f ns", BAND_IN_NEXT, BAND_IN_NEXT_NS)};
    if (BAND_IN_LAST_NS > 0.0)
      text = {text, $sformatf(", %0d at %.1f ns", BAND_IN_LAST, BAND_IN_LAST_NS)};
    return text;
  endfunction

  // verdict
  initial begin
    real hold_end_ns;
    string verdict;
    string expected_text;
    string done_text;
    finished = 1'b0;
    failed = 1'b0;
    answer = 4'bxxxx;
    #(END_NS);

    if (searching || starting)
      report("search still running");
    if (STATED_BAND >= 0)
      foreach (answers[j])
        if (answers[j] != STATED_BAND)
          report($sformatf("count rule gives band %0d where the case states %0d", answers[j], STATED_BAND));
    if (FORCE_RISE_NS > 0.0)
      foreach (answers[j])
        if (answers[j] != answers[0])
          report($sformatf("search %0d ends on band %0d, the first on %0d", j + 1, answers[j], answers[0]));
    if (FORCE_BIT >= 0 && forced_bit != FORCE_BIT)
      report($sformatf("band_force ended bit %0d where the case states bit %0d", forced_bit, FORCE_BIT));
    if (search_ends.size() == 0)
      report("no search completed");
    if (done_rises.size() != expected_done_rises.size())
      report($sformatf("done rose %0d times, expected %0d", done_rises.size(), expected_done_rises.size()));
    else
      foreach (done_rises[j])
        if (distance(done_rises[j], expected_done_rises[j]) > GUARD_NS)
          report($sformatf("done rose at %.3f ns, expected %.3f ns", done_rises[j], expected_done_rises[j]));

    // band held from the end of a search to the next request fall or force
    foreach (search_ends[j]) begin
      hold_end_ns = END_NS;
      foreach (interruptions[n])
        if (interruptions[n] > search_ends[j] && interruptions[n] < hold_end_ns)
          hold_end_ns = interruptions[n];
      foreach (band_changes[n])
        if (band_changes[n] > search_ends[j] + GUARD_NS && band_changes[n] < hold_end_ns - GUARD_NS)
          report($sformatf("band changed at %.3f ns after done", band_changes[n]));
    end
    if (search_ends.size() > 0 && END_NS - search_ends[$] < HOLD_PERIODS * PERIOD_NS)
      report("band held for too short a time");

    if (errors == 0)
      verdict = "pass";
    else
      verdict = $sformatf("FAIL, %0d errors, first %s", errors, first_error);
    answer = kept;
    failed = errors > 0;
    finished = 1'b1;

    // once the logic leaves the expected trial, the ring runs on its bands and the
    // expected answer is no longer known
    if (strayed)
      expected_text = "?";
    else
      expected_text = $sformatf("%0d", kept);
    if (done_rises.size() > 0)
      done_text = $sformatf("%.3f ns", done_rises[$]);
    else
      done_text = "never";
    $display("# case %0d: %s set, band %0d at %.3f GHz, %s: expected band %0s (counts %s, slowest band at or above %.1f GHz %0d), got %0d, done at %0s (expected %.3f ns), %s",
             INDEX, set_name(SET), BAND, GHZ, schedule(), expected_text, count_text, TARGET_GHZ, slowest_fast_band(),
             band, done_text, done_due_ns, verdict);
  end

endmodule

module search_tb;

  import search_plan::*;

  localparam int SETS = 3;
  localparam int STEPS = 5;
  localparam int GRID = SETS * 16 * STEPS;
  localparam int EXTRA = 35;
  localparam int CASES = GRID + EXTRA;

  logic [CASES-1:0] finished;
  logic [CASES-1:0] failed;
  logic [3:0]       answer[CASES];

  // every band at five frequencies in every set, en ahead of rst_n
  for (genvar i = 0; i < GRID; i++) begin : grid
    localparam real PHASE = 1.0 + spread_ns(i, 0.6180339887, 8.0);
    search_case #(
      .INDEX       (i),
      .SET         (i / (16 * STEPS)),
      .BAND        (i / STEPS % 16),
      .GHZ         (grid_ghz(i % STEPS)),
      .PHASE_NS    (PHASE),
      .EN_RISE_NS  (PHASE + 10.5 + spread_ns(i, 0.7548776662, 9.0)),
      .RST_RISE_NS (PHASE + 35.0)
    ) run (
      .finished (finished[i]),
      .failed   (failed[i]),
      .answer   (answer[i])
    );
  end

  // Band 8 is the first trial and has run since reset, so at 2.050 GHz its count is
  // exactly the threshold's 41 whatever the phase, and one count step either side is 42 or 40.
  search_case #(.INDEX(GRID + 0), .SET(0), .BAND(8), .GHZ(2.05), .PHASE_NS(5.731), .EN_RISE_NS(19.2), .RST_RISE_NS(36.7),
                .STATED_BAND(8))
    threshold_settled (.finished(finished[GRID + 0]), .failed(failed[GRID + 0]), .answer(answer[GRID + 0]));
  search_case #(.INDEX(GRID + 1), .SET(0), .BAND(8), .GHZ(2.10), .PHASE_NS(2.284), .EN_RISE_NS(15.8), .RST_RISE_NS(39.1),
                .STATED_BAND(8))
    step_above (.finished(finished[GRID + 1]), .failed(failed[GRID + 1]), .answer(answer[GRID + 1]));
  search_case #(.INDEX(GRID + 2), .SET(0), .BAND(8), .GHZ(2.00), .PHASE_NS(7.046), .EN_RISE_NS(21.5), .RST_RISE_NS(42.4),
                .STATED_BAND(7))
    step_below (.finished(finished[GRID + 2]), .failed(failed[GRID + 2]), .answer(answer[GRID + 2]));

  // Band 4 at 2.050 GHz follows band 8 at 1.49 GHz, whose rate still sets the first edge
  // of the window. A late first edge leaves 40 counts and the search ends on band 3,
  // which is the case for this en phase. The second phase puts the first edge early and
  // keeps band 4.
  search_case #(.INDEX(GRID + 3), .SET(0), .BAND(4), .GHZ(2.05), .PHASE_NS(3.3), .EN_RISE_NS(13.8), .RST_RISE_NS(38.2),
                .STATED_BAND(3))
    threshold_late_edge (.finished(finished[GRID + 3]), .failed(failed[GRID + 3]), .answer(answer[GRID + 3]));
  search_case #(.INDEX(GRID + 4), .SET(0), .BAND(4), .GHZ(2.05), .PHASE_NS(3.3), .EN_RISE_NS(14.8), .RST_RISE_NS(38.2),
                .STATED_BAND(4))
    threshold_early_edge (.finished(finished[GRID + 4]), .failed(failed[GRID + 4]), .answer(answer[GRID + 4]));

  // too slow on every band
  search_case #(.INDEX(GRID + 5), .SET(0), .BAND(0), .GHZ(1.90), .PHASE_NS(3.217), .EN_RISE_NS(17.9), .RST_RISE_NS(38.2),
                .STATED_BAND(0))
    slow_coarse (.finished(finished[GRID + 5]), .failed(failed[GRID + 5]), .answer(answer[GRID + 5]));
  search_case #(.INDEX(GRID + 6), .SET(1), .BAND(0), .GHZ(1.90), .PHASE_NS(6.402), .EN_RISE_NS(12.1), .RST_RISE_NS(30.0),
                .STATED_BAND(0))
    slow_budget (.finished(finished[GRID + 6]), .failed(failed[GRID + 6]), .answer(answer[GRID + 6]));
  search_case #(.INDEX(GRID + 7), .SET(2), .BAND(0), .GHZ(1.90), .PHASE_NS(1.733), .EN_RISE_NS(20.6), .RST_RISE_NS(44.9),
                .STATED_BAND(0))
    slow_fine (.finished(finished[GRID + 7]), .failed(failed[GRID + 7]), .answer(answer[GRID + 7]));

  // too fast on every band
  search_case #(.INDEX(GRID + 8), .SET(0), .BAND(15), .GHZ(2.10), .PHASE_NS(8.815), .EN_RISE_NS(14.4), .RST_RISE_NS(41.3),
                .STATED_BAND(15))
    fast_coarse (.finished(finished[GRID + 8]), .failed(failed[GRID + 8]), .answer(answer[GRID + 8]));
  search_case #(.INDEX(GRID + 9), .SET(1), .BAND(15), .GHZ(2.10), .PHASE_NS(2.059), .EN_RISE_NS(19.7), .RST_RISE_NS(27.3),
                .STATED_BAND(15))
    fast_budget (.finished(finished[GRID + 9]), .failed(failed[GRID + 9]), .answer(answer[GRID + 9]));
  search_case #(.INDEX(GRID + 10), .SET(2), .BAND(15), .GHZ(2.10), .PHASE_NS(4.561), .EN_RISE_NS(11.2), .RST_RISE_NS(36.6),
                .STATED_BAND(15))
    fast_fine (.finished(finished[GRID + 10]), .failed(failed[GRID + 10]), .answer(answer[GRID + 10]));

  // rst_n released before en
  search_case #(.INDEX(GRID + 11), .SET(1), .BAND(6), .GHZ(2.02), .PHASE_NS(5.113), .EN_RISE_NS(82.4), .RST_RISE_NS(18.3))
    reset_first_budget (.finished(finished[GRID + 11]), .failed(failed[GRID + 11]), .answer(answer[GRID + 11]));
  search_case #(.INDEX(GRID + 12), .SET(2), .BAND(11), .GHZ(1.99), .PHASE_NS(7.377), .EN_RISE_NS(313.1), .RST_RISE_NS(13.9))
    reset_first_fine (.finished(finished[GRID + 12]), .failed(failed[GRID + 12]), .answer(answer[GRID + 12]));

  // rst_n released well after en
  search_case #(.INDEX(GRID + 13), .SET(0), .BAND(3), .GHZ(2.03), .PHASE_NS(2.948), .EN_RISE_NS(15.5), .RST_RISE_NS(158.1))
    enable_first_coarse (.finished(finished[GRID + 13]), .failed(failed[GRID + 13]), .answer(answer[GRID + 13]));
  search_case #(.INDEX(GRID + 14), .SET(1), .BAND(12), .GHZ(1.97), .PHASE_NS(9.281), .EN_RISE_NS(13.0), .RST_RISE_NS(301.7))
    enable_first_budget (.finished(finished[GRID + 14]), .failed(failed[GRID + 14]), .answer(answer[GRID + 14]));

  // en dropped and raised during bit 3, bit 1, bit 0 and after done
  search_case #(.INDEX(GRID + 15), .SET(1), .BAND(9), .GHZ(2.01), .PHASE_NS(4.004), .EN_RISE_NS(16.2), .RST_RISE_NS(37.9),
                .EN_DROP_NS(71.7), .EN_RAISE_NS(122.6))
    drop_bit3 (.finished(finished[GRID + 15]), .failed(failed[GRID + 15]), .answer(answer[GRID + 15]));
  search_case #(.INDEX(GRID + 16), .SET(0), .BAND(13), .GHZ(2.00), .PHASE_NS(6.666), .EN_RISE_NS(14.1), .RST_RISE_NS(40.2),
                .EN_DROP_NS(183.3), .EN_RAISE_NS(240.8))
    drop_bit1 (.finished(finished[GRID + 16]), .failed(failed[GRID + 16]), .answer(answer[GRID + 16]));
  search_case #(.INDEX(GRID + 17), .SET(2), .BAND(4), .GHZ(2.04), .PHASE_NS(1.402), .EN_RISE_NS(18.8), .RST_RISE_NS(34.3),
                .EN_DROP_NS(232.9), .EN_RAISE_NS(263.9))
    drop_bit0 (.finished(finished[GRID + 17]), .failed(failed[GRID + 17]), .answer(answer[GRID + 17]));
  search_case #(.INDEX(GRID + 18), .SET(1), .BAND(7), .GHZ(1.98), .PHASE_NS(8.129), .EN_RISE_NS(12.7), .RST_RISE_NS(33.4),
                .EN_DROP_NS(512.2), .EN_RAISE_NS(560.5))
    drop_after_done (.finished(finished[GRID + 18]), .failed(failed[GRID + 18]), .answer(answer[GRID + 18]));

  // en falling 0.6 ns before and 0.6 ns after a clk_ref edge, after done on band 7, so
  // the band holds for the shortest (10.6 ns) and the longest (19.4 ns) time
  search_case #(.INDEX(GRID + 33), .SET(1), .BAND(7), .GHZ(1.98), .PHASE_NS(3.0), .EN_RISE_NS(15.5), .RST_RISE_NS(35.4),
                .EN_DROP_NS(512.4), .EN_RAISE_NS(560.5))
    hold_shortest (.finished(finished[GRID + 33]), .failed(failed[GRID + 33]), .answer(answer[GRID + 33]));
  search_case #(.INDEX(GRID + 34), .SET(1), .BAND(7), .GHZ(1.98), .PHASE_NS(3.0), .EN_RISE_NS(15.5), .RST_RISE_NS(35.4),
                .EN_DROP_NS(513.6), .EN_RAISE_NS(560.5))
    hold_longest (.finished(finished[GRID + 34]), .failed(failed[GRID + 34]), .answer(answer[GRID + 34]));

  // rst_n pulsed low during bit 2, with the ring running
  search_case #(.INDEX(GRID + 19), .SET(2), .BAND(10), .GHZ(2.00), .PHASE_NS(3.585), .EN_RISE_NS(11.6), .RST_RISE_NS(31.2),
                .RST_DROP_NS(126.4), .RST_RAISE_NS(139.7))
    reset_pulse (.finished(finished[GRID + 19]), .failed(failed[GRID + 19]), .answer(answer[GRID + 19]));

  // Forced cases end on a fresh search after band_force falls. It must end on the band
  // stated for the case, which is the grid's answer for the same ring, and on the band
  // of the search before the force where one completes.

  // band_force high before en and rst_n rise
  search_case #(.INDEX(GRID + 20), .SET(1), .BAND(6), .GHZ(2.075), .PHASE_NS(4.218), .EN_RISE_NS(13.7), .RST_RISE_NS(36.4),
                .FORCE_RISE_NS(2.0), .FORCE_FALL_NS(402.3), .BAND_IN(11), .STATED_BAND(6))
    forced_before_reset (.finished(finished[GRID + 20]), .failed(failed[GRID + 20]), .answer(answer[GRID + 20]));

  // band_force rising during bit 3, bit 2, bit 1 and bit 0
  search_case #(.INDEX(GRID + 21), .SET(0), .BAND(11), .GHZ(2.075), .PHASE_NS(6.3), .EN_RISE_NS(15.1), .RST_RISE_NS(37.2),
                .FORCE_RISE_NS(71.9), .FORCE_FALL_NS(352.6), .BAND_IN(4), .FORCE_BIT(3), .STATED_BAND(11))
    force_bit3 (.finished(finished[GRID + 21]), .failed(failed[GRID + 21]), .answer(answer[GRID + 21]));
  search_case #(.INDEX(GRID + 22), .SET(1), .BAND(3), .GHZ(2.075), .PHASE_NS(2.871), .EN_RISE_NS(18.4), .RST_RISE_NS(40.6),
                .FORCE_RISE_NS(118.4), .FORCE_FALL_NS(377.0), .BAND_IN(9), .FORCE_BIT(2), .STATED_BAND(3))
    force_bit2 (.finished(finished[GRID + 22]), .failed(failed[GRID + 22]), .answer(answer[GRID + 22]));
  search_case #(.INDEX(GRID + 23), .SET(0), .BAND(5), .GHZ(2.075), .PHASE_NS(8.642), .EN_RISE_NS(12.9), .RST_RISE_NS(33.8),
                .FORCE_RISE_NS(163.5), .FORCE_FALL_NS(421.7), .BAND_IN(15), .FORCE_BIT(1), .STATED_BAND(5))
    force_bit1 (.finished(finished[GRID + 23]), .failed(failed[GRID + 23]), .answer(answer[GRID + 23]));
  search_case #(.INDEX(GRID + 24), .SET(0), .BAND(13), .GHZ(2.075), .PHASE_NS(1.517), .EN_RISE_NS(16.6), .RST_RISE_NS(39.3),
                .FORCE_RISE_NS(226.2), .FORCE_FALL_NS(468.8), .BAND_IN(0), .FORCE_BIT(0), .STATED_BAND(13))
    force_bit0 (.finished(finished[GRID + 24]), .failed(failed[GRID + 24]), .answer(answer[GRID + 24]));

  // band_force after done, from a slow, the fastest and the slowest band, so the
  // first window of the fresh search opens on different ring rates
  search_case #(.INDEX(GRID + 25), .SET(1), .BAND(3), .GHZ(2.075), .PHASE_NS(5.555), .EN_RISE_NS(14.3), .RST_RISE_NS(38.9),
                .FORCE_RISE_NS(402.6), .FORCE_FALL_NS(611.4), .BAND_IN(12), .STATED_BAND(3))
    force_after_done (.finished(finished[GRID + 25]), .failed(failed[GRID + 25]), .answer(answer[GRID + 25]));
  search_case #(.INDEX(GRID + 26), .SET(0), .BAND(5), .GHZ(2.075), .PHASE_NS(9.05), .EN_RISE_NS(13.3), .RST_RISE_NS(31.7),
                .FORCE_RISE_NS(322.4), .FORCE_FALL_NS(516.9), .BAND_IN(0), .STATED_BAND(5))
    release_from_fastest (.finished(finished[GRID + 26]), .failed(failed[GRID + 26]), .answer(answer[GRID + 26]));
  search_case #(.INDEX(GRID + 27), .SET(1), .BAND(3), .GHZ(2.075), .PHASE_NS(2.3), .EN_RISE_NS(19.9), .RST_RISE_NS(41.1),
                .FORCE_RISE_NS(297.6), .FORCE_FALL_NS(548.2), .BAND_IN(15), .STATED_BAND(3))
    release_from_slowest (.finished(finished[GRID + 27]), .failed(failed[GRID + 27]), .answer(answer[GRID + 27]));

  // band_in changed twice while forced, and twice during a search that is not forced
  search_case #(.INDEX(GRID + 28), .SET(0), .BAND(9), .GHZ(2.075), .PHASE_NS(3.9), .EN_RISE_NS(17.2), .RST_RISE_NS(38.8),
                .FORCE_RISE_NS(151.3), .FORCE_FALL_NS(455.9), .BAND_IN(3), .BAND_IN_NEXT_NS(247.7), .BAND_IN_NEXT(12),
                .BAND_IN_LAST_NS(318.2), .BAND_IN_LAST(0), .STATED_BAND(9))
    band_in_forced (.finished(finished[GRID + 28]), .failed(failed[GRID + 28]), .answer(answer[GRID + 28]));
  search_case #(.INDEX(GRID + 29), .SET(1), .BAND(6), .GHZ(2.075), .PHASE_NS(7.2), .EN_RISE_NS(11.4), .RST_RISE_NS(34.7),
                .BAND_IN(15), .BAND_IN_NEXT_NS(133.3), .BAND_IN_NEXT(0), .BAND_IN_LAST_NS(201.4), .BAND_IN_LAST(9),
                .STATED_BAND(6))
    band_in_unforced (.finished(finished[GRID + 29]), .failed(failed[GRID + 29]), .answer(answer[GRID + 29]));

  // en low while forced, then raised while still forced
  search_case #(.INDEX(GRID + 30), .SET(0), .BAND(11), .GHZ(2.075), .PHASE_NS(5.0), .EN_RISE_NS(14.2), .RST_RISE_NS(36.9),
                .EN_DROP_NS(251.7), .EN_RAISE_NS(309.4), .FORCE_RISE_NS(148.3), .FORCE_FALL_NS(412.8), .BAND_IN(7),
                .STATED_BAND(11))
    enable_low_forced (.finished(finished[GRID + 30]), .failed(failed[GRID + 30]), .answer(answer[GRID + 30]));

  // rst_n pulsed low while forced
  search_case #(.INDEX(GRID + 31), .SET(1), .BAND(6), .GHZ(2.075), .PHASE_NS(6.75), .EN_RISE_NS(12.4), .RST_RISE_NS(35.5),
                .RST_DROP_NS(203.3), .RST_RAISE_NS(214.1), .FORCE_RISE_NS(120.6), .FORCE_FALL_NS(340.2), .BAND_IN(13),
                .STATED_BAND(6))
    reset_pulse_forced (.finished(finished[GRID + 31]), .failed(failed[GRID + 31]), .answer(answer[GRID + 31]));

  // band_force falls while en is low, so en starts the search
  search_case #(.INDEX(GRID + 32), .SET(0), .BAND(13), .GHZ(2.075), .PHASE_NS(3.1), .EN_RISE_NS(15.8), .RST_RISE_NS(38.1),
                .EN_DROP_NS(180.2), .EN_RAISE_NS(287.6), .FORCE_RISE_NS(98.7), .FORCE_FALL_NS(221.4), .BAND_IN(2),
                .STATED_BAND(13))
    release_enable_low (.finished(finished[GRID + 32]), .failed(failed[GRID + 32]), .answer(answer[GRID + 32]));

  // summary
  initial begin
    int ran;
    int failures;
    int covered;
    bit [15:0] answers;
    $display("planned = %0d", CASES);
    #(END_NS + 1.0);

    ran = 0;
    failures = 0;
    for (int i = 0; i < CASES; i++) begin
      if (finished[i] === 1'b1)
        ran++;
      if (failed[i] === 1'b1)
        failures++;
    end

    for (int set = 0; set < SETS; set++) begin
      answers = '0;
      for (int i = set * 16 * STEPS; i < (set + 1) * 16 * STEPS; i++)
        if (!$isunknown(answer[i]))
          answers[answer[i]] = 1'b1;
      covered = $countones(answers);
      $display("# %s set: expected answers cover %0d of 16 bands", set_name(set), covered);
    end

    $display("ran = %0d", ran);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
