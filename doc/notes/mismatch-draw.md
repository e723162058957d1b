# The mismatch row's worst sample after a device was added

## Symptom
In the clean-clone sign-off run after one device (xmkm) was added to each buffer's hold latch, the worst adjacent-phase error of the 30 fixed-seed mismatch samples rose from 3.87 to 5.91 degrees (sample 26), 0.09 degrees inside the 6 degree limit. The other 29 samples stayed at or under 3.73 degrees.

## Cause
The added device changes the random draws of the samples, not the design's sensitivity. Sample 26 was rerun outside CI through benches/tuned.py on the sign-off run's own netlist (extracted core):

| Buffer | Sample 26 phase error |
|---|---|
| As built (xmkm added, first latch's pull-up 2u) | 5.91 deg |
| As built, xmkm moved to the end of the subcircuit | 5.93 deg |
| Earlier buffer | 1.65 deg |
| Earlier buffer and one idle NMOS in xmkm's place | 5.79 deg |

The idle device alone gives the jump, so the new set of draws holds a worse sample, and the change itself moves that sample by about 0.1 degree. Its duty cycles spread over 48.1 to 49.1% against 48.3 to 49.1% before, which points to the buffers' first stage, whose threshold offset becomes a time offset.

## Fix
None in this revision. The row holds, but another set of 30 draws can miss it, so the buffers' first stage is the place for margin, against its load on the ring and the start time.
