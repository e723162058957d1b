# Susquad datasheet

Susquad generates four clock phases at 2.0 GHz on IHP SG13G2 sg13_lv devices. The ring core runs from its own rail, vring, which the V-to-I feeds with a current set by vctrl. The band bank on each ring node trades frequency for capacitance in 16 binary steps, and the band search picks a band that runs above 2.0 GHz with vctrl at 0.7 V: the slowest such band, or the next faster one where the slowest runs within one count step (2.5%) of 2.0 GHz. A later PLL then steers vctrl over 0.5 to 0.9 V on that band.

The ring core, sq_core, is drawn, and its extracted netlist (Magic, capacitance only) stands in every bench. With en low the outputs stop cleanly and the IP sleeps on leakage alone, and band_force pins the band (see Modes). The V-to-I, the buffers and the prescaler are schematics with the kit's junction areas. Every figure names the run that made it. "The sign-off run" is the whole `signoff run signoff/susquad.toml` of this revision on the extracted core that .ci/run made in a clean clone. "Block decks" are the decks in benches/blocks, run by benches/blocks/run_corners.py on the schematic.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| en | input | digital | high runs the IP; low stops the outputs at their falling edges and then puts the IP to sleep (see Modes), and holds band_search in reset |
| ibias | input | 20 uA into the IP | bias current, sunk by a diode-connected NMOS, still driven while en is low |
| vctrl | input | 0.5 to 0.9 V | tuning voltage, held at 0.7 V during the search |
| b0 to b3 | input | digital | band code from band_search, 0 fastest and 15 slowest |
| clk0, clk90, clk180, clk270 | output | full rail | clk90 lags clk0 by 90 degrees, each loaded by 25 fF; low while en is low |
| fdiv | output | full rail | clk0 divided by 4; low while en is low |

The band search, band_search (rtl/band_search.sv), is synthesised logic on the kit's standard cells.

| Port | Direction | Function |
|---|---|---|
| clk_ref | input | 100 MHz reference |
| rst_n | input | asynchronous reset, active low |
| en | input | low acts as rst_n low, band_force included, once it has passed the two-flop synchroniser: the band holds for 10 to 20 ns after en falls, through the stop |
| fdiv | input | the prescaler's output |
| band_force | input | high applies band_in and holds done high; its fall starts a fresh search |
| band_in[3:0] | input | band applied while band_force is high |
| band[3:0] | output | to b3 to b0, 1000 while in reset |
| done | output | high once the search has ended, until the next reset or search, and while the band is forced |

## Operation

When en rises, sleep falls at once, the mirror gate leaves vdd and vring comes up. While kick is high, a device in the V-to-I pulls the input branches down so that the mirror gate reaches its threshold quickly, every output is held low, and a long, weak transmission gate across each buffer's rppd holds its bias near the first stage's trip point. kick also holds p0 low until vring has come up, which breaks the symmetry between opposite nodes and starts the quadrature mode from any state, the forced latch included. Once kick falls, each buffer runs its own start sequence, clocked by its first stage: the bypass opens at the first edge of the first stage after kick falls, and the output is released at the start of the next low half, so its first pulse is whole. The first rises come in phase order in the cases that the start rows run, and at slow clk0 can start one period late (see Start and the note on short pulses at the start). All four outputs reach 90% of their swing within 4.66 ns of en's rise with vdd within its range, at every corner (3.16 ns at typical, startup bench, sign-off run). With en tied high the start counts from vdd's ramp, and at slow it takes longer than 5 ns from vdd reaching its final value (see Start). vcas starts from vss, with both cascodes fully on, and reaches its bias of 0.51 V from below in about 10 ns. Meanwhile the frequency changes by less than 1% from 4 ns on (typical, band 8, vctrl 0.7 V, extracted core, a trial run outside CI).

rst_n and en are released through a two-flop synchroniser on clk_ref, so the order in which they rise does not matter and every enable starts a fresh search on a running ring. The search starts on band 1000. Each bit applies its trial band at a clk_ref edge and opens a window of four reference periods at the same edge. Both edges of fdiv are counted in the window, each through its own two-flop synchroniser of the window (40 edges at 2.0 GHz, a step of 2.5%), and the trial bit is kept if the count is 41 or more. The count is read one reference period after the window closes, so a bit takes 5 reference periods.

| Event | Reference periods after the synchroniser releases | Time after rst_n rises (system bench) |
|---|---|---|
| first window opens, band 1000 | 1 | about 30 ns |
| bit 3, 2, 1, 0 decided | 6, 11, 16, 21 | every 50 ns |
| done rises, band holds | 21 | 225 ns at typical |

The count rule reads the edges inside the window, so a ring at f reads about 20 f/GHz counts, one count more or less with the phase of fdiv. A band below 2.0 GHz reads 40 at most and is never kept, and a band that runs up to one count step (2.5%) above 2.0 GHz can be dropped, so the search ends on the slowest band at or above 2.0 GHz or on the next faster one. The faster band needs less current for 2.0 GHz (see Supply current). The synchronisers delay when an edge is counted, not which edges are counted, so the first edges of a window still come from the ring on its previous trial band (see the design review, R3.1).

The count registers reach the clk_ref domain without a synchroniser. They stop two fdiv periods after the window closes and are read one reference period after it, which holds for fdiv above about 240 MHz with the routed path at the slow Liberty corner. The slowest search trial (band 8 at slow) runs fdiv near 370 MHz (1.485 GHz on the bands bench). The flow's constraints bound that path to 4 ns as a documented exception.

