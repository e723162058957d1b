# Susquad

Susquad is a 2.0 GHz four-phase clock source for IHP SG13G2, built on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 105 C. Its oscillator is a sub-feedback quadrature ring: four current-starved inverters form the main loop, and each node is also driven by an inverter from the opposite-phase node, which breaks the even ring's latch and shortens the stage delay. A V-to-I sets the ring's rail current from vctrl, a 4-bit cap_cmim bank on every node selects the band, and a successive-approximation search in SystemVerilog picks the band at start-up with vctrl held at 0.7 V. Four AC-coupled buffers restore full swing, and a TSPC prescaler divides clk0 by 4 for the search counter and the later PLL divider.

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
   clk_ref 100 MHz, rst_n, en ----> band_search (rtl/) <----------+
                                        |----> b[3:0], done
```

## Results

sq_core is drawn (layout/sq_core.py) and every bench simulates its extracted netlist. sq_vtoi, sq_outbuf, sq_prescaler and sq_preload are still schematics, with junction areas and the kit's devices. The figures below come from one whole `signoff run signoff/susquad.toml` on the extracted core, made by .ci/run in a clean clone (1608 s for the build, the tests and both configurations on 8 cores), at the typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs) corners. [doc/datasheet.md](doc/datasheet.md) has the curves and the design figures behind them.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Capture after the search, min(2000 - f(0.5 V), f(0.9 V) - 2000) | at least 0 MHz | 575 | 521 | 419 |
| Band chosen by the search | | 7 | 0 | 15 |
| Start-up to 90% swing, worse of cold and latched | at most 5 ns | 2.68 | 3.69 | 1.81 |
| Adjacent-phase error at 2.000 GHz | at most 3 deg | 0.03 | 0.07 | 0.01 |
| Adjacent-phase error, worst of 30 mismatch samples | at most 6 deg | 3.42 | | |
| Buffered duty cycle, worst phase | 47 to 53% | 49.95 to 49.97 | 50.02 to 50.09 | 50.06 to 50.07 |
| Lowest frequency of the bands (vctrl 0.5 V) | at most 1.8 GHz | 1.09 | 0.75 | 1.58 |
| Highest frequency of the bands (vctrl 0.9 V) | at least 2.2 GHz | 3.40 | 2.52 | 4.11 |
| Band overlap, share of the band step | at least 30% | 1086 | 959 | 991 |
| Supply current at 2.000 GHz | at most 4.0 mA | 3.39 | | |
| Self-bias loop phase margin of the buffer | at least 45 deg | 78.6 | 70.7 | 78.2 |
| Search after rst_n released 300 ns before en (own row, behavioural ring) | band 5 | 5 | | |
| Tuning gain at 0.7 V (stretch, spread under 2:1) | | 2.97 GHz/V | 2.96 GHz/V | 2.55 GHz/V |

The core alone has its own configuration, signoff/core.toml, which passes the kit's DRC, LVS against spice/sq_core.spice, and its phase row: 0.019, 0.036 and 0.013 degrees of adjacent-phase error at the ring nodes at typical, slow and fast, against 3 degrees. The project's own script also measures LU.b and the wide-line spacing rules on the core's GDS (`make rules`).

The model agreement, the logic bench and reset test, the flow's slack and routing, and the phase-noise estimate are not built yet. They stand in [signoff/pending](signoff/pending) with two of the four planted faults, so the sign-off verdict is SIGNOFF OPEN and not SIGNOFF PASS.

## Running

The project needs the tools of the chip machine image on PATH: ngspice 45 with d_cosim and ivlng, Icarus Verilog, Yosys, Magic, Netgen, KLayout, GNU make, Python 3 with pip, and `signoff`, the project's sign-off command, with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.

```
make system    # the whole circuit with the band search at the typical corner
make test      # the measurement package's tests
```

Both install their Python packages first. `make layout` draws the core into build/gds, `make rules` checks it against LU.b and the wide-line spacing rules, `make signoff` runs both sign-off configurations, and `make crossings` runs the sign-off benches at the four corner crossings. `.ci/run` builds everything from source, runs the tests, the layout rules and every configuration in signoff/, and prints the open items and its own time.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file (sq_core, sq_vtoi, sq_outbuf, sq_prescaler, sq_preload) and the assembly susquad.spice that the decks include |
| rtl/ | band_search and its wrapper for d_cosim |
| layout/ | the core's layout script and the kit-cell generator it calls |
| benches/ | the sign-off decks and their measurement scripts, the trim search (tuned.py), block decks (blocks/) and the logic demonstration (cosim/) |
| python/susquad/ | frequency, phase, duty, settling, capture and band-table measurements, and the layout rule script |
| sizing/ | device and inverter tables from ngspice sweeps, and the script that makes them |
| signoff/ | the sign-off configurations (susquad.toml, core.toml), the locked limits and the open items |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest tests, their inputs (cases/) and the planted faults (faults/) |
