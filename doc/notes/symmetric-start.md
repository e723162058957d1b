# Ring stayed latched or at mid-rail after en

## Symptom
With feedback ratios from 0.5 to 1.0 and vring held by a source, the ring started from the forced latch (p0 and p180 high, p90 and p270 low) either stayed latched or settled with every node near mid-rail. It never oscillated within 10 ns, and at a ratio of 0.7 to 0.9 it left only after 4 to 10 ns, on rounding error. These were exploratory transients of the core alone on an ideal rail source, made while sizing and not kept.

## Cause
The ring and both of its start states are symmetric under the exchange of p0 with p180 and of p90 with p270. The quadrature mode is the antisymmetric one (p0 - p180, p90 - p270), and a transient that starts with no antisymmetric part keeps none. In silicon, noise and mismatch supply that part, but the benches have neither at the typical corner.

## Fix
A start-up kick was added. A NAND in sq_vtoi holds `kick` high while en is low or vring is still low, and a 1 um NMOS in sq_core holds p0 low while `kick` is high. Each other node carries an off copy of that NMOS, so the node loads stay equal. The startup bench now settles in 1.9 to 3.3 ns at the three corners, from the latch and from cold (sign-off run, schematic).
