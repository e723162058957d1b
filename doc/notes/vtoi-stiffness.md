# Supply pushing and the V-to-I's output conductance

## Symptom
The ring runs from the V-to-I's output current alone, so any dependence of that current on vdd is supply pushing. With the cascode bias of the first design (xpcb 6u/0.7u), the pushing bench gave 33.6, 74.4 and 15.9 %/V at typ, slow and fast, and the V-to-I's output conductance at the running rail was 0.98, 1.81 and 0.49 mS. The plan budgets 10 %/V at typical and 0.25 mS.

## Causes
At typical the diode-connected xpcb held vcas at 0.26 V. That left xpm2 0.28 V and the output cascode only 0.03 V of the 0.31 V between vdd and the rail, so the cascode ran in deep triode and added almost nothing to xpm2's own output conductance.

The output conductance is only part of the pushing. With the rail held and vdd moved by 10 mV either side (operating points of the V-to-I alone at typical, rail 0.9 V), the current moved by 0.78 mS x dVdd with the wider diode of attempt 1, of which 0.37 mS is the output conductance. The rest comes from the input branches. Their drains (node sum) sit one Vsg below vdd and follow it, and xnt (12u/0.5u, gds 106 uS, about 50 uS after its degeneration) and xnf (21 uS) then reach the rail multiplied by the mirror ratio. With an ideal current source in place of both branches the supply sensitivity fell to the output conductance alone (0.30 against 0.71 mS, attempt 3's sizes).

## Measurement
The pushing bench (benches/pushing.sp) runs three copies of the IP from the operating point, at vdd and 50 mV either side, each with its own bias, en and band buffers. The band comes from a search inside the same transient with band_search's rule (a bit stays while the middle copy runs at or above 2.0 GHz), each trial band switched at a pause and timed over four periods from 1.5 ns after the switch. The pushing is read in the trial that ran the chosen band, and a fourth V-to-I with its rail forced to the middle copy's mean rail gives the output conductance from two operating points 10 mV apart. In the first design at typical, its trial read band 7 at 1.997 GHz where a 5 ns trial from the operating point reads 2.005 GHz, because vcas still drifts by 0.2% over the first 15 ns, and the bench ended on band 6, one band faster than the pnoise and tuned benches. With the design it ends on the pnoise bench's band at every corner (7, 1 and 15). Pushing barely depends on the band (33.76 %/V on band 7 and on band 6 at typical in the first design). One run at a corner takes about 3 minutes.

## Attempts
Every attempt starts from the landed design and runs on the extracted core with the schematic V-to-I. Pushing and output conductance are from the pushing bench, phase noise from the pnoise bench at typical, start-up from the startup bench at slow, restart and stop from the powerdown bench at slow, and f(0.9) of band 0 at slow (range_high) from a 5 ns transient from the operating point (the first design gives 2.499 GHz there, against 2.487 GHz in the bands bench). Supply is the pnoise bench's, at its own trim. Each is a `signoff sim ... --corner C` run of a scratch copy. The scratch copies, and the loop-gain deck of attempt 2 (a copy of sq_vtoi opened at the cascode's gate, whose closed-loop rail current matched the cell's within 1.4% over 10 kHz to 10 GHz, the kick gate's load on the rail being left out), are not kept in the project.

| | Output conductance, typ / slow / fast (mS) | Pushing, typ / slow / fast (%/V) | V-to-I / ring part at 4 MHz, typ (dBc/Hz) | Start-up at slow (ns) | Narrowest start pulse at slow (%) | f(0.9) band 0 at slow (GHz) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| First design | 0.98 / 1.81 / 0.49 | 33.6 / 74.4 / 15.9 | -98.58 / -109.64 | 4.015 | 44.41 | 2.499 | 3.73 |
| 1. xpcb 6u to 24u | 0.37 / 1.88 / 0.17 | 18.4 / 79.8 / 8.8 | -98.13 / -109.89 | 4.046 | 44.66 | 2.485 | 3.73 |
| 2. Regulated output cascode on 1 | 0.022 / 2.46 / 0.006 | 16.0 / 84.5 / 6.4 | -94.95 / -110.38 | 5.468 | 48.01 | 2.588 | 3.90 |
| 3. Cascodes at L 0.2 um, no vcas reservoir, ratio 4.4, on 1 | 0.29 / 2.08 / 0.11 | 16.2 / 85.2 / 7.7 | -99.19 / -109.95 | 4.423 | 39.38 | 2.520 | 3.89 |

