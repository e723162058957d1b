# The mismatch row's worst sample after a device was added

## Symptom
In the clean-clone sign-off run after one device (xmkm) was added to each buffer's hold latch, the worst adjacent-phase error of the 30 fixed-seed mismatch samples rose from 3.87 to 5.91 degrees (sample 26), 0.09 degrees inside the 6 degree limit. The other 29 samples stayed at or under 3.73 degrees. 100 samples on another seed gave a worst of 4.00 degrees, mean 2.05 and deviation 0.875, so the spread was sound and sample 26 a tail.

## Cause
The added device changed the random draws of the samples, not the design's sensitivity. Sample 26 was rerun outside CI through benches/tuned.py on the sign-off run's own netlist (extracted core):

| Buffer | Sample 26 phase error |
|---|---|
| As built (xmkm added, first latch's pull-up 2u) | 5.91 deg |
| As built, xmkm moved to the end of the subcircuit | 5.93 deg |
| Earlier buffer | 1.65 deg |
| Earlier buffer and one idle NMOS in xmkm's place | 5.79 deg |

What carries the tail was then found with a copy of the kit's mismatch library in which an instance parameter scales each device's drawn deviation after the draw, so that every other device keeps its draw (with the scale at 1 the copy reproduces the row exactly: sample 26 at 5.913 degrees, mean 2.143, deviation 1.077). A scale of 0 on an agauss spread itself would not do, because ngspice skips the random call for a zero spread and every later draw moves. Each part was scaled to 0 in all four buffers, over the row's 30 samples at typical:

| Scaled to 0 | Sample 26 (deg) | Worst (deg) | Mean (deg) | Deviation (deg) | Share of the lag variance |
|---|---|---|---|---|---|
| nothing | 5.913 | 5.913 | 2.143 | 1.077 | |
| first stage (xmn1, xmp1, xcc, xrb) | 3.778 | 3.778 | 1.345 | 0.693 | 47.5% |
| output stage with the head (xmn2, xmp2, xhd, xhl) | 3.295 | 3.295 | 1.791 | 0.758 | 25.7% |
| holds and start sequence (45 devices) | 5.628 | 5.628 | 2.120 | 1.074 | 1.1% |
| ring, V-to-I and prescaler, by difference | | | | | 25.7% |

Device by device, one parameter of one buffer was stepped in sample 26 with the buffers' own mismatch off, and each edge shift scaled by the kit's sigma for that device:

| Device and parameter | Sigma | Rising-edge sigma of one buffer (deg) | Share of the buffer's variance |
|---|---|---|---|
| xmn1 threshold | 5.41 mV | 0.750 | 49.9% |
| xmp2 length | 2 nm | 0.573 | 29.1% |
| xmp1 length | 2 nm | 0.363 | 11.7% |
| xmn1 mobility | 0.69% | 0.184 | 3.0% |
| xmn1 length | 2 nm | 0.146 | 1.9% |
| xmp2 threshold | 1.93 mV | 0.136 | 1.6% |
| every other term | | under 0.11 each | under 1% each |

The rising edge of each output follows the fall of mid, which xmn1 sets on a slow input (about 5 V/ns on bias), so xmn1's threshold is the largest term. The two length terms are larger than their devices' size suggests, because the kit draws one gate length for an instance and all its fingers share it, however wide the device. The drawn core's extracted netlist, and the drawn buffer's after it, lists every finger as its own device with its own draw.

## Fix
xmn1, xmp1, xmn2, xmp2 and the head are written as pairs of fingers, each pair its own instance, at the same widths and lengths, so the schematic's length draws average over the fingers as the drawn block's will. This adds 11 devices a buffer. The first stage keeps its size and its load on the ring node.

Trials that were not kept, each over the row's 30 samples at typical with the earlier single hold flip-flop:

| Trial | Worst (deg) | Mean (deg) | Duty (%) | Supply (mA) |
|---|---|---|---|---|
| As built | 5.913 | 2.143 | 48.04 to 49.24 | 3.789 |
| First stage 6u and 6u, xmp2 15u at L 0.2 um | 4.955 | 1.880 | 52.43 to 53.88 | 3.996 |
| First stage 5u and 7u, xmp2 15u at L 0.2 um | 4.103 | 2.065 | 50.28 to 51.74 | 3.981 |
| First stage 5u and 7u, finger pairs | 4.254 | 1.813 | 50.02 to 51.11 | 3.846 |

A self-bias loop that holds each output's duty at 50% was weighed and not built: most of xmn1's offset moves both edges of the output the same way, and even an ideal loop would take one buffer's rising-edge sigma only from 1.06 to 0.92 degrees. The wider output stage costs supply current that the second hold flip-flop of the stop has since taken (3.93 mA at typical), and the rebalanced first stage another 0.06 mA, so neither is in the design.

## Result
The finger pairs did not give the margin. In the clean-clone sign-off run of this revision, with the second hold flip-flop in every buffer (26 more devices, which redrew every sample again), the row's 30 samples give a worst of 5.06 degrees (sample 2), next 3.85, mean 2.17 and deviation 1.00 degrees, against 2.14 and 1.08 before, and the row holds against its 6 degrees. A run of the same 30 seeds one revision earlier, whose only difference was two devices of the start sequence, gave a worst of 3.97 degrees (sample 5), so the tail again moves with the draw. The budget of 4.5 degrees on the worst of 30 is not met, and the case stands in signoff/pending. The device table points at xmn1's threshold, now half of the buffers' part, which a duty loop does not cancel and more area would put on the ring node, so the next step is a first stage whose rising output edge does not hang on one nmos threshold. On this revision, 100 samples on another seed give a worst of 4.25 degrees, mean 2.11 and deviation 0.77 degrees (the tuned bench through `signoff sim` with `--samples 100 --seed 7` on this revision's netlists, extracted core, outside CI), against 4.00, 2.05 and 0.875 with the revision before on its own other seed. The row's 30 seeds hold the larger tail.
