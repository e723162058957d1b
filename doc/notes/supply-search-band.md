# Supply current on a band that the search keeps below 2.0 GHz

## Symptom
At typical on the schematic, band 10 runs at 1.972 GHz at vctrl 0.7 V and draws 4.084 mA with the 20 uA of ibias once trimmed to 2.0 GHz, against the 4.0 mA limit. Band 9, the slowest band at or above 2.0 GHz, draws 3.948 mA (supply bench, schematic, typical). The tuned bench never showed it, because it picks its band by the ideal rule and runs on the extracted core.

## Cause
band_search kept a bit from 40 counted edges, the count of a 2.0 GHz ring in four reference periods. The count is one more or less with the phase of fdiv, so a band up to one count step (2.5%) below 2.0 GHz could read 40 and be kept. The band step is about 3.5%, and the current at a given frequency follows the node capacitance, so that band needs about 3.5% more ring current for 2.0 GHz, while the ideal rule's band left about 1% of the budget.

## Fix
band_search keeps a bit from 41 edges. A band below 2.0 GHz now never reads 41, and a band within one count step above 2.0 GHz can be dropped, so the search ends on the slowest band at or above 2.0 GHz or on the next faster one, which needs less current for 2.0 GHz. On the schematic at typical these are band 9 and band 8. The logic bench's cases moved with the rule: its grid runs each band at 2.0 to 2.1 GHz around the 41 edges of 2.05 GHz.

The first flow run with the new threshold missed setup at the slow Liberty by 0.0039 ns on a counter path in the fdiv domain, which the comparison does not touch, as the placement moved. The counter now registers the carry into its upper three bits one count ahead, so no fdiv path runs through all six bits. The setup slack at slow is then 0.055, 0.060 and 0.068 ns at placement densities of 0.6, 0.65 and 0.7 (flow bench runs), where it was -0.027 to 0.034 ns before.

The supply bench (signoff/schematic.toml) reads the threshold from the search's source, follows the search through each decision that the count's phase leaves open, trims every band where it can end and reports the worst current. It runs each band from the operating point with en high. A start from en's edge settles about 0.3% slower on band 10 at 0.7 V (1.9663 against 1.9716 GHz from 18 to 100 ns after en, schematic, typical, a run outside CI), which moves no band across a count threshold.
