# Settling time read an output held at a rail as settled

## Symptom
At ff, 1.08 V and 105 C the startup bench gave 0.07 ns for the cold start, far less than the rail needs to come up (startup bench at the crossing corner, from a configuration outside CI).

## Cause
A cycle counted as good when it swung more than 90% of vdd between two rising crossings. From cold, each buffer output rose to vdd as its bias settled and stayed there until the ring started, so the first "cycle" was one long full-swing stretch from 0.07 ns to the first ring edge.

## Fix
A cycle now also needs a period within 1.5 times the median of the last four, so only the running oscillation counts. A test with an output held high for three periods covers it. The cold figure at that corner became 1.84 ns, and at typical 2.45 ns instead of 1.96 ns.
