# Short pulses at the start

## Symptom
The outputs were released as en rose, while kick still held the ring, and then followed the first stages through the ring's first cycles. In the startup bench's own waveforms at typical (extracted core, trial run of the landed design), the narrowest pulse after en rose was 14.2% of the settled period from cold and 30.7% from the latch, and 20.9% and 20.9% from cold at slow and fast, with a runt from cold at slow and two from the latch at fast. The first rises did not come in phase order.

## Causes
Three things shape the first cycles, and the first two were only seen by measurement:

- The release. Each hold was reset as en rose, so an output followed its first stage from whatever state the ring was in, and all four rose together while the bypass had each first stage on its trip point.
- The bias step. Kick holds the ring nodes near vss, and the bypass puts bias on the trip point there. When the ring starts, the nodes' mean steps to about 0.45 V and the coupling capacitor carries 80% of it onto bias, which the rppd restores over about 2 ns. A bypass kept on while the ring runs has an equilibrium of its own, a few points of duty from the rppd's, because its strong high-pass changes bias's waveform, so opening it leaves an offset that the rppd again restores over about 2 ns.
- The frequency. The V-to-I's restart boost pulls the mirror gate about 60 mV below its operating point before kick falls, and the mirror's input diode restores it over about 2 ns (about 2 pF of gate on a diode of about 1 mS). The ring's period is 0.79 to 0.87 of its settled value in the first cycles at typical and fast, so even a 50% duty gives a pulse of about 42% of the settled period. At slow the mirror runs in triode and the first cycles are within 5% of the settled period.

## Attempts
Trial decks of the startup bench (cold and latched copies, extracted core, blocks as schematics), run while the circuits were designed. Narrowest pulse of clk0 to clk270 after en rises, in percent of the settled period, worst of the cold and latched copies, and the latest first rise at slow, which sets the start-up row there.

