# Mirror short of headroom at the slow corner

## Symptom
After the buffers were doubled (see the note on buffer mismatch), band 0 at the slow corner ran at 2.00 GHz at vctrl 0.7 V, so the search ended with no band left above the target, and the capture figure at slow fell from 403 to 283 MHz (system bench, clean-clone CI run, schematic).

## Cause
At ss, 0 C and 1.08 V the ring needs a rail of about 0.90 V at vctrl 0.7 V and 0.94 V at 0.9 V to carry its current. That leaves the wide-swing cascoded mirror 0.14 to 0.18 V, while its two saturation voltages need about 0.25 V, so the output pair runs in triode and the mirror's current falls as vring rises. With L = 0.13 um the ring cannot run faster at a lower rail without more device width, which adds node capacitance at nearly the same rate.

## Fix
The mirror was widened from 20u and 200u to 30u and 300u, which lowers its saturation voltages. Band 0 at slow now runs at 2.06 GHz at 0.7 V and 2.41 GHz at 0.9 V, and the capture figure at slow is 411 MHz (`signoff sim signoff/susquad.toml system --corner slow`, schematic). The mirror gate charge grows with it, and the start-up figure rises from 1.8 to 2.0 ns at slow. The rail still exceeds the 0.25 V headroom budget at slow (0.95 V at vctrl 0.9 V), so the upper tuning ratio there stays compressed. Further levers are less capacitance in the buffers' coupling path and a larger fixed share of the V-to-I current.