### Logic verification

| Check | Result | Run |
|---|---|---|
| Self-checking bench around the real-number model, 275 cases | 0 failures | logic bench (benches/logic/search_tb.sv) |
| Outputs known from the first clk_ref edge after rst_n falls, 14 cases, fdiv stopped, from the model or free-running, band_force high and low | 0 unknown samples of 1997 | logic bench (benches/logic/reset_tb.sv) |
| Worst setup slack, slow and fast Liberty, 5% derate | 0.0603 ns | flow bench |
| Worst hold slack, slow and fast Liberty, 5% derate | 0.0981 ns | flow bench |
| Violations after detailed routing | 0 | flow bench |

The search bench sets the model so that each band in turn runs at 2.000, 2.025, 2.050, 2.075 and 2.100 GHz, around the 41 edges of 2.05 GHz, with three sets of band steps (15% to 4.8%, 6.2% to 3.3% and 1.7% to 1.4%). It adds rings too slow on every band (answer band 0) and too fast on every band (band 15), rst_n released before and after en, en dropped during the search and after done (twice with en falling 0.6 ns before and after a clk_ref edge, the shortest and longest hold of the band), and a reset pulse during a bit. The bench's model takes en's fall at the second clk_ref edge after it, as the synchroniser does. The forced-band cases force the band before reset release, during each of the four bits and after done, change band_in twice while forced, release the force to a fresh search that must end on the unforced answer, drop en while forced and raise it again, pulse rst_n while forced, and release the force while en is low. Each case computes its expected answer from the model's own edge times and the count rule, checks band and done at every reference period, checks that done rises once at its stated time, and holds band for 100 periods after done.

The flow bench (flow/run.sh) runs the kit's stock OpenROAD flow for band_search on ihp-sg13g2 with clk_ref at 10 ns and fdiv at 1.25 ns (3.0 GHz at most during the search, divided by 4), then OpenSTA on the routed netlist and its parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner at a time. The counter is synthesised as its own module, because flat synthesis shared its increment with the edge sum and missed the fdiv period, and it registers the carry into its upper three bits one count ahead, so that no fdiv path runs through all six bits. band_force and band_in are constrained as asynchronous inputs with one reference period from a clk_ref edge and no hold check. The setup slack at slow moves by about 10 ps with the placement density (0.055, 0.060 and 0.068 ns at 0.6, 0.65 and 0.7, flow bench runs), which is set to 0.65.

## Modes

| Mode | Entered by | State |
|---|---|---|
| Running | en high, band_force low | the ring runs, band_search picks the band, then vctrl tunes it |
| Forced band | en high, band_force high | the ring runs on band_in, done is high, no search |
| Power-down | en low | vring at vss, every output low and static, band_search in reset, only leakage from vdd |

### Power-down

When en falls, the outputs stop one at a time, each at its own falling edge, so none makes a short pulse. fdiv stops first: a flip-flop of two latches in the prescaler takes the request while fdiv is high and holds fdiv low from its next fall. Its output, holdf, is the stop request of the four buffers. holdf is timed by fdiv, so it reaches each buffer at a share of that buffer's period that moves with the corner, the band and vctrl. Each buffer therefore takes it in two flip-flops on its own output's falling edge. The first may set at the very end of its window, and the second samples it a whole period later and cuts the output inverter's pull-up at the start of a low half. clk0 keeps the prescaler running until fdiv has fallen. The stop takes up to four ring periods for fdiv and two for the buffers, with the fixed delays of the prescaler and of holdf on top, so it is stated in ring periods: 5.7 to 7.0 periods after en falls on band 8 at vctrl 0.9 V at typical, slow and fast (2.82, 3.90 and 1.86 ns, powerdown bench, sign-off run, extracted core), 5.74 periods at the lowest running frequency (band 15 at vctrl 0.5 V at slow, 7.48 ns), and 5.5 to 9.7 periods over the sweep from the slowest to the fastest ring (`make stop-sweep`, extracted core). Sleep follows the last output by 4.86 ns at the lowest running frequency at slow and by 1.38 ns at ss, 1.08 V, 0 C with bcs passives, where the sleep timer is shortest (`make stop-sweep`). The 5 ns stop time in the table below is set at band 8 and vctrl 0.9 V.

