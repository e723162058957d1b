# Setup slack of the search logic on the fdiv clock

## Symptom
The first run of the stock OpenROAD flow for band_search missed setup by 0.14 ns at the slow Liberty corner (1.08 V, 125 C) on the 1.25 ns fdiv clock. Placement density, repair margins, buffering and clock tree settings brought it only to about -0.09 ns, and one Metal3 spacing violation near the power ring kept the detailed router busy for about 4 minutes (flow bench runs while the flow was being set up).

## Cause
Timed with ideal clocks and no wires, the synthesised netlist already missed by 0.16 to 0.27 ns, so the loss came from synthesis, not from placement. Flat synthesis shared the counter's increment with the sum of the two edge counts, which loaded each count register with 7 to 11 gates on the fdiv paths. A hand-mapped top bit of the counter passed the same check with 0.23 ns to spare. The router's violation came from pins on the block's left and right edges, between the via stacks that join the row rails to the power ring.

## Fix
The counter is synthesised as its own module (SYNTH_KEEP_MODULES = band_search_counter), the pins sit on the top and bottom edges only, and the repair runs with a setup margin of 0.15 ns. The routed block had 0.0525 ns of setup slack at slow and 0.1177 ns of hold slack at fast, with a 5% derate, and no routing violation (flow bench, sign-off run). With the forced-band inputs, whose logic does not touch the counter, placement moved and the fall counter's setup slack at slow fell to 0.001 ns at a density of 0.6 (-0.027 ns at 0.55, -0.002 ns at 0.7). The density is now 0.65, which gives 0.0343 ns of setup slack at slow and 0.1161 ns of hold slack at fast (flow bench). The margin at slow is thin, so any change to the logic must be rerun through the flow bench.

The threshold of 41 edges moved placement again, and the rise counter missed setup at slow by 0.0039 ns. Each counter now registers the carry into its upper three bits one count ahead, so the longest fdiv path is the window enable through one three-bit half. The setup slack at slow is 0.060 ns at a density of 0.65, and 0.055 and 0.068 ns at 0.6 and 0.7 (flow bench runs), with the window enable's fanout now on the worst path.
