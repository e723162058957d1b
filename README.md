# Susquad

Susquad is a 2.0 GHz four-phase clock source for IHP SG13G2, built on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 105 C. Its oscillator is a sub-feedback quadrature ring: four current-starved inverters form the main loop, and each node is also driven by an inverter from the opposite-phase node, which breaks the even ring's latch and shortens the stage delay. A V-to-I sets the ring's rail current from vctrl, a 4-bit cap_cmim bank on every node selects the band, and a successive-approximation search in SystemVerilog picks the band at start-up with vctrl held at 0.7 V. Four AC-coupled buffers restore full swing, and a TSPC prescaler divides clk0 by 4 for the search counter and the later PLL divider.

```
   ibias 20 uA   vctrl                      en
        |          |                         |
   +----v----------v----+  vring, kick  +----v---------------------+
   | sq_vtoi            |-------------->| sq_core                  |
   | fixed + tuning     |               | X1..X4, f1..f4, kick     |
   | cascoded mirror x10|               | 4-bit bank on each node  |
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

Every figure below is from the schematic (junction areas and estimated wire loads, no layout yet), from one whole `signoff run signoff/susquad.toml` (a run of .ci/run in a clean clone) at the typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 105 C, passives bcs) corners. [doc/datasheet.md](doc/datasheet.md) has the curves and the design figures behind them.

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Capture after the search, min(2000 - f(0.5 V), f(0.9 V) - 2000) | at least 0 MHz | 548 | 411 | 509 |
| Band chosen by the search | | 5 | 0 | 11 |
| Start-up to 90% swing, worse of cold and latched | at most 5 ns | 2.45 | 3.28 | 1.90 |
| Adjacent-phase error at 2.000 GHz | at most 3 deg | 0.03 | 0.07 | 0.01 |
| Adjacent-phase error, worst of 30 mismatch samples | at most 6 deg | 4.32 | | |
| Buffered duty cycle, worst phase | 47 to 53% | 50.20 | 50.35 | 50.24 |
| Lowest frequency of the bands (vctrl 0.5 V) | at most 1.8 GHz | 0.95 | 0.67 | 1.30 |
| Highest frequency of the bands (vctrl 0.9 V) | at least 2.2 GHz | 3.33 | 2.42 | 3.95 |
| Band overlap, share of the band step | at least 30% | 852 | 652 | 915 |
| Supply current at 2.000 GHz | at most 4.0 mA | 2.77 | | |
| Self-bias loop phase margin of the buffer | at least 45 deg | 78.6 | 70.7 | 78.2 |
| Search after rst_n released 300 ns before en (own row, behavioural ring) | band 5 | 5 | | |
| Tuning gain at 0.7 V (stretch, spread under 2:1) | | 2.75 GHz/V | 2.39 GHz/V | 2.58 GHz/V |

The model agreement, the logic bench and reset test, the flow's slack and routing, and the phase-noise estimate are not built yet. They stand in [signoff/pending](signoff/pending) with the drawn core and three of the four planted faults, so the sign-off verdict is SIGNOFF OPEN and not SIGNOFF PASS. The thinnest margin is at the slow corner, where band 0 runs only 3% above 2.0 GHz at vctrl 0.7 V (see doc/datasheet.md).

## Running

The project needs the tools of the chip machine image on PATH: ngspice 45 with d_cosim and ivlng, Icarus Verilog, Yosys, GNU make, Python 3 with pip, and `signoff`, the project's sign-off command, with the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off.

```
make system    # the whole circuit with the band search at the typical corner
make test      # the measurement package's tests
```

Both install their Python packages first. `make signoff` runs every bench at every corner, with the mismatch samples and the planted fault, in about 13 minutes on 8 cores, and `make crossings` runs the start-up and system benches at the four corner crossings. `.ci/run` builds everything from source, runs the tests and the whole sign-off, and prints the open items.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file (sq_core, sq_vtoi, sq_outbuf, sq_prescaler, sq_preload) and the assembly susquad.spice that the decks include |
| rtl/ | band_search and its wrapper for d_cosim |
| benches/ | the sign-off decks and their measurement scripts, the trim search (tuned.py), block decks (blocks/) and the logic demonstration (cosim/) |
| python/susquad/ | frequency, phase, duty, settling, capture and band-table measurements |
| sizing/ | device and inverter tables from ngspice sweeps, and the script that makes them |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest tests, their inputs (cases/) and the planted faults (faults/) |
