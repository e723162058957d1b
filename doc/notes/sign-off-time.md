# Time of the sign-off run

## Symptom
In a clean-clone run of the revision that added the power-down circuits, .ci/run took 3202 s (315 CPU-minutes), against 24 minutes before them and the specification's aim of 30 minutes. Wall time of each bench's run folders in that run, on a machine loaded past its 8 cores, so that they add to 339 minutes:

| Bench | Minutes |
|---|---|
| tuned (33 trim searches of about 260 s) | 143 |
| system (about 23 a corner) | 70 |
| bands (about 20 a corner) | 60 |
| pnoise | 23 |
| powerdown | 17 |
| model | 16 |
| planted faults | 6 |
| startup | 4 |

## Causes
The holds and the sleep circuits took one copy of the IP from about 190 devices to about 370, and the time of every transient followed. Every transient also ran with its step pinned at the 2 ps maximum (`tran 2p`), where the integration error alone asks for larger steps. The 30 mismatch samples each ran a whole trim search (four band trials, two to eight vctrl trials and the measured transient) for a phase figure that hardly depends on the exact frequency.

The system bench is slower than its length suggests. Over 40 ns of its deck at typical with a 5 ps maximum step, ngspice took 12389 accepted and 5443 rejected time points (57431 iterations, 131 s). The same deck with the search and its bridges replaced by DC levels took 8183 accepted and 371 rejected points (30758 iterations, 68 s). An adc_bridge alone, its inputs tied to vss so that no event ever occurs, still gave 12377 points. On the whole deck a 10 ps maximum step gave 12208 points, and a higher iteration limit (itl4 = 30) left every count unchanged. The cause is a rule of ngspice: in any deck that holds an XSPICE device it lowers trtol from 7 to 1 and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The deck without XSPICE devices and with trtol set to 1 took 12377 accepted and 5439 rejected points, as with them. Neither an option line nor the option command undoes the rule, but `set xtrtol=7` does.

## Fixes
Every transient bench runs at a 5 ps maximum step. The step was chosen on the startup bench at typical (extracted core), with five or three runs sharing the machine, so the times compare only roughly:

| Maximum step | Points | Time | settle_ns (cold) | settle_latched_ns |
|---|---|---|---|---|
| 2 ps | 5011 | 70 s | 1.4668 | 1.4430 |
| 3 ps | 3345 | 50 s | 1.4669 | 1.4431 |
| 4 ps | 2512 | 43 s | 1.4671 | 1.4433 |
| 5 ps | 2053 | 39 s | 1.4674 | 1.4435 |
| 6 ps | 1848 | 42 s | 1.4675 | 1.4439 |
| 8 ps | 1707 | 45 s | 1.4679 | 1.4448 |

Above 5 ps the run took longer again, although it kept fewer points.

Each mismatch sample now runs one 14 ns transient at the typical trim (band 6, vctrl 0.6829 V, typed into benches/tuned.py) and prints its own frequency, and its phase is measured in degrees of its own period. The three corner runs still trim by search. Over the 30 samples the frequency spreads from 1.9516 to 2.0333 GHz (mean 1.9938 GHz, sigma 1.0%), so not every sample can be held within 2% of 2.0 GHz. The project's row mismatch_frequency holds the samples' mean within 1% of 2.0 GHz instead, which a trim that no longer fits the design fails. Retrimming the lowest sample (7) from 1.9516 to 2.0016 GHz moved its phase error from 2.1437 to 2.1112 degrees, the highest (27) from 2.0333 to 1.9988 GHz moved it from 2.1733 to 2.1609 degrees, and the worst (26) from 1.9963 to 1.9996 GHz moved it from 4.0893 to 4.0903 degrees. The worst sample is the same as with a trim search for each sample: 4.089 degrees on sample 26 (4.086 before), mean 2.11 and deviation 0.94 degrees (2.11 and 0.93 before).

The system bench measures its three vctrl levels right after done: 0.7 V from 253 to 265 ns, 0.5 V from 277 to 295 ns and 0.9 V from 307 to 325 ns, which keeps 11 ns of settling after each vctrl step and cuts the transient from 360 to 325 ns. At typical both schedules gave the same band, done time and capture figure (552.74 and 552.72 MHz at 5 ps). The deck also sets xtrtol to 7, so that it runs the truncation error test of every other bench, which took the run at typical from 849 s to 558 s.

## Figures at 2 and 5 ps
Runs at typical on the same extracted netlist, the 5 ps run being the deck or trial of the sign-off bench and the 2 ps run the same file with only its step changed:

