# Susquad

Susquad is a 2.0 GHz four-phase clock source for IHP SG13G2, built on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 105 C. Its oscillator is a sub-feedback quadrature ring: four current-starved inverters form the main loop, and each node is also driven by an inverter from the opposite-phase node, which breaks the even ring's latch and shortens the stage delay. A V-to-I sets the ring's rail current from vctrl, a 4-bit cap_cmim bank on every node selects the band, and a successive-approximation search in SystemVerilog picks the band at start-up with vctrl held at 0.7 V. Four AC-coupled buffers restore full swing, and a TSPC prescaler divides clk0 by 4 for the search counter and the later PLL divider. When en rises, each output is held until its buffer's own first stage has run a cycle and is then released at its own edge, so a start from en's rise with vdd within its range, like the stop, leaves no short pulse. en should be held low until vdd is within its range (see Start in the datasheet). With en low the outputs stop at their own falling edges, the band holds until they have stopped, and the IP then sleeps on leakage alone. band_force pins the band to band_in in place of the search.

```
   ibias 20 uA   vctrl                      en
        |          |                         |
   +----v----------v----+  vring, kick  +----v---------------------+
   | sq_vtoi            |-------------->| sq_core                  |
   | fixed + tuning     |               | X1..X4, f1..f4, kick     |
   | cascoded mirror    |               | 4-bit bank on each node  |
   +--------------------+               +--+-----+-----+-----+-----+
                              b[3:0] ----->|     |     |     |
                                         p0    p90   p180  p270
                                     4 x sq_outbuf (cap_cmim, rppd self-bias)
                                           |     |     |     |
                                        clk0  clk90 clk180 clk270  (25 fF each)
                                           |
                                   sq_prescaler (TSPC /4) ----> fdiv
                                                                  |
   clk_ref 100 MHz, rst_n, en,      band_search (rtl/) <----------+
   band_force, band_in[3:0] ------->    |----> b[3:0], done
```

## Results

