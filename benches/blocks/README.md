# Block testbenches

These decks exercise the output buffer (sq_outbuf), the prescaler (sq_prescaler) and its dummy load (sq_preload) on their own, as schematics with their estimated wire loads. Except in `outbuf_cin.sp`, every input comes from a ring-like pulse (0 V to 0.8 V or 0.6 V, 30 ps edges) through 1 kohm into 20 fF, which gives the ring node edges of about 50 ps. Every buffer output carries 25 fF and either the prescaler or a sq_preload. fdiv drives two synchroniser flops of the standard-cell library and 3 fF of wire.

| Deck | What it runs | Figures |
|---|---|---|
| `outbuf_tran.sp` | two buffers at 2.0 GHz, inputs of 0.8 V (`hi`) and 0.6 V (`lo`), measured over 7 periods after 6 ns | `duty_*_pct` at vdd/2, `swing_*_v`, `high_*_v`, `low_*_v`, `supply_*_ua` |
| `outbuf_start.sp` | buffers from every node at 0 V with the supply on, one with a quiet input and one with a 0.8 V, 2.0 GHz input | `settle_quiet_ns` (bias within 10 mV of its final value), `bias_quiet_v`, `idle_ua`, `settle_run_ns` (end of the last cycle whose duty is off by more than 2% or whose swing is under 90% of vdd) |
| `outbuf_cin.sp` | the buffer's load on a ring node at 2.0 GHz, by .ac with the node at 0.4 V and by the charge drawn in 0.8 V, 50 ps edges from an ideal source | `cin_ac_ff`, `cin_edge_ff`, `cin_half_ff` (charge over whole half periods) |
| `preload_match.sp` | two buffers from one source, one loaded by sq_prescaler and one by sq_preload, both dividers starting from the same operating point | `skew_rise_ps`, `skew_fall_ps` (dummy-loaded edge minus prescaler-loaded edge, mean of 8 cycles), `supply_dummy_ua` |
| `prescaler_div.sp` | three buffer and prescaler chains at 1.5 GHz (`lo`), 2.0 GHz (`mid`) and `fhigh` (`hi`), every node at 0 V at the start | `ratio_*` (fdiv period over clk period, from 6 fdiv periods after 6 ns), `fdiv_high_*_v`, `fdiv_low_*_v`, `supply_*_ua` of the prescaler alone. `swing` sets the input swing |

The loop gain of the buffer's self-bias is in `../buffer_loop.sp`, which is the signoff deck.

## Running

`run_corners.py` copies each deck into a scratch folder, puts in the corner's model sections, temperature and supply, resolves the `.include` paths, runs ngspice on one thread and prints the `name = value` figures. It exits non-zero when a run fails or a figure is missing.

```
python3 benches/blocks/run_corners.py benches/blocks/outbuf_tran.sp benches/buffer_loop.sp --work /path/to/scratch
python3 benches/blocks/run_corners.py benches/blocks/prescaler_div.sp --corners slow --set fhigh=2.7e9
```

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typ |
| slow | ss | 1.08 V | 0 C | wcs |
| fast | ff | 1.32 V | 105 C | bcs |
| slow_hot | ss | 1.08 V | 105 C | wcs |
| fast_low | ff | 1.08 V | 105 C | bcs |
| slow_bcs | ss | 1.08 V | 0 C | bcs |
| fast_wcs | ff | 1.32 V | 105 C | wcs |

The last four are the crossings, which are run by hand and not in CI.

## Results

Schematic figures at the three corners. The prescaler's `fhigh` was 3.6 GHz at typ and fast and 2.7 GHz at slow.

| Figure | typ | slow | fast |
|---|---|---|---|
| duty, 0.8 V input (%) | 50.16 | 50.55 | 49.98 |
| duty, 0.6 V input (%) | 50.01 | 49.71 | 49.92 |
| output low to high, 0.8 V input (V) | -0.02 to 1.23 | -0.03 to 1.12 | -0.02 to 1.34 |
| output low to high, 0.6 V input (V) | -0.02 to 1.23 | 0.01 to 1.06 | -0.01 to 1.34 |
| buffer supply at 2.0 GHz, 0.8 V input (uA) | 160 | 135 | 211 |
| buffer idle supply, no input (uA) | 99 | 14 | 341 |
| bias settling, quiet input (ns) | 0.94 | 1.18 | 0.86 |
| settling to duty within 2% and full swing, 0.8 V input (ns) | 1.34 | 1.40 | 1.30 |
| load on the ring node, .ac, edge charge and half-period charge (fF) | 9.5, 10.5, 18.1 | 7.0, 8.9, 15.8 | 13.2, 12.0, 19.8 |
| self-bias loop phase margin (deg) | 84.1 | 68.4 | 82.4 |
| self-bias loop unity gain (MHz) | 492 | 268 | 644 |
| fdiv over clk at 1.5 GHz, 2.0 GHz and fhigh | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 |
| prescaler supply at 2.0 GHz (uA) | 38.6 | 32.6 | 50.2 |
| sq_preload supply at 2.0 GHz (uA) | 23.0 | 19.3 | 30.7 |
| dummy-loaded minus prescaler-loaded edge, rise and fall (ps) | 0.00, 0.00 | 0.02, -0.01 | 0.00, 0.00 |

The bias time constant, 1/(2 pi) over the loop's unity-gain frequency, is 0.32 ns at typ, 0.59 ns at slow and 0.25 ns at fast. Between edges the bias resistor keeps drawing current through the coupling capacitor, which is why the half-period charge is nearly twice the edge charge.

The phase margin at slow is lower than at the other corners because of the load, not the buffer. At the loop's operating point the output rests near mid-rail, where the first divider stage in sq_preload (and in sq_prescaler) is biased in its linear region, and at typ it oscillates by itself in the quiet start-up run. Its response puts a dip in the loop phase near 300 MHz. With the four clocked devices alone, tied to the rails, the margin was 85 degrees at slow. That version of the dummy was dropped because it left the dummy-loaded edges 0.7 ps (typ) to 1.3 ps (slow) late.

A sweep of `fhigh` with the 0.8 V input found the chain dividing correctly up to 3.0 GHz at slow (3.2 GHz fails), 5.0 GHz at typ (5.5 GHz fails) and at least 6.5 GHz at fast. At the slow corner the buffer's output, not the prescaler, sets the limit, and it depends on the ring swing: at 2.7 GHz the chain divides correctly with a 0.7 V input and fails with a 0.6 V input.

At the crossings every ratio stayed at 4 at 1.5, 2.0 and 2.7 GHz (slow_hot and fast_low), every duty stayed within 49.3% to 50.6%, and the phase margin within 68 to 84 degrees. The 0.6 V input at slow_bcs gave a 0.99 V swing (92% of the supply). The running settling time at fast_wcs was 1.81 ns, the longest seen.