Both latches of the second flip-flop must pass their input within half a period, and this sets the range of clean stops and starts. The sweep of the note on the stop at a corner crossing covers the seven corners and crossings on band 0 at vctrl 0.9 V, on each corner's chosen band at 0.9 V and on band 15 at 0.5 V. The stop is clean up to the chosen band's top at every corner and crossing (2.33 to 2.59 GHz), and up to band 0 at typical, fast and the ff crossings (3.4 to 4.0 GHz). The start is clean up to the chosen band's top at typical, fast and the ff crossings. At the ss corners at 1.08 V the second flip-flop's latches take most of a half period: the release misses above about 2.3 GHz (a rearm pulse of 32.7% and a restart with runts on the chosen band at 0.9 V in the sweep, and a rearm pulse of 22.4% on band 8 at 0.9 V at ss, 0 C, bcs in the sign-off run, where en rose again as the first latch's reset met the end of its window). Band 0 at 0.9 V fails at most corners, and fdiv's first pulse after sleep is 35% of its period on the chosen band at 0.9 V at slow. These cases stand in signoff/pending with their figures. One fixed upper frequency for the guarantee was not adopted, because the latches' speed follows the corner: the release misses at 2.34 GHz at the ss crossings, below the search's fastest trial at fast (band 8 at 0.7 V, 2.44 GHz), while at fast the stop and start are clean up to 4.0 GHz. The landed design with one flip-flop gave a 5.3% stop at ff, 1.08 V, 105 C, bcs on band 8 at 0.9 V, and a 14.2% stop and a restart with runts on the chosen band at 0.9 V at the ss corners.

band_search takes en's fall through its two-flop synchroniser, so the band stays on the bank until 10 to 20 ns after en falls and only then returns to 1000, with the outputs held and the IP asleep. With band_search itself driving band 1111 at vctrl 0.7 V, every pulse after en falls is at least 48.3% of the running period and the band changes at least 11.4 ns after the last output is held (stop_band bench, three corners, sign-off run). Before, en low reset band_search at once and the bank stepped to band 1000 during the stop (design review, DR28). The synchroniser needs clk_ref running while en falls; rst_n still resets at once.

About 9 to 13 ns after en falls (8.97 ns at ss, 1.08 V, 0 C with bcs passives, where the timer is shortest), a timer of rppd and cap_cmim in sq_vtoi raises sleep. sleep cuts the V-to-I's input branches and its cascode bias, pulls the mirror gate to vdd and vring and vcas to vss, and opens each buffer's self-bias path and clamps its bias to vss. kick rises with sleep, and kick forces the dynamic nodes of the prescaler and its dummy loads and sets every hold latch. The held state is therefore the only operating point with en low, also for an IP that has never run. ibias stays driven, and its 20 uA flows to vss through the bias diode, not from vdd. The kit's models give an off sg13_lv NMOS at fast about 17 nA an um and a PMOS about 0.1 nA an um, so the fast figure comes mainly from the NMOS devices that see the supply. The split by device was not measured.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Current from vdd, en low, vctrl 0.9 V, ibias driven | at most 1 uA at typical, 10 uA at every corner | 0.033 uA | 0.003 uA | 2.60 uA | poweroff bench |
| Highest level of any output, en low | at most 0.1 V | 0.000 V | 0.000 V | 0.000 V | poweroff bench |
| Narrowest output pulse after en falls, share of its own running period | at least 40% | 48.1% | 47.9% | 48.3% | powerdown bench |
| Every output within 0.1 V of vss after en falls | at most 5 ns | 2.82 ns | 3.90 ns | 1.86 ns | powerdown bench |
| The same, in periods of clk0 | at most 8 | 7.03 | 6.84 | 5.66 | powerdown bench |
| All four phases at 90% of swing after en rises from the held state | at most 5 ns | 2.62 ns | 4.28 ns | 1.97 ns | powerdown bench |
| Narrowest pulse after en rises, from the held state and after a stop that en ends before sleep, share of the running period | at least 40% | 45.5% | 42.5% | 45.2% | powerdown bench |
| Runts after en rises, from the held state and after a stop that en ends before sleep | none | 0 | 0 | 0 | powerdown bench |
| Narrowest pulse after en falls, band_search driving band 1111 | at least 40% | 48.6% | 48.2% | 48.9% | stop_band bench |
| Time from the last output held to the band's change | at least 0 ns | 11.5 ns | 9.8 ns | 12.4 ns | stop_band bench |

Figures of the sign-off run (band 1000, vctrl 0.9 V, extracted core, the other blocks as schematics). The poweroff bench reads the current from a transient that starts at the operating point with en low, after the log shows that it converged. The powerdown bench starts five copies of the IP from the same operating point, raises en at 1 ns and lowers it in four copies 0.61 ns apart from 8 ns on, which puts the stop at four phases of clk0 and of fdiv. The fifth falls with the first and rises again 4 ns later, after the stop and before sleep. Its pulse and stop figures are the worst over the copies, restart is read on the first, and the restart's pulses on the first and the fifth. The stop_band bench runs one copy with band_search in Icarus (d_cosim), forced to band 1111 from the start, and lowers en 6 ns after the band is applied. The limits are the project's own rows.

![stop and restart](img/modes.png)

Restart and stop at typical (powerdown bench, copy 2, and stop_band bench, sign-off run, extracted). fdiv is the dashed line, and the black steps in the last panel are the band on the bank.

### Start

From en's rise with vdd within its range, from cold, from the latched state and from power-down, no output makes a runt (a swing that crosses 0.3 or 0.7 of vdd and turns back before reaching the other level) or a pulse shorter than 40% of the settled period. The first rises come in phase order in the cases that the rows run: one start from cold and one from the latch on nominal devices, and the restart from sleep with en falling at a single phase of clk0, and the rearm after a stop that en ends before sleep. At slow, clk0's buffer can be released one period after its turn, after a restart from sleep (depending on when en fell) and from cold under mismatch. clk0 then starts after the other three phases. Each output is held while kick is high and released through its own two hold flip-flops, clocked by its first stage, at the start of a low half about two and a half cycles after kick falls. The first cycles still run fast, because the restart boost leaves the mirror gate a little below its operating point and the mirror's input diode restores it over about 2 ns, so the narrowest pulse is one of the first after the release.

| Figure | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Narrowest pulse after en rises, from cold and from the latch, share of the settled period | at least 40% | 44.6% | 45.1% | 43.2% | startup bench |
| Runts after en rises, from cold and from the latch | none | 0 | 0 | 0 | startup bench |
| First rises in phase order, from cold and from the latch on nominal devices | yes | yes | yes | yes | startup bench |
| Narrowest pulse with en tied high while vdd ramps from 0 in 2 ns | at least 40% | 45.6% | 46.9% | 44.7% | startup bench |
| Runts with en tied high while vdd ramps, against the supply of the moment | none | 0 | 0 | 0 | startup bench |
| First rises in phase order while vdd ramps from 0 in 2 ns | yes | yes | yes | yes | startup bench |
| vring on band 15 through a vctrl step from 0.9 to 0.5 V, less kick's threshold | at least 0 V | 0.356 V | 0.354 V | 0.381 V | kick bench |

Figures of the sign-off run (band 1000 and vctrl 0.7 V in the startup bench, extracted core). With vdd ramping under en, the levels of a runt are read against the supply of the moment. kick follows vdd up at power-up through a 60 fF capacitor, so with en already high the holds are set and fdiv is held low until vring is up, for the 2 ns ramp that the rows run. A slower ramp no longer lifts kick, and the holds are released while vdd is far below its range: with en tied high and vdd ramping from 0 in 100 ns, every output makes a runt at its release, and the narrowest pulse is well under 40% of the settled period, at typical and at fast. en should therefore be held low until vdd is within 1.08 to 1.32 V. The start time counts from en's rise with vdd within its range. With en tied high, the start at slow takes longer than 5 ns from vdd reaching its final value. kick's threshold on vring is 0.422, 0.452 and 0.352 V at typical, slow and fast, and it never rises on a running ring.

### Forced band

band_force passes through the same two-flop synchroniser as rst_n and en. Its rise takes effect at the third clk_ref edge: a search in progress stops, band takes band_in and done rises. While forced, band follows band_in at each clk_ref edge. band_in has no synchroniser, so it should be set before band_force rises, and a change that lands on a clk_ref edge can show a mix of old and new bits for one reference period. The fall of band_force starts a fresh search on band 1000 with the timing of a reset release, done rising 21 reference periods later. rst_n low overrides a forced band at once, and en low two clk_ref edges after it falls: band returns to 1000 and done falls. The analog blocks need nothing for this mode.

## Performance

Every row of the specification, at the three corners of the sign-off run: typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs). "Extracted" means the drawn core's extracted netlist with the V-to-I, buffers and prescaler as schematics.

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