| Bench | Figure | 2 ps | 5 ps | Change |
|---|---|---|---|---|
| startup | settle_ns | 1.4668 ns | 1.4674 ns | +0.6 ps |
| tuned, measured transient at the typical trim | phase_error_deg | 0.0108 | 0.0105 | -0.0003 deg |
| | freq_ghz | 1.9974 | 1.9958 | -0.08% |
| | duty_pct | 48.670 to 48.679 | 48.658 to 48.667 | -0.012 points |
| | supply_ma | 3.5500 | 3.5499 | 0.00% |
| tuned, mismatch sample 26 | phase_error_deg | 4.0890 | 4.0893 | +0.0003 deg |
| tuned, band 7 trial at 0.7 V | GHz | 1.9963 | 1.9947 | -0.08% |
| core_phase | phase_error_deg | 0.0140 | 0.0139 | -0.0001 deg |
| | freq_ghz | 1.9271 | 1.9258 | -0.07% |

The phase figures move by well under the 0.1 degree that a step change may cost on the tuned and core_phase benches. The frequencies read about 0.08% lower at 5 ps. Band 7 runs below 2.0 GHz at 0.7 V with either step, so the tuned bench's trim at typical ends on band 6 with either step.

Every row was also compared at three corners between the last sign-off run at 2 ps (the README's table of the revision before) and the clean-clone run at 5 ps below:

| Row | 2 ps, typ / slow / fast | 5 ps, typ / slow / fast |
|---|---|---|
| startup (ns) | 1.467 / 2.962 / 1.339 | 1.467 / 2.963 / 1.340 |
| phase_error (deg) | 0.0111 / 0.0522 / 0.0216 | 0.0105 / 0.0506 / 0.0245 |
| duty, lowest (%) | 48.67 / 48.27 / 49.08 | 48.66 / 48.27 / 49.07 |
| supply_current (mA) | 3.546 | 3.550 |
| range_low (GHz) | 1.06 / 0.7475 / 1.499 | 1.059 / 0.7474 / 1.499 |
| range_high (GHz) | 3.366 / 2.49 / 4.023 | 3.359 / 2.487 / 4.015 |
| band_overlap (%) | 1110 / 944.6 / 1047 | 1110 / 941.5 / 1046 |
| kvco (MHz/V) | 3008 / 2751 / 2615 | 3002 / 2745 / 2608 |
| model_agreement (%) | 1.427 / 0.348 / 0.445 | 1.416 / 0.347 / 0.446 |
| phase_noise (dBc/Hz) | -98.24 / -97.57 / -98.28 | -98.25 / -97.61 / -98.28 |
| stop_pulse (%) | 48.27 / 48.16 / 48.80 | 48.25 / 48.16 / 48.79 |
| stop_time (ns) | 2.299 / 3.227 / 1.846 | 2.310 / 3.233 / 1.857 |
| restart (ns) | 1.391 / 2.796 / 0.7171 | 1.391 / 2.797 / 0.7168 |
| lock_ready (MHz), trtol 1 at 2 ps, 7 at 5 ps | 553 / 489.8 / 500.6 | 549.9 / 486.1 / 501.4 |
| core_phase (deg), signoff/core.toml | 0.014 / 0.019 / 0.0133 | 0.0139 / 0.0207 / 0.0127 |

The phase rows of the tuned bench at the corners come from trims of their own, so they also carry the trim's new vctrl. Frequencies move by 0.3% at most (kvco at fast), times by 11 ps at most (stop_time) and the phase rows by 0.003 degrees at most. The poweroff bench already ran at 5 ps.

The system bench changed in two more ways, each compared at typical: its levels after the search moved up to done, and xtrtol brought its truncation error test back to trtol 7.

| System bench at typical | band | f(0.5) | f(0.7) | f(0.9) | capture | time |
|---|---|---|---|---|---|---|
| 2 ps, 360 ns, trtol 1 (last sign-off run, capture only) | 7 | | | | 553 MHz | |
| 5 ps, 360 ns, trtol 1 | 7 | 1.3473 GHz | 1.9972 GHz | 2.5527 GHz | 552.74 MHz | 1194 s, six other runs on the machine |
| 5 ps, 325 ns, trtol 1 | 7 | 1.3473 GHz | 1.9972 GHz | 2.5527 GHz | 552.72 MHz | 849 s, two other runs |
| 5 ps, 325 ns, trtol 7 | 7 | 1.3474 GHz | 1.9962 GHz | 2.5499 GHz | 549.92 MHz | 558 s, one other run |

With trtol 7 the frequencies read 0.1% lower at most, as the other benches read at 5 ps, and the capture figure keeps a margin of 550 MHz over its limit of 0 MHz.

The bands bench was not split into runs side by side, because the system bench's fast corner is still the longest run (748 s against 662 s for bands at fast, below).

## Time by bench
Wall time of each bench's run folders in the clean-clone run of .ci/run at 5 ps on 8 cores, added over the corners and samples:

| Bench | Before (minutes) | After (minutes) | Longest run after (s) |
|---|---|---|---|
| system | 70 | 31.3 | 748 (fast) |
| bands | 60 | 30.0 | 662 (fast) |
| tuned | 143 | 17.8 | 121 (fast trim), 20 to 27 s a sample |
| pnoise | 23 | 11.4 | 238 (fast) |
| powerdown | 17 | 8.6 | 198 |
| planted faults | 6 | 7.0 | 138 (half_group, model) |
| model | 16 | 5.5 | 138 |
| startup | 4 | 2.4 | 53 |
| flow, core_phase, poweroff, logic, buffer_loop, search_order | | 3.1 | 82 (flow) |
| all | 339 | 117 | |

.ci/run took 1114 s in all (3202 s before), of which the rows of signoff/susquad.toml took 905 s and its planted faults 178 s, and the run ended SIGNOFF PASS on both configurations. The "before" column is the earlier clean-clone run given above, on a machine loaded past its 8 cores. The two clean-clone runs at 5 ps before this one took 1661 s, with the system bench still at trtol 1 (1439 s for its fast corner alone), and 1579 s at trtol 7 (1078 s for the system bench's fast corner), where one of the planted faults failed its build (see the note on drawing the core twice at once). The second gave the same figures as this one, and the first the same but for the system bench's. Each run folder holds one ngspice process, except the model bench's, which runs up to three at once, so the sum of the folders' wall times approaches the CPU time of the run but counts the slowdown of a full machine too. The system bench at typical took 558 s alone against 591 s in the run. A later clean-clone run of the final revision, which changed no deck, gave the same figures in 1276 s (rows 1092 s, faults 149 s), with 933 s for the system bench at fast, so the longest run moves by about a quarter with the load around it and sits near the 15-minute aim.

## With the start sequence

The start sequence added about 19 devices to each buffer, a capacitor and four wider devices to kick's gate, and three benches' worth of copies: a third copy in the startup bench, a fifth in the powerdown bench with a longer record (17.5 ns against 16), and the new kick and stop_band benches. A transient's time a point rose by about 11% in a trial run of the startup deck (same number of points). In a clean-clone run of that revision .ci/run took 1440 s, the rows 1186 s and the planted faults 216 s, against 1276, 1092 and 149 s before; a second clean-clone run of the same netlists took 1359, 1119 and 199 s. The table is the first run's.

| Bench | Minutes in the run folders | Longest run (s) |
|---|---|---|
| bands | 38.7 | 853 (fast) |
| system | 38.2 | 910 (fast) |
| tuned | 21.1 | 142 (fast) |
| powerdown | 14.6 | 324 (fast) |
| pnoise | 14.4 | 309 (fast) |
| model | 7.1 | 178 (typical) |
| startup | 4.5 | 115 (fast) |
| stop_band | 4.1 | 90 (fast) |
| kick | 3.3 | 71 (fast) |
| flow, poweroff, logic, search_order, buffer_loop | 2.0 | 77 (flow) |
| all | 148.0 | |

The system bench at fast is the longest run at 910 s, just over the plan's 15 minutes for a single run; it took 748 and 933 s in two runs of the revision before, so the figure moves with how the runs overlap on the machine.

## With the pushing bench

The pushing bench runs three copies of the IP for 21 ns at each corner, its band search inside the same transient (a first version with a transient for each trial took 6 minutes at typical, this one about 3). The same revision widened the V-to-I's cascode bias and added one device to each buffer's hold. In the clean-clone run of that revision .ci/run took 1493 s, the rows 1232 s and the planted faults 210 s, and a second clean-clone run of the same netlists, with the same figures, took 1326, 1093 and 187 s. The table is the first run's.

| Bench | Minutes in the run folders | Longest run (s) |
|---|---|---|
| system | 35.4 | 805 (fast) |
| bands | 34.8 | 788 (fast) |
| tuned | 20.5 | 142 (fast) |
| powerdown | 13.0 | 299 (fast) |
| pnoise | 11.9 | 253 (typical) |
| pushing | 10.1 | 246 (fast) |
| model | 6.5 | 145 (typical) |
| startup | 4.7 | 115 (fast) |
| stop_band | 4.0 | 85 (fast) |
| kick | 2.8 | 61 (typical) |
| flow, poweroff, logic, search_order, buffer_loop | 2.4 | 84 (flow) |
| all | 146.0 | |

The run folders' times are read from the first and last file written in each, leaving out the link to the band search's simulation model, whose time is that of its build.

## With the retimed stop

The second hold flip-flop added 26 devices to each buffer and the finger pairs 11 more, 148 in a copy of the IP, about 23% of its devices. In one session on this machine the startup bench at typical took 140 CPU-seconds before and 164 after the flip-flop alone, and the bands bench at fast 1040 s before and 398 s after its three levels were split into ngspice runs side by side (benches/bands.py, same figures to the last digit; the machine's load was 5 to 6 in both). The new rows add runs of the powerdown bench: one at slow on band 15 at vctrl 0.5 V with a 33 ns record, three at the crossings in signoff/crossings.toml, and the planted fault release_edge reruns the startup bench at three corners. .ci/run now starts the three configurations side by side.

Wall time of each bench's run folders in the clean-clone run of .ci/run of this revision, added over the corners, against the clean-clone run of the revision before (the table above, another session's machine, which ran nothing else). This run did not have the machine to itself: powerdown trials at one corner or crossing ran beside it for about 25 of its 72 minutes, and a 100-sample mismatch run on two to eight workers for about 40, so its times are an upper bound and not a like-for-like comparison.

| Bench | Before (minutes) | This revision (minutes) | Longest run (s) |
|---|---|---|---|
| system | 35.4 | 71.6 | 2257 (typical) |
| tuned | 20.5 | 60.9 | 473 (typical) |
| powerdown, signoff/susquad.toml | 13.0 | 43.0 | 1009 (fast) |
| bands | 34.8 | 41.2 | 898 (fast) |
| powerdown, signoff/crossings.toml | | 34.2 | 702 (ff, 1.08 V, 105 C, bcs, vctrl 0.9 V) |
| pnoise | 11.9 | 33.4 | 708 (fast) |
| pushing | 10.1 | 29.5 | 640 (typical) |
| model | 6.5 | 25.6 | 577 (typical) |
| stop_band | 4.0 | 17.4 | 376 (fast) |
| startup | 4.7 | 13.9 | 300 (fast) |
| kick | 2.8 | 8.8 | 183 (slow) |
| flow, poweroff, logic, buffer_loop, search_order | 2.4 | 5.2 | 182 (flow) |
| all | 146.0 | 384.7 | |

The bands bench's folders now hold three ngspice runs each, so their wall time is that of the longest level, and the model bench's three runs likewise. signoff starts as many runs as the machine has cores and does not see the runs inside a command bench, so with bands and model running, the machine held 12 to 16 ngspice processes on 8 cores for much of the run, and every bench's wall time grew with the load.

The clean-clone run of .ci/run took 4306 s under that load, against the specification's 30-minute aim, and two benches passed their limits and were stopped, which failed their rows: the system bench at fast (40 minutes) and the bands bench (15 minutes). The limits are now 60 and 30 minutes. With the flip-flop's devices in every run and the new powerdown runs, the rows cost more than the 30-minute aim on 8 cores even on an idle machine, which stands in signoff/pending.

## With the supply bench

signoff/schematic.toml adds one run folder, the supply bench at typical on the schematic: nine transients of 6 ns from the operating point, 311 s, beside the other configurations. The clean-clone run of .ci/run of this revision took 2688 s with the machine otherwise idle, of which the rows of signoff/susquad.toml took 2202 s and its planted faults 475 s. Wall time of each bench's run folders in that run, added over the corners:

| Bench | Minutes | Longest run (s) |
|---|---|---|
| system | 79.1 | 1703 (fast) |
| tuned | 45.6 | 383 (typical) |
| powerdown, signoff/susquad.toml | 32.3 | 604 (slow, band 15 at vctrl 0.5 V) |
| bands | 31.5 | 681 (fast) |
| pnoise | 20.0 | 419 (fast) |
| model | 16.0 | 383 (typical) |
| pushing | 15.6 | 335 (typical) |
| startup | 11.5 | 253 (fast) |
| stop_band | 6.7 | 139 (fast) |
| kick | 4.7 | 100 (fast) |
| flow, logic, poweroff, buffer_loop, search_order | 3.4 | 132 (flow) |
| all | 266.4 | |

The system bench at fast is the longest run and sets the time of signoff/susquad.toml's rows.