sq_core is drawn (layout/sq_core.py) and every bench of signoff/susquad.toml simulates its extracted netlist. sq_vtoi, sq_outbuf, sq_prescaler and sq_preload are still schematics, with junction areas and the kit's devices. The figures below come from one whole `signoff run signoff/susquad.toml` on the extracted core of this revision, made by .ci/run in a clean clone with the machine otherwise idle, at the typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs) corners. Its last line was SIGNOFF PASS, with every binding row met and every planted fault caught. The last row comes from signoff/schematic.toml in the same run, which holds the supply current on the schematic at typical, over every band where the search can end, and passed. signoff/crossings.toml holds the stop and the restart at two crossings of the corners, where one row is open (below). signoff/pending lists the two stretch rows that stay unmet after three recorded attempts, the supply pushing and the V-to-I's share of the phase noise, which gate nothing and are printed as missed, the restart row at ss, 1.08 V, 0 C with bcs passives, and four cases outside CI from the sweep of the stop and start over the ring's range (`make stop-sweep`): the release of the buffers' second hold flip-flop above about 2.3 GHz at the ss corners, band 0 at vctrl 0.9 V, fdiv's first pulse after sleep at slow, and the first pulses after sleep on band 15 at 0.5 V (see Modes in the datasheet). .ci/run took 2688 s on 8 cores in that run, over the specification's 30-minute aim for CI, which is listed in signoff/pending. Every transient runs at a 5 ps maximum step, and the note on sign-off time (doc/notes/sign-off-time.md) gives the time of each bench. [doc/datasheet.md](doc/datasheet.md) is the reference manual, with the curves, the model, the search's timing and the design figures behind these rows.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| After the search, 2.0 GHz lies between the chosen band's frequencies at vctrl 0.5 and 0.9 V (typical) | at least 0 MHz | 607.34 |  |  | system bench, extracted |
| After the search, 2.0 GHz lies between the chosen band's frequencies at vctrl 0.5 and 0.9 V | at least 0 MHz | 607.34 | 467.34 | 539.15 | system bench, extracted |
| All four phases reach 90% of swing after en, from cold and from the latched state, self-biased buffers included | at most 5 ns | 3.1599 | 4.6568 | 2.3251 | startup bench, extracted |
| Adjacent-phase error at 2.0 GHz | at most 3 deg | 0.0367 | 0.0201 | 0.0491 | tuned bench, extracted |
| Adjacent-phase error at 2.0 GHz, worst over the fixed-seed mismatch run | at most 6 deg | 5.057 (worst of 30) |  |  | tuned bench, extracted |
| Buffered duty cycle of every phase at 2.0 GHz | at least 47 and at most 53 % | 48.545 | 47.884 | 49.025 | tuned bench, extracted |
| The bands reach 1.8 GHz within vctrl 0.5 to 0.9 V | at most 1.8 GHz | 1.0626 | 0.7693 | 1.4609 | bands bench, extracted |
| The bands reach 2.2 GHz within vctrl 0.5 to 0.9 V | at least 2.2 GHz | 3.3851 | 2.4664 | 4.0224 | bands bench, extracted |
| Adjacent bands overlap by a share of the band step at vctrl 0.7 V | at least 30 % | 1121.67 | 885.87 | 1094.2 | bands bench, extracted |
| Supply current at 2.0 GHz | at most 4 mA | 3.9706 |  |  | tuned bench, extracted |
| Model against transistors at vctrl 0.7 V on the bands the search can choose | at most 3 % | 1.011 | 0.342 | 0.45 | model bench, model against extracted |
| Phase margin of the output buffer's self-bias loop | at least 45 deg | 69.2639 | 65.4375 | 72.9444 | buffer_loop bench, schematic buffer |
| Failures in the self-checking bench around the model | at most 0 | 0.0 |  |  | logic bench, model in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0.0 |  |  | logic bench, model in Icarus |
| Worst setup slack of the routed logic | at least 0 ns | 0.0603 |  |  | flow bench, routed logic |
| Worst hold slack of the routed logic | at least 0 ns | 0.0981 |  |  | flow bench, routed logic |
| Violations left after detailed routing | at most 0 | 0.0 |  |  | flow bench, routed logic |
| Phase noise at 4 MHz offset from 2.0 GHz, an estimate from .noise densities through the impulse sensitivity function | at most -95 dBc/Hz (stretch) | -97.85 | -98.73 | -98.47 | pnoise bench, estimate on extracted |
| Smallest tuning gain at 0.7 V over the corners | at least 0 MHz/V (stretch) | 3061.7 | 2605.6 | 2720.5 | bands bench, extracted |
| Largest tuning gain at 0.7 V over the corners | at most 100000 MHz/V (stretch) | 3061.7 | 2605.6 | 2720.5 | bands bench, extracted |
| rst_n released 300 ns before en: the search still ends on band 5, the slowest at or above 2.0 GHz of the behavioural ring | at least 5 and at most 5 | 5.0 |  |  | search_order bench, behavioural ring |
| Current from vdd with en low, ibias driven and vctrl at 0.9 V (typical) | at most 1 uA | 0.0328845 |  |  | poweroff bench, extracted |
| Current from vdd with en low, ibias driven and vctrl at 0.9 V | at most 10 uA | 0.0328845 | 0.00330975 | 2.59531 | poweroff bench, extracted |
| Highest level of clk0 to clk270 and fdiv with en low, which also bounds any toggling | at most 0.1 V | 0.0 | 0.0 | 0.0 | poweroff bench, extracted |
| Narrowest output pulse after en falls, at four phases of en, in percent of the output's running period | at least 40 % | 48.14 | 47.87 | 48.3 | powerdown bench, extracted |
| Every output within 0.1 V of vss after en falls, at four phases of en | at most 5 ns | 2.8243 | 3.9019 | 1.8604 | powerdown bench, extracted |
| Every output within 0.1 V of vss after en falls, at four phases of en, in periods of clk0 before the stop | at most 8 periods | 7.03 | 6.84 | 5.66 | powerdown bench, extracted |
| Narrowest output pulse after en falls on band 15 at vctrl 0.5 V, at four phases of en, in percent of the running period | at least 40 % |  | 48.48 |  | powerdown bench, extracted |
| Every output within 0.1 V of vss after en falls on band 15 at vctrl 0.5 V, in periods of clk0 before the stop | at most 8 periods |  | 6.18 |  | powerdown bench, extracted |
| Time from the last output within 0.1 V of vss to sleep, on band 15 at vctrl 0.5 V, at four phases of en | at least 0 ns |  | 4.2939 |  | powerdown bench, extracted |
| All four phases reach 90% of swing after en rises from the operating point with en low | at most 5 ns | 2.621 | 4.2797 | 1.9681 | powerdown bench, extracted |
| Narrowest output pulse after en rises, from the operating point with en low and again after a stop before sleep, in percent of the running period | at least 40 % | 45.51 | 42.52 | 45.2 | powerdown bench, extracted |
| Swings that cross 0.3 or 0.7 of vdd and turn back, on clk0 to clk270 and fdiv after en rises, from power-down and after a stop before sleep | at most 0 | 0.0 | 0.0 | 0.0 | powerdown bench, extracted |
| The first rises after en rises come in phase order within a period (1) or not (0), from power-down and after a stop before sleep | at least 1 | 1.0 | 1.0 | 1.0 | powerdown bench, extracted |
| Narrowest output pulse after en rises from cold and from the latch, in percent of the settled period | at least 40 % | 44.62 | 45.09 | 43.2 | startup bench, extracted |
| Swings that cross 0.3 or 0.7 of vdd and turn back, on clk0 to clk270 and fdiv after en rises from cold and from the latch | at most 0 | 0.0 | 0.0 | 0.0 | startup bench, extracted |
| The first rises after en rises from cold and from the latch come in phase order within a period (1) or not (0) | at least 1 | 1.0 | 1.0 | 1.0 | startup bench, extracted |
| Narrowest output pulse with en tied high while vdd ramps from 0 in 2 ns, in percent of the settled period | at least 40 % | 45.62 | 46.88 | 44.7 | startup bench, extracted |
| Swings that cross 0.3 or 0.7 of the supply of the moment and turn back, on clk0 to clk270 and fdiv, with en tied high while vdd ramps | at most 0 | 0.0 | 0.0 | 0.0 | startup bench, extracted |
| The first rises with en tied high while vdd ramps come in phase order within a period (1) or not (0) | at least 1 | 1.0 | 1.0 | 1.0 | startup bench, extracted |
| Lowest vring on band 15 through a vctrl step from 0.9 to 0.5 V, less kick's threshold on vring | at least 0 V | 0.355967 | 0.353714 | 0.381027 | kick bench, extracted |
| Narrowest output pulse after en falls with band_search driving band 1111, in percent of the running period | at least 40 % | 48.56 | 48.2 | 48.87 | stop_band bench, band_search in Icarus, extracted |
| Time from the last output held to the first change of the band after en falls, with band_search driving the band | at least 0 ns | 11.4624 | 9.7661 | 12.3968 | stop_band bench, band_search in Icarus, extracted |
| Mean frequency of the mismatch samples at the typical trim's band and vctrl | at least 1.98 and at most 2.02 GHz | 2.010 (mean of 30) |  |  | tuned bench, extracted |
| Frequency change on the chosen band at vctrl 0.7 V from 50 mV below to 50 mV above the supply, for 1 V and in percent of the frequency at the supply | at most 10 %/V (stretch) | 18.4584 | 81.4758 | 8.7677 | pushing bench, extracted |
| The ring devices' part of the phase noise at 4 MHz less the V-to-I's part | at least 0 dB (stretch) | -11.71 | -10.3 | -9.75 | pnoise bench, estimate on extracted |
| Supply current at 2.0 GHz with the 20 uA of ibias, worst over the bands that band_search can end on, on the schematic | at most 4 mA | 3.9483 |  |  | supply bench, schematic |

