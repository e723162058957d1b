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
Each buffer gets a second hold flip-flop on the same edge of its own output. The first flip-flop still takes stop at any phase, but its output, held, now has a whole period before the second flip-flop's master closes on it, and the last latch always opens on a settled master, so only one latch pass and the hold inverter stand between mid's rise and the head. The release goes through the same two flip-flops. The first latch's release now starts from x, which rises half a period ahead of runb, so the start is half a period longer, not a whole one.

The second flip-flop's sizes were chosen with a one-copy deck (restart from sleep, a stop at 6 ns and en high again 4 ns later) at ff, 1.08 V, 105 C with bcs passives, vctrl 0.9 V, on bands 8, 4 and 0. Narrowest pulse after the restart from sleep, the stop and the rearm, in percent of the period, with the runts counted where there were any:

| Design | Band 8, 2.74 GHz | Band 4, 3.10 GHz | Band 0, 3.61 GHz |
|---|---|---|---|
| Second flip-flop at the first one's sizes | 46.7, 48.7, 47.9 | 37.4, 48.4, 43.6 | 46.2 (1 runt), 47.9, 20.9 (1 runt) |
| Its latches' stacks and inverters widened, hold inverter 4u and 8u (as built) | 46.4, 48.6, 47.9 | 42.3, 48.3, 44.6 | 22.8 (3 runts), 47.7, 30.5 |
| As built, with a last latch of two nmos stacks on a cross-coupled pair | 43.6, 48.5, 45.1 | 35.1, 48.3, 39.2 | 46.5 (4 runts), 46.7, 45.5 (4 runts) |
| As built, with a second master of two pmos stacks clocked by mid on a cross-coupled pair | | 46.9, 10.7, 18.8 (4 runts) | |

At 1.32 V (ff, 105 C, bcs) the design as built gives 44.0, 48.6 and 47.3% on band 4 (3.45 GHz) and 40.7, 48.3 and 47.1% on band 0 (4.02 GHz). At 1.08 V and 3.61 GHz no variant kept the release clean: the last latch must pass its master and turn the 20u head on or off within half a period, 139 ps there, and the release through the pmos stack and the hold inverter took 144 ps from mid's rise just to start hold falling. The stop and start are therefore guaranteed up to a ring frequency of 3.1 GHz, above the search's fastest trial (band 8 at 0.7 V at fast, 2.44 GHz, and at most about 2.5 GHz for a faster band that is tried only when band 8 runs below 2.0 GHz) and above the chosen band at vctrl 0.9 V at every corner.