| Release and bypass | Boost | typ | slow | fast | Latest first rise at slow |
|---|---|---|---|---|---|
| at en, bypass while kick is high (the landed design) | 4u | 14.2 | 20.9 | 20.9 | 2.46 ns |
| at the first rise of mid after kick falls, n bypass until then; the release took 400 ps to turn the head on at slow | 4u | 36.4 | 35.2 | not run | 3.81 ns |
| as above, release path widened (hold inverter n 3u, second latch's reset 2u) | 4u | 37.6 | 42.2 | not run | 3.80 ns |
| two stages: bypass off at the first rise, release at the second | 4u | 40.1 | 43.2 | 38.3 | 4.50 ns |
| one stage, bypass a transmission gate | 4u | 37.9 | 41.4 | 36.6 | 3.83 ns |
| one stage, bypass gates ramped by ideal sources over 1 ns from kick's fall | 4u | 39.6 | not run | 40.6 | not run |
| one stage, boost stopped once vring passes about 0.35 V by a gate of its own | 4u | 38.9 | 41.8 | 39.2 | 5.04 ns |
| one stage, transmission gate | 2u | 40.1 | 42.0 | 41.3 | 4.57 ns |
| one stage, long weak transmission gate (n 0.3u, p 1u, both 0.5u long) | 4u | 41.8 | not run | 40.8 | not run |
| one stage, long weak transmission gate | 2u | 43.4 | 45.1 | 44.1 | 4.49 ns |
| one stage, long weak transmission gate (as built) | 3u | 42.5 | 45.3 | 42.4 | 4.10 ns |

The boost stopped by vring did not help, because the mirror gate overshoots before vring starts to rise. A weaker boost leaves the mirror gate above its operating point when kick falls, so the ring starts slow and speeds up, and the pulses grow; 2u gave the best pulses but started the latched copy at slow 0.4 ns later than 3u. 3u keeps the slow start at the plan's budget of about 4.1 ns.

## Fix
Each buffer runs its own start sequence, clocked by its first stage (mid). While kick is high every hold is set, the sequence is reset and a long, weak transmission gate across the rppd holds bias near the first stage's trip point. Once kick has fallen, x rises in a low half of mid and run at mid's next rise, which opens the bypass at an edge of mid, where bias is at the trip point. The hold's first latch lets go in the next low half of mid, and only once run is high and stop low; the second latch follows while mid is high, so the output is released at the start of a low half and its first pulse is whole. The release path (second latch's reset 2u, hold inverter's n 3u) turns the 20u head on within a low half at slow. kick also forces the prescaler's and the dummy loads' dynamic nodes, so fdiv is low until clk0's first pulse. fdiv's own hold is still cleared as en rises, which is clean because clk0 is held low then.

The release takes about a cycle and a half after kick falls. Start-up from cold and from the latch takes 2.65, 4.02 and 1.82 ns at typical, slow and fast, and restart from power-down 2.23, 3.36 and 1.65 ns (startup and powerdown benches, sign-off run, extracted core), against 1.47, 2.96 and 1.34 ns and 1.39, 2.80 and 0.72 ns before. At the lowest running frequency (band 15, vctrl 0.5 V, slow) restart takes 4.94 ns, 0.06 ns inside the limit, because the release waits for cycles of a slow ring (`make stop-slowest`). A stop followed by en rising 4 ns later, before sleep, releases each output at its own edge too (powerdown bench, fifth copy), because the clocked release needs only stop low and run high.

kick sets the holds, so it must never rise on a running ring. Its threshold on vring is 0.42, 0.45 and 0.35 V at typical, slow and fast, and vring on band 15 stays at or above 0.78, 0.81 and 0.74 V through a vctrl step from 0.9 to 0.5 V (kick bench, sign-off run), a margin of at least 0.35 V. At the four crossings of the corners the margin is at least 0.36 V (kick bench on benches/crossings.toml, runs outside CI).

## Margins that moved
The start sequence adds about 19 devices to each buffer and loads mid with four more gates. Duty at slow went from 48.27 to 48.19% (tuned bench), and the worst adjacent-phase error over the 30 mismatch samples from 4.089 to 3.816 degrees, with the mean from 2.11 to 2.06 and the standard deviation from 0.94 to 0.87 degrees (sign-off runs before and after, extracted core). The supply current at 2.0 GHz rose from 3.55 to 3.63 mA, and the flow's setup slack from the changed band_search fell from 0.0343 to 0.0102 ns.

## vdd ramping with en high
With en tied to a supply that ramps from 0 in 2 ns (startup bench, ramp copy), kick, which sets the holds, was not high during the ramp: awake follows vdd, vring follows vdd at about 0.45 of it, and kick's gate, with its weak pull-up, could not lift kick before vring turned its pull-down on. The holds came up unset, so at fast the four outputs rose together as the ramp ended, and at slow fdiv made a runt while vdd passed 0.86 V. Attempts (trial decks of the startup bench, extracted core):

| Attempt | typ | slow | fast |
|---|---|---|---|
| kick sets every hold and forces the prescaler, as the plan gives | clean, 44.2% | 1 runt (fdiv) | 2 runts, first rises out of order |
| a supply detector in kick's gate, at an n threshold | not run | 1 runt (fdiv) | not run |
| the same at an n and a p threshold, DC sweep alone | trips at 0.98 V | trips at 1.17 V, above the 1.08 V supply | trips at 0.62 V |
| a Schmitt trigger on vring for kick (about 0.6 V rising, 0.35 V falling) | 1 runt (fdiv) | 2 runts (fdiv); it powers up in either state, and the latched start moved to 4.8 ns | not run |
| 60 fF from vdd to kick, with the weak pull-up | clean, 42.3% | 1 runt (fdiv) | clean, 43.1%, but the cold start fell to 40.0% |
| as above, and fdiv pulled low by kick | clean, 42.3% | clean, 45.0% | clean, 43.1%, cold start 39.9% |
| as above with kick's pull-down doubled to 2u and 4u (as built) | clean, 43.3% | clean, 44.4% | clean, 44.2% |
| as built with 30 fF | clean | clean | first rises out of order |

While vdd is below about 0.75 V in the 2 ns ramp, before the holds can act, the outputs and fdiv drift up to about 0.2 V, within 0.3 of the supply of the moment (startup bench, typical). The capacitor makes kick follow vdd up at power-up, and the pull-down, doubled, empties it as quickly as the old gate emptied kick alone, so the start from cold is as before. Kick's threshold on vring moved from 0.46 to 0.42 V at typical, which widens its margin on a running ring. fdiv is pulled low by kick as well, because the prescaler's output gate still floats while vdd is below the forces' threshold.

A slower ramp was tried once outside CI (20 ns from 0, one copy, extracted core). At slow it is clean. At fast, kick falls with vdd near 0.75 V and the outputs start while vdd still rises: every swing is full against the supply of the moment, and 14 swings fall short of 0.7 of the final 1.32 V. The ramp rows therefore read their levels against the ramping supply itself.

## The startup bench and fault A
In the first whole run with the start figures, the planted fault A (feedback wired to the adjacent node) was not caught: the ring never ran, the new start figures raised an error before settle_ns was printed, and the startup row had no value to fail on. The post now prints the settle figures first and leaves out only the start figures of a copy whose outputs do not run, whose rows then fail unmeasured. The fault now fails the startup row with settle_ns at the 10 ns record (faults of the clean-clone runs).

## A stop ended before sleep, at every phase of en
In the sign-off run after the cascode bias was widened, the fifth copy of the powerdown bench (en rising 4 ns after it falls) gave a narrowest pulse of 40.29% at typical, against 46.36% before. The ring now runs 1% faster, which moved the phase at which fdiv's hold clears. With en 10 ps earlier or later the figure was 46.25%, and with en at 4.1, 4.2 and 4.3 ns (about a quarter period apart, so each on another buffer's window) it was 43.16, 45.36 and 45.88%. A trace of the failing case showed stop falling 20 ps into a low half of mid. The first latch's pull-up stack had not lifted hm past the master inverter's threshold when mid rose, and with stop low the keeper's pull-down half is cut, so hm floated and resolved upward only about 80 ps into the high half. The second latch then let go 22 ps after mid fell, and the output's first rise came late.

The keeper's pull-down half now also conducts while mid is high (xmkm), so an hm left near its threshold is pulled either way at once, and the first latch's pull-up stack is 2u in place of 1u, so it rises within the low half from a later stop. Fifth copy, en swept (powerdown bench, runs outside CI, extracted core):

| en rises after it fell (ns) | typ before | typ after | slow after | fast after |
|---|---|---|---|---|
| 3.90 | | | 47.74 | 48.74 |
| 3.95 | 46.24 | | 47.74 | 48.74 |
| 3.99 | | 48.40 | | |
| 4.00 | 40.29 | 48.38 | 47.26 | 48.74 |
| 4.01 | 46.24 | 48.26 | | |
| 4.05 | 46.25 | | 47.71 | 48.74 |
| 4.10 | 43.16 | 48.39 | 47.71 | 48.74 |
| 4.15 | 46.29 | | 45.74 | 48.74 |
| 4.20 | 45.36 | 48.39 | 47.77 | 48.74 |
| 4.30 | 45.88 | 48.39 | | |

The narrowest pulse after a restart from power-down moved from 44.15 to 43.65% at typical, 42.25 to 42.09% at slow and 43.72 to 43.31% at fast, since mid carries two more gates.