"Extracted" rows hold the drawn core's extracted netlist with the other blocks as schematics. The figures come from the clean-clone run of .ci/run described in the README, and the last row from signoff/schematic.toml in the same run, on the schematic. Figures of the rows at typical alone are left empty at the other corners, and the mismatch row runs at typical. The logic and flow rows have no analog corner (the flow times its own slow and fast Liberty). The phase-noise row is a stretch row and an estimate (see Phase noise). The phase-order rows cover one start from cold and one from the latch on nominal devices, the restart from sleep with en falling at a single phase of clk0 and the rearm before sleep, and at slow clk0 can start one period late outside these cases (see Start). The supply rows cover the analog blocks alone (see Supply current).

![band curves](img/bands.png)

Band curves at the three corners (bands bench, sign-off run, extracted). Each line is one band, measured at clk0 in one transient for each vctrl level, with the bands stepped through the kit buffers and each window starting 1.5 ns after the band change. The dashed line is 2.0 GHz.

![start-up](img/startup.png)

Start-up at typical from the forced latch and from cold (startup bench, sign-off run, extracted). The plots in this datasheet are generated by doc/plots.py from the sign-off run's waveforms and logs.

## Design figures

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Frequency at band 8 and 0.7 V | 1.960 GHz | 1.487 GHz | 2.444 GHz | bands bench |
| Band ratio f(band 0) / f(band 15) at 0.7 V | 1.69 | 1.77 | 1.60 | bands bench |
| Band chosen by the search | 6 | 0 | 15 | system bench |
| f(0.7 V) / f(0.5 V) on the chosen band | 1.50 | 1.53 | 1.39 | system bench |
| f(0.9 V) / f(0.7 V) on the chosen band | 1.27 | 1.17 | 1.26 | system bench |
| Highest frequency during the search | 2.24 GHz (band 4) | 1.995 GHz (band 1) | 2.44 GHz (band 8) | bands bench at 0.7 V, the search's trial bands |
| Tuning gain at 0.7 V on the band nearest 2.0 GHz | 3.06 GHz/V | 2.61 GHz/V | 2.72 GHz/V | bands bench |
| vring at vctrl 0.9 V on the chosen band | 0.972 V | 0.956 V | 0.933 V | system bench |
| done after en (rst_n released at 25 ns) | 250.1 ns | 250.1 ns | 250.1 ns | system bench |

Every figure in the table comes from the sign-off run on the extracted core. The highest frequency during the search is the fastest of the four trial bands on the band table at 0.7 V.