The supply rows cover the analog blocks alone: band_search's current is not included, and its counters stay clocked by fdiv after done. The tuned bench's row reads the current from vdd without the 20 uA of ibias, and the supply bench's row includes it. The phase-order rows cover one start from cold and one from the latch on nominal devices, the restart from sleep with en falling at a single phase of clk0 and the rearm before sleep, and at slow clk0 can start one period late outside these cases (see Start in the datasheet). The search chose band 6 at typical, 0 at slow and 15 at fast in the system bench. At typical band 7 runs at 2.030 GHz at 0.7 V (bands bench), within one count step above 2.0 GHz, and read under the 41 edges that keep a bit. The last twenty-seven rows are the project's own: the power-down state, the stop and the restart, the stop in ring periods and at the lowest running frequency, the start from cold, from the latch and with vdd ramping under en, kick's margin on a running ring, the stop with band_search driving the band (see Modes in the datasheet), the mean frequency of the mismatch samples, which run at the typical trim's band and vctrl (see Matching in the datasheet), two stretch rows, the supply pushing and the V-to-I's part of the phase noise against the ring devices' part (see Supply pushing in the datasheet), and the supply current on every band where the search can end (see Supply current in the datasheet). The worst mismatch sample is 5.06 degrees, inside the row's 6 degrees and over the design's own budget of 4.5 degrees. The phase-noise figure is an estimate from .noise densities through the impulse sensitivity function.

