`timescale 1ns/1ps

module band_search #(
  // a 2.0 GHz ring gives 40 edges in the window, and the count is one more or
  // less with fdiv's phase, so a bit is kept from 41 on. a band below 2.0 GHz
  // is never kept, and one up to a count step above it can be dropped
  parameter int THRESHOLD = 41,
  parameter int WINDOW_PERIODS = 4
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       en,
  input  logic       fdiv,
  input  logic       band_force,
  input  logic [3:0] band_in,
  output logic [3:0] band,
  output logic       done
);

  logic       reset_meta;
  logic       reset_n;
  logic       force_meta;
  logic       forced;
  logic       fdiv_n;
  logic       started;
  logic       window;
  logic [2:0] period;
  logic [3:0] trial;
  logic [5:0] rise_count;
  logic [5:0] fall_count;
  logic [6:0] edge_count;
  logic       fast;

  // reset and force synchroniser. rst_n resets at once. en low reaches the
  // reset through the two flops, 10 to 20 ns after it falls, so the band holds
  // until the outputs have stopped (at most about 6.4 ns) and steps to 1000
  // with the IP asleep; this needs clk_ref running while en falls
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
      force_meta <= 1'b0;
      forced     <= 1'b0;
    end else begin
      reset_meta <= en;
      reset_n    <= reset_meta;
      force_meta <= band_force;
      forced     <= force_meta;
    end

  // each fdiv edge has its own window synchroniser, so the two windows are
  // quantised half an fdiv period apart and the sum resolves a single edge
  assign fdiv_n = ~fdiv;

  band_search_counter rise_counter (
    .clock   (fdiv),
    .reset_n (reset_n),
    .window  (window),
    .count   (rise_count)
  );

  band_search_counter fall_counter (
    .clock   (fdiv_n),
    .reset_n (reset_n),
    .window  (window),
    .count   (fall_count)
  );

  // timing exception: the counts reach clk_ref without a synchroniser. they stop
  // two fdiv periods after the window closes and are read one clk_ref period
  // after it, which holds for fdiv above about 240 MHz with the routed count
  // path at the slow corner (the slowest trial is the first, band 8 at slow,
  // near 370 MHz)
  assign edge_count = rise_count + fall_count;
  assign fast       = edge_count >= 7'(THRESHOLD);

  // successive approximation, or band_in while forced. a change of band_force
  // takes effect at the third clk_ref edge after it. a rise loads band_in and
  // raises done, and a fall restarts the search on band 1000 as a reset release
  // does, with done 21 periods after forced falls. while forced, band follows
  // band_in at the next clk_ref edge. band_in has no synchroniser because it is
  // meant to be set before band_force rises, so a change that lands on a clk_ref
  // edge can show a mix of old and new bits for one reference period.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      started <= 1'b0;
      window  <= 1'b0;
      period  <= '0;
      trial   <= 4'b1000;
      band    <= 4'b1000;
      done    <= 1'b0;
    end else if (forced) begin
      started <= 1'b0;
      window  <= 1'b0;
      period  <= '0;
      trial   <= 4'b1000;
      band    <= band_in;
      done    <= 1'b1;
    end else if (!started) begin
      started <= 1'b1;
      window  <= 1'b1;
      band    <= 4'b1000;
      done    <= 1'b0;
    end else if (!done) begin
      if (period == 3'(WINDOW_PERIODS)) begin
        period <= '0;
        trial  <= trial >> 1;
        band   <= (fast ? band : band & ~trial) | (trial >> 1);
        window <= !trial[0];
        done   <= trial[0];
      end else begin
        period <= period + 3'd1;
        window <= period != 3'(WINDOW_PERIODS - 1);
      end
    end

endmodule

module band_search_counter (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       window,
  output logic [5:0] count
);

  logic       window_meta;
  logic       window_sync;
  logic       window_last;
  logic [2:0] low;
  logic [2:0] high;
  logic       carry;

  // the carry into the upper half is registered a count ahead, as low reaches 7,
  // so that no fdiv path runs through all six bits
  // reset release is asynchronous to fdiv and harmless, because window is low
  // then and every flop here already sees its reset value at its input
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      low         <= '0;
      high        <= '0;
      carry       <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync) begin
        if (window_last) begin
          low   <= low + 3'd1;
          high  <= high + 3'(carry);
          carry <= low == 3'd6;
        end else begin
          low   <= 3'd1;
          high  <= '0;
          carry <= 1'b0;
        end
      end
    end

  assign count = {high, low};

endmodule
