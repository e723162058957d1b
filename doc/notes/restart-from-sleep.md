# Slow restart from the held state

## Symptom
With the first power-down circuits, restart from the operating point with en low took 3.5 ns or more at slow before the outputs toggled, against 2.24 ns for the earlier start from cold. At typical the ring ran at 1.80 GHz from 3.5 to 6 ns after en and reached 1.93 GHz only after 10 ns, a drift of 7% where the earlier design drifted 0.35% (one copy of the IP, band 1000, vctrl 0.7 V, 40 ns, extracted core).

## Causes
vcas is held at vss while the IP sleeps. From there the cascode bias diode brought the 2.5 pF reservoir to its bias with a time constant near 10 ns, and below its bias the mirror's input side loses its accuracy. While asleep the mirror gate sits at vdd, and the input branches alone slewed it to the mirror's threshold in about 1 ns at typical and 3 ns at slow. sleep fell through an inverter after a slow NAND, about 0.4 ns after en. The buffers' bias starts at vss and needs about 2 ns through the rppd.

## Fix
The reservoir is 1 pF (30 um by 4 um of gate), which lets vcas overshoot a little and settle from above, where the rail current no longer depends on it: the frequency is within 0.2% of its settled value from 7 ns on, and 1 pF still holds vcas through the en edge. A 4 um n device pulls the input branches' common node down while kick is high, so the mirror gate reaches its threshold and the rail comes up about 1.5 ns after en at slow. sleep and awake are each one gate from en. While kick is high an n device across the rppd puts each buffer's bias on its trip point. Restart from the held state now takes 1.39, 2.80 and 0.72 ns at typical, slow and fast (powerdown bench, trial runs on the extracted core).
