# Short stop pulse at a corner crossing

## Symptom
The powerdown bench at ff, 1.08 V, 105 C with bcs passives (band 8, extracted core, runs outside CI) gave a narrowest pulse after en falls of 48.95, 48.81, 48.32, 44.41 and 5.31% of the period at vctrl 0.5, 0.6, 0.7, 0.8 and 0.9 V, a runt on fdiv when the fifth copy's en rose again before sleep at 0.9 V, and 40.87% on the restart from sleep at 0.5 V. Earlier revisions had missed at ss, 1.08 V, 0 C with bcs passives instead (2.1% and 41.0%), and a trial with the first latch doubled moved the miss back there (33.5%).

## Cause
The failing case was traced with the buffers' inner nodes saved (powerdown deck at that crossing, vctrl 0.9 V, copy 3, en falling at 9.22 ns, single hold flip-flop). The ring ran at 2.74 GHz (365 ps period).

| Event | Time (ns) |
|---|---|
| fdiv falls | 9.796 |
| holdf (stop) rises, inside clk180's low half (9.868 to 10.054 ns) | 9.957 |
| clk180 rises and opens its buffer's first latch | 10.054 |
| hm falls | 10.124 |
| master crosses half the supply, and mid rises, closing the first latch and opening the second | 10.187 |
| hb falls | 10.302 |
| mid falls, closing the second latch | 10.371 |
| hold crosses half the supply | 10.429 |
| clk180 rises under a head that is turning off, and falls at 10.569 ns (36%) | 10.437 |
| clk0's hold crosses half the supply (its hm fell at 10.299 ns, 63 ps after clk0 rose) | 10.590 |
| clk0 rises, and falls at 10.673 ns (19 ps, the 5.3% of the row) | 10.653 |

holdf reaches the buffers at a fixed share of fdiv's period, and at this ring it came early enough in clk180's low half that the first latch had to wait for the next high half. Its master then crossed its threshold exactly as that half ended, so the second latch opened on a master that was still moving and, with the hold inverter into the 20u head, took 241 ps from mid's rise to hold, against a half period of 182 ps. The head was cut 58 ps after mid fell, as the output rose. From stop to head the two latches needed about a whole period, one latch set, one pass and the hold inverter, where the design gave them one half period each. A faster ring, a slower latch or a later holdf moves the same race to another corner, which is why the miss moved between crossings from one revision to the next.

## Fix
Each buffer gets a second hold flip-flop on the same edge of its own output. The first flip-flop still takes stop at any phase, but its output, held, now has a whole period before the second flip-flop's master closes on it, and the last latch always opens on a settled master, so only one latch pass and the hold inverter stand between mid's rise and the head. The release goes through the same two flip-flops, so the start is a period longer.

The second flip-flop's sizes were chosen with a one-copy deck (restart from sleep, a stop at 6 ns and en high again 4 ns later) at ff, 1.08 V, 105 C with bcs passives, vctrl 0.9 V, on bands 8, 4 and 0. Narrowest pulse after the restart from sleep, the stop and the rearm, in percent of the period, with the runts counted where there were any:

| Design | Band 8, 2.74 GHz | Band 4, 3.10 GHz | Band 0, 3.61 GHz |
|---|---|---|---|
| Second flip-flop at the first one's sizes | 46.7, 48.7, 47.9 | 37.4, 48.4, 43.6 | 46.2 (1 runt), 47.9, 20.9 (1 runt) |
| Its latches' stacks and inverters widened, hold inverter 4u and 8u (as built) | 46.4, 48.6, 47.9 | 42.3, 48.3, 44.6 | 22.8 (3 runts), 47.7, 30.5 |
| As built, with a last latch of two nmos stacks on a cross-coupled pair | 43.6, 48.5, 45.1 | 35.1, 48.3, 39.2 | 46.5 (4 runts), 46.7, 45.5 (4 runts) |
| As built, with a second master of two pmos stacks clocked by mid on a cross-coupled pair | | 46.9, 10.7, 18.8 (4 runts) | |

At 1.32 V (ff, 105 C, bcs) the design as built gives 44.0, 48.6 and 47.3% on band 4 (3.45 GHz) and 40.7, 48.3 and 47.1% on band 0 (4.02 GHz). At 1.08 V and 3.61 GHz no variant kept the release clean: the last latch must pass its master and turn the 20u head on or off within half a period, 139 ps there, and the release through the pmos stack and the hold inverter took 144 ps from mid's rise only to start hold falling.