The bank and the ring were sized so that band 0 at slow keeps a margin above the range_high limit once drawn. The power-down circuits in the buffers added load and took band 0 at slow from 2.59 to 2.49 GHz at vctrl 0.9 V, and the V-to-I's wider cascode bias to 2.47 GHz, a margin of 12% over 2.2 GHz (bands bench, sign-off runs before and after). The ring devices are 4/3 of the first cut's and the band switches half as wide (0.6u a unit). The V-to-I's mirror runs at a ratio of 6.6 with its pair at 0.2u (140u to 925u), which keeps the output device's W/L of the earlier 600u at 0.13u and halves the input side's share of the rail noise (see the note on V-to-I noise). At slow the rail sits near 0.96 V at vctrl 0.9 V, which leaves the cascoded mirror about 0.12 V against the 0.25 V that it needs to stay saturated, so the rail current there follows the output pair's W/L and the upper tuning ratio is compressed. With the cascode bias raised for a stiffer V-to-I, the ratio at slow fell from 1.21 to 1.17, under the plan's 1.2, and the search at slow ends on band 0, where 2.0 GHz is still captured with 467 MHz to spare.

The frequency spread at a fixed band is wider than the band ratio at each corner, so the search ends at or next to the first band at slow and on the last band at fast. Both still capture 2.0 GHz with margin, because the chosen band's tuning range covers the rest. The prescaler, driven through a buffer, divides correctly at 3.0 GHz at slow and at 6.5 GHz at fast (prescaler_div block deck with fhigh set), well above the highest search frequency of each corner.

## Real-number model

rtl/sq_ring_model.sv models the ring and the prescaler for the logic benches:

f = I(vctrl) / (k (C0 + b Cu)), with I(vctrl) = I07 + S (vctrl - 0.7) + Q (vctrl - 0.7)^2 and k = K (I / I07)^a, and fdiv = f / 4.

b is the band code weighted 1, 2, 4 and 8. The swing factor k grows slowly with the rail current because the ring's rail voltage, and with it the charge per cycle, rises with the current. The model bench (benches/model.py) fits it at each corner from two transients of the whole chain, band 0 and band 15, each with vctrl held at 0.7 V and then stepped to 0.9 and 0.5 V, with the ring's rail current read through a 0 V source between the V-to-I and the core. Frequency and current fix only the products k C0 and k Cu, so Cu is set to the drawn unit's 8.64 fF (2.4 by 2.4 um at 1.5 fF/um2) and k carries the corner's capacitance. The bench then finds the band that the transistors choose, by successive approximation at 0.7 V with the ideal rule (the slowest band at or above 2.0 GHz), and compares the model with the transistors on that band and its two neighbours. The mid bands are never fitted, so they test the binary weighting.

| Parameter | typ | slow | fast |
|---|---|---|---|
| I07 (uA) | 2180 | 1673 | 2640 |
| S (uA/V) | 4515 | 2824 | 5189 |
| Q (uA/V2) | -197.7 | -3896 | 1872 |
| K (V) | 4.315 | 4.717 | 3.799 |
| a | 0.2738 | 0.2431 | 0.3163 |
| C0 (fF) | 188.9 | 168.4 | 217.1 |
| Cu (fF) | 8.64 | 8.64 | 8.64 |

Fitted parameters at each corner (model bench, sign-off run, extracted). S and Q describe the V-to-I's transfer as the ring loads it, and a comes from the 0.5 and 0.9 V levels of both fitted bands.

| Corner | Band chosen (transistors) | Band chosen (model with band_search) | Band | Transistors (GHz) | Model (GHz) | Error |
|---|---|---|---|---|---|---|
| typ | 7 | 7 | 6 | 2.0775 | 2.0985 | +1.01% |
| typ | 7 | 7 | 7 | 2.0184 | 2.0258 | +0.37% |
| typ | 7 | 7 | 8 | 1.9487 | 1.9580 | +0.47% |
| slow | 0 | 0 | 0 | 2.1062 | 2.1062 | +0.00% |
| slow | 0 | 0 | 1 | 1.9966 | 2.0034 | +0.34% |
| fast | 15 | 15 | 14 | 2.0469 | 2.0561 | +0.45% |
| fast | 15 | 15 | 15 | 2.0049 | 2.0049 | +0.00% |

Agreement at vctrl 0.7 V on the band that the transistors choose and its neighbours (model bench, sign-off run, extracted), against the 3% limit. The fitted bands agree by construction. At 0.5 and 0.9 V on the fitted bands the model reads 0.3% to 1.5% high at typical. At every corner the model with band_search in Icarus and the model bench's ideal rule choose the same band. The system bench's search chose the same band at slow and fast, and band 6 at typical, because band 7 runs within one count step above 2.0 GHz and read under 41 edges in its window there.

![model against transistors](img/model.png)

The model at 0.7 V against the transistors at each corner (model bench, sign-off run, extracted). Red circles are the model bench's own transient runs, grey dots the bands bench, which measures after a band step inside one transient and reads up to about 1% lower.

## Phase noise

| Figure | typ | slow | fast |
|---|---|---|---|
| Phase noise at 4 MHz (dBc/Hz) | -97.85 | -98.57 | -98.48 |
| ring devices part (dBc/Hz) | -109.87 | -109.46 | -108.70 |
| V-to-I part (dBc/Hz) | -98.13 | -98.94 | -98.92 |
| ring devices, thermal (dBc/Hz) | -112.92 | -112.63 | -112.09 |
| ring devices, flicker (dBc/Hz) | -112.85 | -112.32 | -111.36 |
| V-to-I output noise at 4 MHz (pA/rtHz) | 107.11 | 88.66 | 121.95 |
| df/dI (GHz/mA) | 0.6768 | 0.8686 | 0.5335 |
| rail current (mA) | 2.1450 | 1.6666 | 2.6235 |
| supply current (mA) | 3.7488 | 2.9942 | 4.8219 |
| frequency (GHz) | 1.9934 | 1.9932 | 1.9981 |
| ISF rms (mrad/fC) | 4.0534 | 4.7987 | 3.4963 |
| figure of merit (dB) | 145.27 | 147.43 | 144.41 |

