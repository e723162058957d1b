# Short stop pulse at a corner crossing

## Symptom
The powerdown bench at the crossings of the corners (`signoff sim benches/crossings.toml powerdown ... --samples 0`, extracted core, runs outside CI) gives a narrowest pulse after en falls of 5.3% of the period at ff, 1.08 V, 105 C with bcs passives, and the fifth copy's fdiv makes a runt when en rises again before sleep. At the three sign-off corners every pulse is at least 47.8%.

| Revision | ff, 1.08 V, 105 C, bcs | ss, 1.08 V, 0 C, bcs |
|---|---|---|
| Before the stiffer V-to-I | 45.9% | 2.1% |
| Stiffer V-to-I, earlier hold latch | 47.4% | 28.3% |
| Stiffer V-to-I and the hold latch's keeper (as built) | 5.3%, runt on fdiv | 41.0% |
| Trial: every device of the first latch doubled | 48.4% | 33.5% |

## Cause
Not settled. In copy 3 at ff and 1.08 V the outputs keep running for six periods after en falls, and clk180's last pulse rises 19 ps late and falls 27 ps early, while its hold arrives. Each buffer's first latch takes fdiv's hold (stop) while its output is high, so a hold that comes near that output's falling edge can leave the latch to set late, and the second latch then cuts the next high pulse. The miss moves from one crossing to another as the ring's speed and the latch's strength change, which fits that reading. The latch's inner nodes were not traced at the crossing.

## Fix
None yet. The case stands in signoff/pending. The hold's arrival needs to be placed against each output's own edge, or the set given a resolution time of its own, for example a further latch stage, which delays the stop by a period.
