# Frequency drift after an en edge or a vctrl step

## Symptom
While the bands bench was being shortened, bands measured 2 ns after a vctrl step or 6 to 22 ns after en read up to 2.7% high at the slow corner, and settled within 0.1% only about 60 ns later (long transients of one band and level each at slow, run while the ring was being resized, so on an intermediate netlist). The first bands deck measured inside that drift, so its figures were 0.2% to 2.4% off.

## Cause
An en edge or a vctrl step moves the mirror gate and the output cascode's source, and the cascode's gate capacitance drags vcas, which the 2.5 pF reservoir then holds away from its bias. At the slow corner the mirror's output pair runs in triode, so the rail current follows vcas, and vcas returns only as fast as the cascode bias diode can recharge the reservoir (a time constant of 15 to 20 ns with 60 uA).

## Fix
The bands bench now runs one transient a vctrl level from the operating point, with en high and the ring seeded by .ic, and steps only the band bits inside it. Each window starts 1.5 ns after a band change, which the bank settles within 0.2%. Against a reference of one fully settled transient for each band and level, the new deck agrees within 0.2% at the three corners.

The cascode bias was doubled to 120 uA (six copies of ibias). On the drawn core, f(0.9) of band 0 at slow falls by 0.5% from the 8 to 12 ns window to the 58 to 62 ns window, against 0.8% with 60 uA, and 0.2% with 240 uA (parametrised copy of the design with the extracted core, ngspice .meas over six periods of clk0). The system bench still measures f(0.5) and f(0.9) in 30 ns windows right after its vctrl steps, so its capture figure carries part of this drift.