Attempt 1 widens the cascode bias diode, which raises vcas to 0.51 V at typical and leaves xpm1 and xpm2 about 0.16 V. Both cascodes then run saturated at typical and fast. At slow the rail is too close to vdd for any cascode (0.12 V at vctrl 0.9 V), so the output pair runs in triode as before, and its pushing rose a little. The V-to-I's noise rose by 0.45 dB, since vcas noise now moves x2 against the near-triode xpm2. The restart at slow took 3.39 ns with a narrowest pulse of 42.25%, and the narrowest stop pulse was 45.8%.

Attempt 2 drives the output cascode's gate from an amplifier that holds x2 at x1: a common-gate PMOS from x2 against a diode-connected replica on x1 (2u/0.5u each at 2.5 uA), an NMOS mirror of ratio 4 into the gate node, a 10 uA PMOS load mirrored from xpcb, and an NMOS that ties the gate to vcas while kick is high. Loop gain with the loop opened at the gate (Tian's injection, rail on 100 ohm to 0.67 V): phase margin 77.0, 86.7 and 72.7 degrees, unity gain at 30.6, 18.0 and 31.6 MHz, and 25.6, 20.8 and 27.3 dB at 10 kHz (typ, slow, fast). The output conductance fell by a factor of 17 at typical, but the pushing only to 16.0 %/V, because the input branches remain. The amplifier's input-referred noise appears at x2 and reaches the rail through xpm2's output conductance (2.6 mS there), so the V-to-I's noise rose from 108.7 to 156.4 pA/rtHz. At slow on band 8 the rail sits within 10 mV of x1, the loop can hold x2 only with its gate sliding slowly to vss, and in a 40 ns cold start the frequency rose by 4.7% from 6 to 38 ns. The cold start-up at slow took 5.47 ns, and the powerdown bench at slow found too few good cycles of clk0 at the end of its record.

Attempt 3 lengthens both cascodes to 0.2 um (140u and 925u, as the mirror pair) and drops the 1 pF vcas reservoir, since the longer cascodes' gates hold about 1 pF more, and lowers the mirror ratio to 4.4 (xpm1 210u, xpc1 210u, the input branches and their switch 1.5 times wider) for noise. The V-to-I's noise fell from 108.7 to 93.6 pA/rtHz (0.6 dB on the phase noise) for 0.16 mA more supply, but the narrowest start pulse at slow fell to 39.4% from cold and the stop at slow left a pulse of 1.9% of the period.

Only attempt 1 holds every row it was run against, so it is the design. In the clean-clone sign-off run of the revision that carries attempt 1 (with a change to the buffers' hold latch made at the same time) the pushing bench gave 18.41, 80.08 and 8.83 %/V and 0.370, 1.883 and 0.172 mS, and the pnoise bench a V-to-I part of -98.13, -98.94 and -98.92 dBc/Hz against the ring devices' -109.87, -109.46 and -108.70 dBc/Hz at typ, slow and fast. Start-up at slow took 4.05 ns and range_high at slow is 2.475 GHz (bands bench). The supply at 2.0 GHz rose from 3.63 to 3.79 mA, because the trim at typical now ends on band 7 (see the datasheet's Supply current). The V-to-I's part of the phase noise stays about 11 dB above the ring devices' part in every attempt, because xpm1's drain noise reaches the rail multiplied by the mirror ratio (62 to 70% of the V-to-I's noise power at 4 MHz) and xpm2 alone gives -108.2 dBc/Hz, 1.5 dB above the ring's whole part. Halving the mirror's gm/I or lengthening the pair would need the headroom that the cascodes now use, and the earlier trials of a filter on xpm2's gate stopped the start (see the note on V-to-I noise). Both stretch rows are printed unmet.

A further trial, not counted as an attempt, biased the input switch xsw from an NMOS diode stack fed from vcas's mirror instead of from awake, so that node sum would follow vss instead of vdd. At the operating point of the V-to-I alone the node still moved by 0.36 V/V with vdd and the supply sensitivity stayed at 0.72 mS, because xnt then ran near triode. A cascode on the input branches with a bias that holds its own against vdd is the remaining lever for the pushing.