The core alone has its own configuration, signoff/core.toml, which passes the kit's DRC, LVS against spice/sq_core.spice, and its phase row: 0.0221, 0.0095 and 0.0279 degrees of adjacent-phase error at the ring nodes at typical, slow and fast, against 3 degrees. The project's own script also measures LU.b and the wide-line spacing rules on the core's GDS (`make rules`). The six planted faults of tests/faults are: feedback wired to the adjacent node (startup row), a band group of half its units (model agreement row), a cut via in the core (LVS of the core configuration), a flipped count comparison (logic bench), a buffer's self-bias switch driven by sleep instead of its complement (power-down current row) and the release stack of a buffer's last hold latch clocked by mid instead of midb (start pulse row).

## Running

The project needs the tools of the chip machine image on PATH: ngspice 45 with d_cosim and ivlng, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD and OpenSTA with OpenROAD-flow-scripts (in `$FLOW_HOME`, which `signoff` sets when it is unset), GNU make, Python 3 with pip, and `signoff`, the project's sign-off command, with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.

```
make system    # the whole circuit with the band search at the typical corner
make test      # the measurement package's tests
```

Both install their Python packages first, and `make system` also builds the band search's simulation model and the core's layout, whose extracted netlist it simulates. It runs for about 10 minutes on one core (563 s in a fresh clone, the machine otherwise idle). `make layout` draws the core into build/gds, `make rules` checks it against LU.b and the wide-line spacing rules, `make logic` runs the search's testbench and reset test around the model, `make flow` places, routes and times the search logic, `make signoff` runs the four sign-off configurations, and `make crossings` runs every bench with corners at the four corner crossings. `make stop-sweep` runs the powerdown bench at the seven corners and crossings on band 0 at vctrl 0.9 V, on each corner's chosen band at 0.9 V and on band 15 at 0.5 V, and prints the hold latches' timing margins with its figures. `make plots` redraws the datasheet's plots from the last `make signoff`. `.ci/run` builds everything from source, runs the tests, the layout rules and every configuration in signoff/, and prints the open items and its own time.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file (sq_core, sq_vtoi, sq_outbuf, sq_prescaler, sq_preload) and the assembly susquad.spice that the decks include |
| rtl/ | band_search, its wrapper for d_cosim, and the real-number model of the ring and prescaler |
| flow/ | the OpenROAD flow script, configuration and constraints for band_search |
| layout/ | the core's layout script and the kit-cell generator it calls |
| benches/ | the sign-off decks and their measurement scripts (the power-down decks poweroff.sp and powerdown.sp among them), the bands runner (bands.py), the trim search (tuned.py), the supply current on the bands where the search can end (supply.py), the configuration of make stop-sweep, the model, logic and phase-noise benches, block decks (blocks/) and the logic demonstration (cosim/) |
| python/susquad/ | frequency, phase, duty, settling, stop, hold-latch timing, capture and band-table measurements, the model fit, the noise sums, the flow report reader and the layout rule script |
| sizing/ | device and inverter tables from ngspice sweeps, and the script that makes them |
| signoff/ | the sign-off configurations (susquad.toml, core.toml, crossings.toml, schematic.toml), the locked limits and the open items |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest tests, their inputs (cases/) and the planted faults (faults/) |
