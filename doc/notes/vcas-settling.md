# Rail took 8 ns to settle after en

## Symptom
In the first trim runs (trial transients of the tuned bench at typical, schematic) the ring period was still falling 5 ns after en, from 970 ps to 410 ps, so every 5 ns trial transient read a frequency too low and the secant search ran off to 0.3 V.

## Cause
While en is low, the mirror gate is at vdd and the output cascode's source (x2) falls to about one threshold above vcas. When en rises, x2 jumps about 0.35 V and couples through the cascode's gate capacitance (about 200 fF for the 200 um device) into vcas. The cascode bias branch carried 20 uA, so vcas took about 8 ns to return, and the rail current followed it.

## Fix
The cascode bias runs at three times ibias, and a PMOS gate from vcas to vdd (30 um by 10 um, about 2.5 pF, once the mirror was widened; 1 pF since the power-down circuits hold vcas at vss while asleep, see the note on restart from sleep) holds vcas within about 30 mV of its value through the step. The rail is up about 1.5 ns after en, and the frequency is within 0.5% of its final value about 5 ns after en at typical (measured transient of the tuned bench, sign-off run).
