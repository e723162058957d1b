# Bands bench read too few periods at slow and 0.5 V

## Symptom
After the V-to-I mirror was widened, the bands bench at the slow corner stopped with "too few whole periods" on band 14 and 15 at vctrl 0.5 V, so the range and overlap rows gave no value there (clean-clone CI run).

## Cause
At 0.5 V the slow corner's rail current is lowest, and the larger mirror gate takes longer to charge, so the ring reached steady oscillation only about 6 ns after en. The bench measured the 0.5 V level from 4 to 8 ns, which held a single period of the 0.69 GHz band 15.

## Fix
The 0.5 V level now lasts 12 ns and is measured from 6 to 12 ns (four periods of the slowest band at slow), and the 0.7 V and 0.9 V levels follow at 12 and 17 ns. The bench costs about a fifth more time. Start-up at vctrl 0.5 V is not a row of the specification, which sets the start-up figure at band 1000 and 0.7 V, but a PLL that enables the ring at a low vctrl should allow about 6 ns at slow.

The bench was later rebuilt as one transient for each vctrl level from the operating point, with the bands stepped inside it (see the note on vcas drift), and it now fails on any window that holds fewer than three whole periods.
