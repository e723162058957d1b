# Buffers carried most of the random phase error

## Symptom
With the first-cut buffer (first stage 2u/4u, output stage 2.5u/5u), the worst adjacent-phase error over the 30 fixed-seed mismatch samples at typical was 5.88 degrees against the limit of 6 (tuned bench, `signoff sim signoff/susquad.toml tuned --corner typ`, schematic).

## Cause
The same 30 samples with the buffers' mismatch switched off (mm_ok=0 on every transistor of sq_outbuf, in a scratch copy of the project) gave a worst of 2.51 degrees, so the ring alone was well inside its share. The self-bias resistor holds the buffer's input at the average of its own output, not at its trip point. A threshold offset of the first stage therefore moves the instant at which the AC-coupled input crosses the trip point, and the input slope at the bias node turns a few millivolts into a few picoseconds.

## Fix
Every buffer transistor was doubled in width and the coupling capacitor grown from 5.5 to 6.8 um square, which keeps 80% of the ring swing at the bias node. The worst of the same 30 samples fell to 4.28 degrees in the same bench. The cost is 0.05 mA for each buffer at typical (213 uA, outbuf_tran block deck) and about 9 fF more on each ring node (18.7 fF through the coupling path, outbuf_cin block deck). The buffer's loop phase margin stays at 71 degrees or more.