Estimate at each corner on the chain trimmed to 2.000 GHz (pnoise bench, sign-off run, extracted core, schematic V-to-I). The V-to-I's part decides the total at every corner, and the ring devices lie 9.8 to 11.7 dB lower, so the project's stretch row for the V-to-I's part at or below the ring devices' part is missed (see Supply pushing). The supply current here includes the whole IP at the trimmed point.

The figure is an estimate from .noise densities through the impulse sensitivity function, not a periodic noise analysis, since ngspice has none and its devices are silent in transient. The impulse sensitivity function of p0 is measured by injected charge (2 fC of each sign at 24 phases of the trimmed 2.000 GHz cycle), and stands for the four nodes by the ring's quadrature symmetry. The ring devices' noise comes from .noise at 4 MHz at 48 instants of the cycle with the ring nodes and vring held at their transient voltages, and the V-to-I's from .noise of sq_vtoi at its running rail voltage, through the ring's measured frequency sensitivity to rail current. The buffers' noise and the noise of the 50 ohm vctrl source and of the 20 uA bias are not included. The method and the trade that quietened the V-to-I are in the note on V-to-I noise.

The figure of merit is -L + 20 log10(f0/df) - 10 log10(P/1 mW) with P the whole IP's supply power. The sub-feedback quadrature ring paper (A voltage-controlled quadrature ring oscillator with interpolating inverters and a sub-feedback loop in 0.18 um CMOS, section III) gives the same figure with the opposite sign as -156.1 dBc/Hz, for its ring alone.

## Supply pushing

The ring runs from the V-to-I's output current alone, so the frequency follows vdd mainly through that current. The V-to-I is a wide-swing cascoded PMOS mirror of ratio 6.6. Its cascode bias (vcas, 0.51 V at typical) leaves each mirror device about 0.16 V, so both cascodes run saturated at typical and fast and the output conductance at the running rail is 0.37 mS. At slow the rail sits within 0.17 V of vdd at vctrl 0.7 V, the output pair runs in triode as the range at slow requires, and the conductance is 1.88 mS.

| Figure | typ | slow | fast |
|---|---|---|---|
| Band chosen at 0.7 V by the bench's search | 7 | 1 | 15 |
| Frequency at vdd - 50 mV, vdd, vdd + 50 mV (GHz) | 2.0090, 2.0302, 2.0463 | 1.9000, 2.0013, 2.0603 | 2.0187, 2.0282, 2.0366 |
| Pushing (%/V) | 18.41 | 80.08 | 8.83 |
| Pushing (MHz/V) | 374 | 1603 | 179 |
| Pushing below and above vdd (%/V) | 20.95, 15.86 | 101.2, 59.0 | 9.32, 8.34 |
| Mean rail (V) | 0.893 | 0.912 | 0.843 |
| V-to-I current at that rail (mA) | 2.199 | 1.674 | 2.680 |
| V-to-I output conductance at that rail (mS) | 0.370 | 1.883 | 0.172 |

Figures of the pushing bench in the sign-off run (extracted core, schematic V-to-I). Three copies of the IP run from the operating point at vctrl 0.7 V, at vdd and 50 mV either side, each with its own bias, en and band buffers. The band comes from a successive-approximation search in the same transient with the ideal rule (the slowest band at or above 2.0 GHz), read on the middle copy over four periods from 1.5 ns after each trial band is switched in, and the pushing is read in the trial that ran the chosen band. A fourth V-to-I with its rail forced to the middle copy's mean rail gives the output conductance from two operating points 10 mV apart. The project's stretch row of 10 %/V is met at fast only. With the first cascode bias (xpcb 6u) the cascodes ran in triode at typical, and the same bench gave 33.6, 74.4 and 15.9 %/V and 0.98, 1.81 and 0.49 mS.

About half of the pushing at typical comes from the input branches, not the output. Their drains follow vdd, and their output conductance (xnt 12u at 0.5 um and xnf) reaches the rail multiplied by the mirror ratio: with the rail held, the V-to-I's current moves by 0.78 mS times dVdd, of which 0.37 mS is the output conductance (operating points of sq_vtoi alone at typical, a run outside CI). A regulated output cascode was built and measured, and took the output conductance to 0.022 mS at typical but the pushing only to 16.0 %/V, while its amplifier's noise raised the V-to-I's part of the phase noise by 3.6 dB and the start at slow took 5.5 ns, so it was left out. The three attempts and their figures are in the note on supply pushing.

## Supply current

At 2.0 GHz and typical the IP draws at most 3.948 mA, the 20 uA of ibias included, against the 4.0 mA limit (supply_search row, signoff/schematic.toml, schematic). The figure is the worst over the bands where band_search can end, each trimmed to 2.000 GHz within 0.1%: band 9 at vctrl 0.686 V, the slowest band at or above 2.0 GHz, and band 8 at 0.665 V, which draws 3.829 mA. A slower band needs more ring current for the same frequency, because the current at a given frequency follows the node capacitance, so the search never ending below 2.0 GHz keeps the current within the limit. The supply bench runs each band from the operating point with en high, with fdiv driving two kit flip-flops' clock pins and 5 fF of wire from a supply of their own, and averages the current from vdd over whole clk0 periods from 2 to 6 ns. The figure covers the analog blocks. band_search's current is not included, and its two counters stay clocked by fdiv after done (500 MHz with the ring at 2.0 GHz). The supply_current row of the Performance table is the tuned bench's reading on the extracted core, from vdd alone, on the slowest band at or above 2.0 GHz.

