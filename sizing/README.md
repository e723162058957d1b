# Device tables

The circuits are sized from small tables of the kit's sg13_lv_nmos and sg13_lv_pmos, built by `devtables.py` from ngspice operating points and transients. Every table in `tables/` is generated and must not be edited by hand. Its first line says so.

## Tables

| File | Contents |
|---|---|
| `nmos_typ.csv`, `pmos_typ.csv` | ID/W (uA/um), gm/ID (1/V), gds/ID (1/V), fT (GHz) and total gate capacitance per gate area (fF/um2) against Vgs from 0 to 1.3 V, for L = 0.13, 0.2, 0.3 and 0.5 um at Vds = 0.6 V, tt, 27 C |
| `nmos_slow.csv`, `pmos_slow.csv` | the same at ss, 0 C |
| `nmos_fast.csv`, `pmos_fast.csv` | the same at ff, 105 C |
| `cgg.csv` | gate capacitance per gate area and per gate width at Vds = 0 with the device off (Vgs = 0) and on (Vgs = 1.2 V), and in saturation (Vgs = Vds = 0.6 V), for each corner and length |
| `inv_delay.csv` | inverter propagation delays (tphl, tplh and their mean, in ps) at L = 0.13 um against supply (0.6 to 1.32 V), N width (0.3, 0.6, 1.2 um) and P/N width ratio (0.75 to 4), at fan-out of one and into a fixed 25 fF load, tt, 27 C |
| `inv_balance.csv` | the P/N ratio at which rising and falling delays are equal, for N = 0.6 um, at fan-out of one and into 25 fF, against supply, at each corner |

PMOS voltages and currents are given as magnitudes. Gate capacitance is the model's intrinsic cgg plus both overlap terms (cgsol and cgdol), which together match the gate current of a small-signal .ac run. At L = 0.13 um the overlap terms make up more than half of it, so the width-based figures in `cgg.csv` are the better guide for short devices. fT is gm over 2 pi times that capacitance.

The delay tables drive each inverter from a copy of itself, so the input edge scales with the size under test. The fan-out-of-one load is one more copy, itself loaded by a fourth. An empty cell in `inv_balance.csv` means that the equal-delay ratio lies outside the swept ratios (below 0.75 for the fan-out-of-one case at the lowest supplies of the slow corner).

## Regenerating

```
python3 sizing/devtables.py --work /path/to/scratch
```

The script needs ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. It writes its decks, logs and a `.spiceinit` (one thread, the kit's OSDI models) into the scratch folder, or into a new temporary folder when `--work` is not given, and writes only the CSV files into `tables/`. It runs two ngspice processes at a time (`--jobs`) and takes under a minute. `--corners typ` limits the run to the typical corner.