The second flip-flop also cost start time: the start from the latch at slow took 4.64 ns against 4.05 ns before. Releasing the first latch from x, which rises half a period ahead of runb, brought it back to 4.14 ns (cold start 4.46 ns), but x rises inside the mid-low half in which that latch must then release, so at fast two buffers took their release a period ahead of the other two and the first rises after sleep came out of phase order (restart_order 0 in a sign-off run of that revision, clk90 and clk270 first). The release waits for runb again. The added devices (26 a buffer, 104 a copy of the IP, about 17% of its devices) took the startup bench at typical from 140 to 164 CPU-seconds, and the clocked gates took the supply current at typical from 3.79 to 3.93 mA.

## Timing over the ring's range
The sweep below (`make stop-sweep`, the powerdown bench with every buffer's inner nodes saved, extracted core, outside CI) ran on the design with the second flip-flop and the longer sleep timer, while the first latch was still released from x and before the buffers' inverters were written as finger pairs. Neither change moves the stop, and the release from runb starts half a period later than from x at every corner. Each line is the fastest ring the IP can make (band 0 at vctrl 0.9 V), the corner's chosen band at 0.9 V (the top of its tuning range), and the slowest ring (band 15 at 0.5 V, en falling from 12 ns on). Pulses are the narrowest in percent of the running period after en falls (four phases of en), after the restart from sleep and after the rearm before sleep; runts are counted over both starts.

The latch columns are the worst over the four buffers and four phases of en, from benches/powerdown_post.py. First latch is the time from the rise of mid that closed its window to its master at 90% of the supply, positive when it settled after the window had closed. held and master2 are the margins of those nodes at 90% to the rise of mid that closes the second master, and hold the margin of hold at 90% to the fall of mid that ends the last latch's window, before which the head must be off. Release hold is the same margin for the release from sleep and for the rearm (hold at 10%). A negative last-latch margin is not yet a short pulse, because the output rises about 50 to 90 ps after mid falls.

| Corner | Band, vctrl | GHz | Stop | Restart | Rearm | Runts | First latch (ps) | held (ps) | master2 (ps) | hold (ps) | Release hold (ps) | Stop (periods) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0, 0.9 V | 3.410 | 47.60 | 22.16 | 32.36 | 1 | 129.5 | 129.7 | -37.3 | 8.9 | -207.6, -70.4 | 6.93 |
| typ | 7, 0.9 V | 2.590 | 48.05 | 45.47 | 47.45 | 0 | 58.9 | 200.0 | 9.3 | 69.9 | -30.6, 0.2 | 6.35 |
| typ | 15, 0.5 V | 1.055 | 48.31 | 40.45 | 49.06 | 0 | 43.4 | 750.8 | 268.6 | 342.6 | 178.0, 275.2 | 5.51 |
| slow | 0, 0.9 V | 2.482 | 7.56 | 34.21 | 43.83 | 1 | 165.5 | 126.0 | -87.9 | -298.3 | -340.9, -384.2 | 9.50 |
| slow | 1, 0.9 V | 2.361 | 47.15 | 35.93 | 47.15 | 0 | 212.1 | 152.1 | -77.7 | -88.7 | -383.7, -241.9 | 8.06 |
| slow | 15, 0.5 V | 0.768 | 48.59 | 44.34 | 48.79 | 0 | 304.0 | 800.0 | 339.9 | 459.7 | 248.7 | 5.74 |
| fast | 0, 0.9 V | 4.006 | 47.91 | 40.14 | 47.16 | 0 | 137.6 | 67.2 | -15.2 | 24.5 | -57.1, -14.2 | 6.96 |
| fast | 15, 0.9 V | 2.538 | 48.55 | 44.80 | 48.76 | 0 | 45.0 | 248.4 | 58.5 | 104.2 | 33.8, 62.4 | 6.66 |
| fast | 15, 0.5 V | 1.462 | 48.43 | 36.86 | 49.16 | 0 | 28.3 | 541.9 | 196.3 | 247.4 | 112.4, 203.9 | 6.39 |
| ss, 1.08 V, 105 C, wcs | 0, 0.9 V | 2.458 | 47.07 | 41.09 | 46.14 | 0 | 162.8 | 158.3 | -82.6 | -91.3 | -325.8, -251.4 | 9.05 |
| ss, 1.08 V, 105 C, wcs | 1, 0.9 V | 2.343 | 47.44 | 42.82 | 47.55 | 5 | 197.1 | 177.1 | -72.7 | -24.1 | -349.9, -179.2 | 8.12 |
| ss, 1.08 V, 105 C, wcs | 15, 0.5 V | 0.869 | 48.59 | 43.67 | 48.80 | 0 | 28.7 | 879.4 | 270.2 | 385.6 | 186.2 | 6.61 |
| ff, 1.08 V, 105 C, bcs | 0, 0.9 V | 3.598 | 47.85 | 23.26 | 30.38 | 2 | 151.6 | 105.6 | -47.7 | -20.5 | -228.2, -80.8 | 8.01 |
| ff, 1.08 V, 105 C, bcs | 14, 0.9 V | 2.331 | 48.59 | 47.65 | 48.63 | 0 | 114.8 | 158.5 | 23.8 | 86.3 | 11.8, 26.2 | 6.90 |
| ff, 1.08 V, 105 C, bcs | 15, 0.5 V | 1.418 | 48.84 | 41.88 | 49.19 | 0 | 71.5 | 485.6 | 154.6 | 221.8 | 102.3, 160.3 | 5.63 |
| ss, 1.08 V, 0 C, bcs | 0, 0.9 V | 2.565 | 34.28 | 44.82 | 34.64 | 0 | 217.1 | 328.1 | -73.2 | -274.7 | -363.7, -367.6 | 9.69 |
| ss, 1.08 V, 0 C, bcs | 2, 0.9 V | 2.351 | 47.23 | 34.94 | 32.70 | 0 | 204.4 | 143.8 | -80.6 | -145.3 | -395.0, -269.5 | 8.71 |
| ss, 1.08 V, 0 C, bcs | 15, 0.5 V | 0.862 | 48.44 | 44.01 | 48.69 | 0 | 22.4 | 891.9 | 270.8 | 391.4 | 226.4 | 6.54 |
| ff, 1.32 V, 105 C, wcs | 0, 0.9 V | 3.766 | 47.95 | 39.75 | 46.52 | 0 | 69.2 | 78.8 | -6.9 | 34.7 | -55.6, -6.9 | 6.60 |
| ff, 1.32 V, 105 C, wcs | 11, 0.9 V | 2.470 | 48.57 | 44.87 | 48.83 | 0 | 44.5 | 259.7 | 63.6 | 109.2 | 38.0, 67.4 | 5.58 |
| ff, 1.32 V, 105 C, wcs | 15, 0.5 V | 1.284 | 48.45 | 36.64 | 49.20 | 0 | -30.2 | 640.0 | 239.1 | 290.8 | 135.0, 248.3 | 6.17 |

The stop is clean everywhere but on band 0 at vctrl 0.9 V at slow and at ss, 0 C, bcs, and the start is clean at typical, fast and the ff crossings up to the chosen band, as are every row's cases (band 8, vctrl 0.5 and 0.9 V). What remains is timing in the last latch and its master at ss and 1.08 V, where both take most of a half period. At the chosen band's top there, 2.34 to 2.36 GHz, the rearm gives 32.7% at ss, 0 C, bcs (clk270) and the restart five runts at ss, 105 C (clk270: hold fell 77 ps after mid had fallen, and the output rose to 0.37 V before mid turned it back). The restart's 35.9% at slow and 34.9% at ss, 0 C, bcs there is fdiv's first pulse after sleep, from the prescaler's forced state, where the buffers give 46.4% and more. The landed design with one flip-flop gave, on the same band at slow and ss, 105 C, a stop of 38.6% and 14.2% and a restart of 22.3% with two runts and 28.1%.

On band 0 at 0.9 V the start fails at typical (3.41 GHz), at ff, 1.08 V (3.60 GHz) and narrowly at ff, 1.32 V, wcs (3.77 GHz, 39.8%), and the stop at slow (2.48 GHz, 7.6%) and ss, 0 C, bcs (2.57 GHz, 34.3%). At band 15 and 0.5 V the first cycles after sleep run up to 17% fast while the V-to-I's mirror gate recovers from the restart boost, so the first pulses are 36.6 to 36.9% of the settled period at ff, 1.32 V (each is 47% of its own period); this is the V-to-I's start, not the holds, and the landed design has the same boost. These cases are listed in signoff/pending.

The stop takes 5.5 to 6.7 periods at the slowest ring, 5.6 to 8.7 on the chosen band at 0.9 V and 6.6 to 9.7 at the fastest ring, because fdiv's hold and the prescaler's delay are fixed times that a fast ring counts as more periods. At the slowest ring it ends 7.6 ns after en falls at ss, 0 C, bcs, where the 41 kohm sleep timer (6.89 ns) let sleep in 0.87 ns early; with 57 kohm sleep follows 1.38 ns after the last output.