| Part | Current | Source |
|---|---|---|
| Ring, through vring | 2.15 mA | pnoise bench at typical, sign-off run, band 7 trimmed to 2.000 GHz, a 0 V source in the rail |
| V-to-I (input branch, cascode bias, enable, sleep timer and kick) | 0.48 mA, and the 20 uA of ibias | operating point of sq_vtoi alone at typical, vctrl 0.696 V, rail held at 0.888 V, a run outside CI |
| Four buffers, hold flip-flops included | 0.94 mA before the start sequences | outbuf_tran block deck, not rerun |
| Prescaler and its three dummy loads | 0.11 mA | prescaler_div and preload_match block decks |

The mirror's ratio of 6.6 costs about 0.16 mA of input current over the earlier ratio of 13.3, for about 4 dB less phase noise. The row is set at typical alone. At the fast corner the same point draws 4.80 mA (tuned bench, sign-off run). The earlier revision drew 4.47 mA at the fast and cold crossing with wcs passives, which was not rerun.

## Matching

The worst adjacent-phase error over the 30 fixed-seed mismatch samples at typical is 5.06 degrees (sample 2), against 6 degrees (tuned bench, sign-off run, extracted). The mean is 2.17 degrees and the standard deviation 1.00 degrees, and the next worst sample gives 3.85 degrees. Each sample runs at the typical trim (band 7, vctrl 0.6968 V) in place of a trim of its own, and its phase is measured in degrees of its own period. The samples then run from 1.983 to 2.050 GHz (mean 2.010 GHz). The mean frequency has a row of its own, which fails when the typed trim no longer fits the design.

The buffers carry three quarters of the phase variance: the threshold of the first stage's nmos about half of their part, because its offset becomes a time offset on the slow input slope, and the gate lengths of xmp2 and xmp1 about 41%, because the kit draws one length for all the fingers of an instance (see the note on the mismatch draw). The buffers' inverters and head are therefore written as pairs of fingers, each pair its own instance, as the drawn block will list each finger. Every device added to sq_outbuf redraws every sample: the revision before this one gave 5.91 degrees at worst, and a run of this one with two devices fewer in the start sequence 3.97 degrees. 100 samples on another seed give a worst of 4.25 degrees, mean 2.11 and deviation 0.77 degrees (outside CI). The design's own budget of 4.5 degrees on the worst of the row's 30 samples is not met in this revision and stands in signoff/pending.

![mismatch samples](img/mismatch.png)

## Layout

![core layout](img/core_layout.png)

sq_core measures 58.80 by 59.79 um. Four identical slices, placed by translation so that every gate runs in the same direction, sit in a row under a Metal3 bus of the ring nodes with a vss track between every two node tracks. Each slice carries its capacitor array, ringed by dummy units, below its band switches and N devices, and its P devices above the bus. The image is generated by doc/layout_image.py from build/gds/sq_core.gds.

| Extracted node capacitance | p0 | p90 | p180 | p270 |
|---|---|---|---|---|
| Wiring, whole node (fF) | 30.70 | 30.71 | 30.76 | 30.63 |
| Largest coupling to another ring node (fF) | 0.75 | 0.75 | 0.75 | 0.75 |

The figures are sums of Magic's extracted capacitances for each node (`signoff extract signoff/core.toml sq_core`), and the note on the drawn core splits them by cause. The core alone passes the kit's DRC and LVS in signoff/core.toml, and its adjacent-phase error at the ring nodes is 0.0139, 0.0207 and 0.0127 degrees at typical, slow and fast against 3 degrees (core_phase row, signoff run of signoff/core.toml, extracted).

## Crossings

The stop and the start are rows at two crossings of the corners in the sign-off run, in a configuration of their own (signoff/crossings.toml): ff, 1.08 V, 105 C with bcs passives at vctrl 0.5 and 0.9 V, and ss, 1.08 V, 0 C with bcs passives at vctrl 0.9 V, both on band 8, where the stop missed before the second hold flip-flop. Their figures are in the table of the Modes section. They stand apart from signoff/susquad.toml, whose locked rows would otherwise all run at the crossings too. The powerdown bench was also swept over the seven corners and crossings with `make stop-sweep` (see Modes and the note on the stop at a corner crossing). `make crossings` was not rerun whole on this revision, so the tables below describe earlier ones. With the 41-edge search, the system bench alone was run once at the four crossings, outside CI (`signoff sim benches/crossings.toml system --corner slow_hot,fast_low,slow_bcs,fast_wcs --samples 0`, extracted core): the search ended on bands 0, 13, 1 and 10 at ss, 1.08 V, 105 C, wcs, at ff, 1.08 V, 105 C, bcs, at ss, 1.08 V, 0 C, bcs and at ff, 1.32 V, 105 C, wcs, and 2.0 GHz was captured with 441, 380, 437 and 511 MHz to spare.

