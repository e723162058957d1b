Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the plan and the locked limits. Each finding below is a case
that breaks the plan, with its fix and the test or run that covers it. Later
findings from the first transistor runs and from a second reading of the plan
are kept in the same table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Feedback inverters at 0.3 to 0.6 of the main ones leave the forced
       latched state (p0 and p180 high) stable, so the ring never starts.
     - blocks lock-ready and start-up
     - Feedback ratio 0.8, chosen from latched-start transients. The
       start-up kick (DR9) breaks the symmetry that remains.
     - startup bench, latched and cold cases, every corner; planted fault
       ``adjacent_feedback``
   * - DR2
     - A Gray count sampled through a two-flop synchroniser needs 7
       reference periods a bit, so done rises after vctrl has left 0.7 V.
     - blocks lock-ready
     - The window enable is synchronised into the fdiv domain and the count
       is read one reference period after the window, as a documented
       quasi-static crossing. Done rises about 250 ns into the run, before
       vctrl leaves 0.7 V at 265 ns.
     - system bench (done_ns, capture_mhz only when done rose before 265 ns);
       logic bench (done rises once, 21 reference periods after the
       synchroniser releases); planted fault ``flipped_compare``
   * - DR3
     - A model fitted to every band group agrees with a netlist whose group
       is half built, so the half-group fault cannot fail the model row.
     - blocks the faults check
     - The model is fitted at bands 0 and 15 only and weights the unit step
       1, 2, 4 and 8.
     - model_agreement row of the model bench; planted fault ``half_group``
       (the group of four built from two units), caught by that row at
       typical
   * - DR4
     - A random adjacent-phase sigma of 2 degrees fails the 30-sample row
       in about a quarter of draws.
     - likely miss of phase_error_mismatch
     - Ring devices are sized from the mismatch run of the first cut, not
       from the Pelgrom estimate alone.
     - tuned bench, 30 samples at typical
   * - DR5
     - Matching-sized devices put 52 to 70 fF on each node, so the ring and
       buffers exceed 4.0 mA.
     - blocks supply_current
     - The node capacitance and the ring current are taken from the first
       cut's measured figures (see the datasheet).
     - tuned bench (supply_ma)
   * - DR6
     - A band ratio of 2.7 with a 10% off residual falls to 2.3, and capture
       fails at one end of the corners.
     - likely miss of lock-ready and range
     - The band ratio is set from the measured spread at a fixed band and
       0.7 V. The V-to-I takes a third of its current from the fixed branch,
       so that spread is -27% to +25%, and a ratio near 1.9 covers it.
     - bands bench, range rows
   * - DR7
     - A tuning gain of 1.5 GHz/V cannot meet tuning ratios of 1.25.
     - likely miss of lock-ready at slow
     - The tuning ratios stand as the binding budget.
     - bands bench (kvco rows), system bench
   * - DR8
     - Long settling and repeated 15 ns trims put the whole check at 260
       to 500 CPU minutes.
     - likely miss of the 30 minute CI aim
     - Trim transients of 7 ns (the rail needs about 5 ns to settle within
       0.5%), vctrl by secant, short frequency windows.
     - CI time printed by .ci/run
   * - DR9
     - The ring is symmetric under the exchange of p0 with p180 and p90
       with p270, and both the forced latch and the cold start are
       symmetric states. A deterministic transient then stays on the
       symmetric manifold and never reaches the quadrature mode, which
       needs a difference between opposite nodes. In exploratory transients of
       the core alone the ring sat latched or at mid-rail for 4 to 10 ns
       and left only on rounding error.
     - blocks start-up
     - A start-up kick holds p0 low while en is low or vring is still low,
       and releases it as the rail comes up. The other nodes carry an
       off copy of the kick device so their loads stay equal.
     - startup bench, both cases
   * - R2.1
     - Releasing rst_n before en ends the search on band 0 with done high,
       because fdiv is stopped and every count is zero.
     - blocks lock-ready in use
     - band_search takes en, and en low holds it in reset through the same
       synchroniser as rst_n.
     - row search_after_late_en of the search_order bench
       (benches/cosim/search_demo.sp), which runs both orders
   * - R2.2
     - The start-up bench could run on the band that gives 2.0 GHz, while
       power-up always starts on band 8 at the slow corner.
     - likely miss of startup
     - The startup bench runs band 1000 at vctrl 0.7 V, from cold and from
       the latch.
     - startup bench
   * - R2.3
     - Four slices rotated about the centre give adjacent phases
       perpendicular gates, whose systematic difference no model or
       extraction shows.
     - likely miss of phase_error in silicon
     - The four slices are identical and placed by translation in one row,
       so every gate runs in the same direction.
     - layout script (layout/sq_core.py), lvs of signoff/core.toml
   * - DR10
     - The drawn core's wiring was first allowed 8 fF a node, while the
       device cells, the bottom plates and the shortest bus already come
       to 13 to 17 fF, and band 0 at slow loses about 0.7% of f(0.9) for
       each fF.
     - likely miss of range_high at slow
     - The schematic carried 15 fF a node while the ring and the mirror
       were widened, then the estimate was dropped for the extracted core.
       The drawn core holds 30.7 fF a node and behaves like the schematic
       with about 19 fF, and band 0 at slow reaches 2.52 GHz at vctrl
       0.9 V, and 2.59 GHz with the later mirror of ratio 6.6 (bands bench, sign-off runs; see the notes on speed at the slow corner and on the drawn
       core).
     - bands bench on the extracted core, range_high at slow
   * - DR11
     - Equal node totals do not give equal phases, because coupling to a
       leading node and to a lagging one act with opposite signs.
     - likely miss of phase_error and phase_error_mismatch
     - A grounded track lies between every two node tracks, and each node
       couples equally to its leading and lagging neighbours. The largest
       coupling is 0.75 fF against the 0.5 fF budget, most of it inside
       the kit's device cells, and is recorded as missed in the note on
       the drawn core.
     - core_phase row of signoff/core.toml, tuned bench on the extracted
       core
   * - DR12
     - A deck of the core alone with its rail fed by a current source has
       no kick, and sits on the symmetric start.
     - blocks the core configuration's row
     - The core_phase deck feeds the core from the schematic sq_vtoi
       (20 uA bias, vctrl 0.7 V through 50 ohm) and loads it with four
       schematic sq_outbuf.
     - core_phase row of signoff/core.toml
   * - DR13
     - CI time is set by the schedule, and the bands decks end the run.
     - cost, and a possible time-out
     - The bands deck runs one transient a vctrl level with the bands
       stepped inside it through the kit buffers. The system bench's
       time-out was raised to 40 minutes after the extracted run at
       typical took between 13 and 18 minutes.
     - CI time printed by .ci/run
   * - DR14
     - The feedback ratio and the buffer's coupling path are nearly spent
       as capacitance levers.
     - likely miss of startup or phase_error_mismatch
     - Both were left as they were. The speed came from wider ring
       devices, a wider mirror and half-width band switches, and the
       30-sample row was rerun on the new ring.
     - startup and phase_error_mismatch rows
   * - DR15
     - Planted fault A patched only the schematic, so once the core has a
       layout the match fails or the extracted core runs without the slip.
     - blocks the faults check
     - The patch changes the schematic and the layout script alike, and the
       fault's build redraws the core.
     - faults check of signoff/susquad.toml, startup row
   * - DR16
     - A phase-noise estimate of the ring devices alone leaves out the
       V-to-I, whose output current noise modulates the frequency directly.
       With the mirror at a ratio of 13.3 the V-to-I alone gave -93.9 to
       -94.4 dBc/Hz at 4 MHz, 84% of it from the input device's flicker
       multiplied by the ratio.
     - likely miss of the phase_noise stretch row
     - The pnoise bench adds the V-to-I's .noise through the ring's
       measured df/dI. The mirror ratio was halved to 6.6 and its pair
       lengthened to 0.2u at the same W/L, for 0.16 mA more supply; a
       filter on the mirror gate was rejected because it sits in the tuning
       path and stopped the start-up (see the note on V-to-I noise).
     - pnoise bench, phase_noise row; startup, bands, tuned, model and
       system benches rerun on the new mirror
   * - R3.1
     - The window's synchronisers into the fdiv domain delay when an edge
       is counted, not which edges are counted, so they give the ring no
       time to settle on a new trial band. With a model of band steps of
       15% to 4.8% and band 4 at exactly 2.000 GHz, band 4 counted 39 after
       band 8 at 1.45 GHz, and the search ended on band 3 (14 of 50 phases
       of en).
     - the chosen band can be one step faster, within the 2.5% count
       resolution
     - None. The error stays within the count resolution, which the capture
       budget already holds, and the datasheet states the rule.
     - logic bench (cases at the threshold, with their answers stated);
       system bench, capture rows
   * - DR17
     - A buffer cannot be held off by one device, because the rppd joins
       mid to bias. With bias held at vss and mid at vdd it carries about
       52 uA a buffer, about 209 uA for the four against a 1 uA budget.
     - blocks the power-down current
     - A switch (n and p in parallel) on mid's side of the rppd opens while
       the IP sleeps, and a clamp then holds bias at vss, so the first stage
       holds mid at vdd and the output low. Restart begins from bias at
       vss. An n device across the rppd while kick is high puts bias on the
       first stage's trip point before the ring starts, since the rppd alone
       needs about 2 ns from vss.
     - poweroff bench (off current at three corners, planted fault
       ``sleep_switch``); powerdown bench (restart); startup bench;
       buffer_loop bench; 30-sample row rerun
   * - DR18
     - An asynchronous stop always leaves a runt, since two outputs are
       high when en falls and the younger rose less than a quarter period
       earlier.
     - blocks the stop without runts
     - Each output is held at its own falling edge by a flip-flop of two
       latches, the first open while the output is high and the second
       while it is low, and the hold cuts the output stage's pull-up. fdiv
       is held the same way first, the four buffers take its hold as their
       stop, and sleep, which cuts the V-to-I, follows about 6 ns after en
       falls. The single latch of the plan, open while the output is low,
       was tried and left runts (see the note on the stop), as did holding
       the first stage instead of the output stage.
     - powerdown bench, narrowest pulse and stop time at four phases of en
       and three corners
   * - DR19
     - Cutting the cascode bias in power-down lets vcas drift toward vdd,
       and 120 uA then needs about 9 ns to bring its reservoir back, so
       restart from the long-held state takes more than 5 ns.
     - blocks restart within 5 ns
     - vcas is held at vss while the IP sleeps, so the cascodes restart
       fully on and the mirror works as a plain one while vcas rises. The
       reservoir went from 2.5 pF to 1 pF, because from vss the larger one
       left the frequency 7% low 5 ns after en. A pull-down on the input
       branches while kick is high slews the mirror gate from vdd.
     - powerdown bench, restart from the operating point with en low at
       three corners; startup bench
   * - DR20
     - The leakage budget was said to leave out the mirror's output
       device. Counted from the kit's device models, an off sg13_lv PMOS
       at fast leaks about 0.1 nA an um and an NMOS about 17 nA an um, so
       the NMOS devices that see the supply decide the fast figure.
     - none once counted
     - The off current is read from a transient that starts at the
       converged operating point with en low, with every device in it.
     - poweroff bench at three corners
   * - DR21
     - The V-to-I budgets did not reach the pushing goal. With the first
       cascode bias (xpcb 6u) both cascodes ran in deep triode at typical,
       the output cascode with 0.03 V across it, so the output conductance
       was xpm2's own, 0.98 mS, and the pushing 33.6, 74.4 and 15.9 %/V at
       typ, slow and fast. The input branches' drains follow vdd and add
       about 0.4 mS more through the mirror ratio. A 0.25 V headroom
       budget at slow would cost range_high.
     - likely miss of the pushing goal; the slow headroom budget would
       block range_high
     - The bias diode is four times wider, so both cascodes run saturated
       at typical and fast: 0.37, 1.88 and 0.17 mS, 18.4, 80.1 and
       8.8 %/V (sign-off run). A regulated output cascode took the conductance to
       0.022 mS at typical but the pushing only to 16.0 %/V, raised the
       V-to-I's current noise by 3.2 dB through its own amplifier and started in
       5.5 ns at slow, so it was not kept. The headroom is budgeted at
       typical alone, and the pushing and V-to-I noise stretch rows stay
       unmet after three recorded attempts (see the note on supply
       pushing).
     - pushing bench at three corners (pushing and vtoi_noise stretch
       rows, output conductance printed); every row rerun in the sign-off
       run; a loop-gain deck of the regulated cascode (phase margin 72.7
       to 86.7 degrees) for the attempt that was not kept
   * - DR23
     - The CI-time budget had no breakdown, so a change that doubled the
       device count went in unpriced. The holds and sleep circuits took one
       copy of the IP from about 190 to about 370 devices, every transient
       doubled, and the sign-off run went from 24 to 53 minutes (315
       CPU-minutes). Every transient was also pinned at a 2 ps maximum
       step, which the integration error alone does not need.
     - blocks the CI-time aim and every later landing
     - Each transient bench now runs at a 5 ps maximum step, chosen from a
       sweep of the startup bench (2 to 8 ps) and checked bench by bench
       against 2 ps. The system bench's levels after the search were
       brought up to done (325 ns in place of 360 ns), with the same
       settling after each vctrl step, and the bench keeps trtol at 7,
       which ngspice lowers to 1 in any deck with an XSPICE device.
       Clean-clone runs of .ci/run took 1114 s (117 minutes in the run
       folders against 339 before) and 1276 s.
     - .ci/run's printed time; the note on sign-off time (figures at 2 and
       5 ps, time by bench before and after)
   * - DR27
     - The CI-time budget closes only if every lever works at its best at
       once. The 30 mismatch samples each ran a whole trim search for a
       figure that barely depends on the exact frequency, and at 2.0 GHz
       1 ps is 0.72 degrees, so a step change could move the phase rows.
     - blocks the CI-time budget once the blocks are drawn
     - Each mismatch sample runs one transient at the typical trim's band
       and vctrl, typed into the tuned bench, and prints its own frequency;
       its phase is measured in degrees of its own period. A row of the
       project's own holds the samples' mean frequency within 1% of
       2.0 GHz, so that a trim which no longer fits the design fails. Not
       every sample can be held to 2%, because mismatch alone spreads the
       samples by 1.0% (one sigma). Retrimming the lowest and highest samples to
       2.0 GHz moved their phase error by 0.03 degrees at most. The 5 ps
       step moved the phase figures of the tuned and core_phase benches by
       less than 0.001 degree.
     - tuned bench, phase_error_mismatch and mismatch_frequency rows; the
       note on sign-off time
   * - DR22
     - The start was not as clean as the stop. The holds were released as
       en rose, while kick still held the ring, so all four outputs rose
       together and then followed their first stages through the ring's
       first cycles, while bias recovered from the step of the ring nodes'
       mean. Narrowest pulse after en rose, from cold at typical, 14.2% of
       the period, with runts at slow and fast (startup bench's deck, trial
       run of the design before).
     - a clock tree behind the IP would see short pulses and runts at
       every enable
     - Each output is held while the ring starts and released at the start
       of a low half by its own flip-flop, clocked by its first stage, a
       cycle and a half after kick falls. The restart boost in the V-to-I
       went from 4u to 3u, because it left the mirror gate below its
       operating point and the ring's first periods at 0.79 to 0.87 of
       the settled period at typical and fast (note on short pulses at the
       start).
     - start_pulse, start_runts, start_order, restart_pulse,
       restart_runts and restart_order rows at three corners
   * - DR24
     - A start that waits for bias to settle through the rppd did not fit
       in 5 ns at slow.
     - blocks the start-up row at slow
     - A long, weak transmission gate across the rppd holds bias near the
       trip point while kick is high and opens at the first rise of mid
       after kick falls, where bias is at the trip point. A strong bypass
       kept on through the first cycles shifted the duty by a few points
       when it opened, since its own high-pass sets a different
       equilibrium. Start-up at slow takes 4.02 ns from cold and from the
       latch.
     - startup and powerdown benches at three corners, startup and restart
       rows
   * - DR25
     - With every release clocked, nothing could release the holds, since
       the buffers' stop is fdiv's hold and the prescaler is clocked from
       the held clk0.
     - blocks the start as written
     - fdiv's hold is cleared as en rises. A buffer's first latch lets go
       only while mid is low, run is high and stop is low, so a cleared
       stop releases each output at its own edge, also after a stop that
       en ends before sleep.
     - powerdown bench: restart from power-down, and a fifth copy whose en
       rises again 4 ns after it falls (restart_pulse, restart_runts and
       restart_order rows)
   * - DR26
     - Power-up with en high left the holds unset.
     - the start rule from cold
     - kick sets every hold and forces the prescaler and the dummy loads,
       as sleep did. That alone did not close the case: during a 2 ns vdd
       ramp with en tied high, vring follows vdd and kick's gate could not
       lift kick, so at fast the four outputs rose together and at slow
       fdiv made a runt. 60 fF from vdd to kick now makes kick follow vdd
       up, kick's pull-down is doubled so that the start from cold is
       unchanged, and kick also pulls fdiv low. A supply detector and a
       Schmitt trigger for kick were tried first and recorded.
     - startup bench, ramp copy: ramp_pulse, ramp_runts and ramp_order
       rows at three corners
   * - DR28
     - en falling changed the band in the middle of the stop, since en low
       reset band_search at once and put band 1000 on the bank while the
       outputs still ran.
     - blocks the stop row wherever the band is not 1000
     - en reaches band_search's reset through its two-flop synchroniser, so
       the band changes 10 to 20 ns after en falls, after the stop and with
       sleep; rst_n still resets at once. This needs clk_ref running as en
       falls. The logic bench's model follows the synchroniser, and two
       cases drop en 0.6 ns before and after a clk_ref edge after done.
     - stop_band bench (band_search in d_cosim driving band 1111, three
       corners): stop_band_pulse and stop_band_hold rows; logic bench
   * - DR29
     - A stop that en ends before sleep clears fdiv's hold at any phase of
       the ring. Where stop fell in the last few picoseconds of a low half
       of mid, a buffer's first latch was left near its threshold as mid
       rose, with the pull-down half of its keeper cut while stop is low.
       It resolved about 80 ps into the high half, the second latch let go
       after mid fell, and that output's first pulse was 40.3% of the
       period (powerdown bench at typical, fifth copy, en rising 4.0 ns
       after it fell; 46.2% with en 10 ps earlier or later). The sign-off
       run after the stiffer V-to-I, whose ring runs 1% faster, put en at
       that phase.
     - a first pulse at or under 40% for a narrow range of en's phase,
       and a restart row that passes or fails with the ring's phase
     - The keeper's pull-down half also conducts while mid is high, and
       the first latch's pull-up stack is twice as wide, so an hm left
       near its threshold resolves at the start of the high half either
       way.
     - powerdown bench (restart_pulse row); the fifth copy's en swept over
       a quarter period at typical, slow and fast (runs outside CI)
   * - DR30
     - The 30-sample row's worst case depends on the draw. One device
       added to each buffer changed every sample's draws, and the worst
       went from 3.87 to 5.91 degrees against the 6 degree limit. Sample 26 gives 5.79 degrees with the earlier buffer
       and one idle device added, and 1.65 degrees without it.
     - the row holds by 0.09 degrees, and another draw of 30 can miss it
     - None in this revision. The buffers' first stage, whose threshold
       offset becomes a time offset, decides the error; a wider first stage
       costs ring load and start time, and its trade is left open.
     - phase_error_mismatch row; sample 26 rerun outside CI with the
       earlier buffer, with and without an idle device
   * - DR31
     - The stop misses at a corner crossing. Each buffer's first latch
       takes fdiv's hold while its output is high. The output edges show
       one output's last pulse cut at both ends as its hold arrives, which
       points to the latch setting late when the hold comes near that
       output's falling edge (inner nodes not traced at the crossing). Powerdown
       bench at ff, 1.08 V, 105 C, bcs: narrowest pulse 5.3%, and a runt on
       fdiv when en rises again before sleep. The landed design before the
       V-to-I change gave 2.1% at ss, 1.08 V, 0 C, bcs, where this revision
       gives 41.0%.
     - a short pulse at the stop at some corner between the signed-off
       ones
     - Not mended. A trial with every device of the first latch doubled
       cleared ff at 1.08 V and gave 33.5% at ss, 0 C, bcs. Mended by the
       second hold flip-flop of DR32.
     - powerdown bench at the four crossings (runs outside CI), and since
       DR32 the crossing rows of signoff/crossings.toml
   * - DR32
     - The stop is a clock-domain crossing whose timing moves with corner
       and frequency. holdf is timed by fdiv, so it reaches each buffer at
       a share of that buffer's period that moves with process, supply,
       temperature, band and vctrl. Traced at ff, 1.08 V, 105 C, bcs, band
       8, vctrl 0.9 V (2.74 GHz): clk180's first latch set at the end of
       its window, its master crossing its threshold as mid rose, and the
       second latch then took 241 ps to raise hold against a 182 ps half
       period, cutting clk0's last pulse to 5.3% of the period.
     - a clock glitch on stop at a legal operating point
     - A second hold flip-flop in each buffer on the same edge samples the
       first one's settled output a whole period later, so the head is only
       switched from a settled master. The release goes through it too, a
       period later than before. Stop 48.5%, restart 46.6% at that point. The sleep timer was lengthened from 41 to 57
       kohm, because the added period let sleep in before the slowest stop
       at ss, 1.08 V, 0 C, bcs (0.87 ns early).
     - stop and restart rows at ff, 1.08 V, 105 C, bcs and ss, 1.08 V, 0 C,
       bcs at vctrl 0.5 and 0.9 V (signoff/crossings.toml; the restart
       row at ss, 0 C, bcs is open in signoff/pending); stop rows at
       band 15 and vctrl 0.5 V at slow; the sweep of the note on the stop
       at a corner crossing (make stop-sweep, outside CI); planted fault
       ``release_edge``
   * - DR33
     - A ripple of the hold in phase order cannot hand over within a
       quarter period (one hand-over takes 220 to 440 ps).
     - blocks the stop time and the stop rule at the slowest ring
     - No ripple. The second flip-flop adds one period to the stop: 5.7 to
       7.0 periods on band 8 at vctrl 0.9 V at the three corners and 5.5
       to 6.7 periods on band 15 at vctrl 0.5 V over the corners and
       crossings. Each latch still
       has a half period to pass a settled input, which at 1.08 V is too
       short on the fastest bands, so the stop and the start are held to
       40% only up to each corner's checked frequency (datasheet, Modes).
     - stop_periods rows; the sweep's latch margins in the note on the stop
       at a corner crossing
   * - DR34
     - The matching budget cannot be bought with the first stage's area,
       whose load on the ring node grows with it (range_high at slow has
       12.5% margin).
     - blocks range_high at slow, or leaves the mismatch margin unmet
     - The buffers carry three quarters of the lag variance: xmn1's
       threshold about half of the buffers' part, and the gate lengths of
       xmp2 and xmp1 about 41%, because the kit draws one length for all the
       fingers of an instance. xmn1, xmp1, xmn2, xmp2 and the head are
       written as pairs of fingers, each pair its own instance, as the
       drawn block will list each finger, at the same sizes and ring load.
       A wider output stage or a rebalanced first stage would cost supply
       current that the second hold flip-flop has taken (3.97 mA at
       typical against 4 mA). The worst of the 30 samples is 5.06
       degrees in this revision, so the 4.5 degree budget is not met and
       stands in signoff/pending.
     - phase_error_mismatch row over 30 samples; 100 samples on another
       seed outside CI (note on the mismatch draw)
   * - DR35
     - band_search keeps a band one count step below 2.0 GHz, drawing
       4.08 mA at 2.0 GHz (schematic).
     - misses the supply budget
     - Bits kept from 41 edges, ending at or above 2.0 GHz.
     - supply_search row; logic bench
