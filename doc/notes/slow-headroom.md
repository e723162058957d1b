# Mirror short of headroom at the slow corner

## Symptom
At the slow corner the upper tuning ratio on the chosen band, f(0.9 V) / f(0.7 V), is 1.14, against 1.21 and 1.23 at typical and fast (system bench, sign-off run, schematic). Band 0 at 0.7 V runs at only 2.11 GHz, 5.5% above the target.

## Cause
At ss, 0 C and 1.08 V the ring needs a rail of 0.90 V at vctrl 0.7 V and 0.94 V at 0.9 V to carry its current. That leaves the wide-swing cascoded mirror 0.14 to 0.18 V, while its two saturation voltages need about 0.25 V. The output pair runs in triode, the mirror's output current falls as vring rises, and the top of the tuning range is compressed. With L = 0.13 um the ring cannot run faster at a lower rail without more device width, which adds node capacitance at nearly the same rate.

## Fix
None yet. The capture figure at slow is still 403 MHz, so no row is missed. The levers, in order, are a wider output pair in the mirror (lower saturation voltage, at the cost of start-up time), less capacitance on the ring nodes from the buffers' coupling path, and a larger fixed share of the V-to-I current.