The corners were also crossed once, outside CI, with `make crossings` (benches/crossings.toml, the startup, system, bands, tuned and buffer_loop benches without mismatch samples, extracted core), after the change to the V-to-I's mirror and before the power-down circuits were added. That run was not repeated on the present revision, so the table below describes the earlier one. Every row with all corners in its scope is met at every crossing. The supply current row is set at typical alone, so its miss at fast with wcs passives (4.47 mA against 4.0 mA), which fails `make crossings`, is outside the row and is given for reference.

| Crossing | Start-up | Band chosen | f(0.5 V) | f(0.7 V) | f(0.9 V) | Capture | Phase error | Lowest | Highest | Overlap | Buffer margin | Supply |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 105 C, passives wcs | 2.16 ns | 1 | 1.466 GHz | 2.038 GHz | 2.425 GHz | 425 MHz | 0.079 deg | 0.87 GHz | 2.55 GHz | 795% | 82.5 deg | 2.87 mA |
| ff, 1.08 V, 105 C, passives bcs | 1.32 ns | 14 | 1.483 GHz | 1.999 GHz | 2.414 GHz | 414 MHz | 0.013 deg | 1.45 GHz | 3.73 GHz | 944% | 78.0 deg | 3.97 mA |
| ss, 1.08 V, 0 C, passives bcs | 2.04 ns | 2 | 1.297 GHz | 2.021 GHz | 2.457 GHz | 457 MHz | 0.041 deg | 0.86 GHz | 2.68 GHz | 1129% | 65.3 deg | 2.94 mA |
| ff, 1.32 V, 105 C, passives wcs | 1.51 ns | 11 | 1.512 GHz | 2.036 GHz | 2.533 GHz | 488 MHz | 0.021 deg | 1.35 GHz | 3.86 GHz | 887% | 79.1 deg | 4.47 mA |

Start-up, phase error, lowest and highest frequency, overlap, buffer margin and supply come from the startup, tuned, bands and buffer_loop benches, and the band and the three frequencies from the system bench, whose search ran 25 ns after en. The duty cycle stayed within 49.94% and 50.12%.

The power-down circuits were crossed the same way once, outside CI (`signoff sim benches/crossings.toml startup poweroff powerdown buffer_loop --corner slow_hot,fast_low,slow_bcs,fast_wcs --samples 0`, extracted core). Every project row of the power-down is met at every crossing. The 1 uA current row is set at typical alone, and the crossings at fast give 2.08 and 2.33 uA against it, for reference.

| Crossing | Start-up | Current, en low | Narrowest pulse | Stop | Restart | Buffer margin |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 105 C, passives wcs | 2.48 ns | 0.141 uA | 49.3% | 3.60 ns | 2.75 ns | 71.1 deg |
| ff, 1.08 V, 105 C, passives bcs | 1.57 ns | 2.08 uA | 49.7% | 2.15 ns | 1.52 ns | 73.8 deg |
| ss, 1.08 V, 0 C, passives bcs | 2.85 ns | 0.003 uA | 48.2% | 3.61 ns | 2.70 ns | 68.9 deg |
| ff, 1.32 V, 105 C, passives wcs | 1.45 ns | 2.33 uA | 49.6% | 2.20 ns | 0.74 ns | 77.1 deg |


The stiffer V-to-I and the hold latch's keeper of this revision were crossed once more, outside CI (`signoff sim benches/crossings.toml startup powerdown pushing kick --corner slow_hot,fast_low,slow_bcs,fast_wcs --samples 0`, extracted core). The stop misses its row at ff, 1.08 V and 105 C: an output's last pulse before its hold is 5.3% of the period, and the fifth copy's fdiv makes a runt when en rises again. The revision before gave 47.4% there but 28.3% at ss, 1.08 V and 0 C with bcs passives, and the landed design before the V-to-I change 2.1% at that crossing (the same bench, also outside CI). At ff and 1.08 V the outputs show one output's last pulse cut at both ends as its hold arrives, which points to the stop's first latch setting late when fdiv's hold comes near that output's falling edge. The latch's inner nodes were not traced at the crossing. A trial with every device of the first latch doubled cleared ff at 1.08 V (48.4%) but gave 33.5% at ss, 0 C, bcs. The case is not mended and stands in signoff/pending (see the design review, DR31).

| Crossing | Start-up | Narrowest start pulse | Ramp pulse | Restart | Restart pulse | Restart runts | Stop pulse | Stop | Band | Pushing | V-to-I output | kick margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 105 C, passives wcs | 3.79 ns | 44.9% | 48.0% | 3.30 ns | 44.4% | 0 | 47.6% | 3.44 ns | 1 | 75.9 %/V | 1.97 mS | 0.403 V |
| ff, 1.08 V, 105 C, passives bcs | 2.41 ns | 44.9% | 46.4% | 2.14 ns | 44.7% | 1 | 5.3% | 2.39 ns | 13 | 39.4 %/V | 1.14 mS | 0.405 V |
| ss, 1.08 V, 0 C, passives bcs | 3.88 ns | 43.8% | 47.9% | 3.25 ns | 41.0% | 0 | 41.0% | 3.42 ns | 2 | 92.8 %/V | 2.52 mS | 0.358 V |
| ff, 1.32 V, 105 C, passives wcs | 2.03 ns | 40.5% | 43.3% | 1.71 ns | 41.0% | 0 | 48.5% | 2.06 ns | 10 | 7.9 %/V | 0.14 mS | 0.371 V |
