import re
import subprocess
from pathlib import Path

from . import waveform

ROOT = Path(__file__).resolve().parents[2]
TARGET_GHZ = 2.0
STEP = "5p"

DECK = """{title}
.include {header}
.include {netlist}
{assembly}

* supplies, bias and controls
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ib vdig ibias 20u
{enable}
ren en_src en 50
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 50

* band from dc through the kit buffer
{band_sources}

xip clk0 clk90 clk180 clk270 fdiv vctrl ibias en b0 b1 b2 b3 vdd 0 susquad
cl0 clk0 0 25f
cl90 clk90 0 25f
cl180 clk180 0 25f
cl270 clk270 0 25f
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {stop}n
wrdata {name}.txt {probes}
.endc
.end
"""

RAIL = "i(v.xip.vsense)"


def assembly(rail_sense=False, inside=()):
    """The top-level assembly without its includes, since the cells come from the netlist.
    Lines in inside go into the susquad subcircuit, where they reach p0 to p270 and vring."""
    lines = [line for line in (ROOT / "spice" / "susquad.spice").read_text().splitlines()
             if not line.lower().startswith(".include")]
    if rail_sense:
        # a zero-volt source between the V-to-I and the core reads the ring's own rail current
        core = [index for index, line in enumerate(lines) if line.startswith("xcore ")]
        if len(core) != 1 or " vring " not in lines[core[0]]:
            raise RuntimeError("susquad.spice: no single xcore line on vring to sense")
        lines[core[0]] = lines[core[0]].replace(" vring ", " vring_core ", 1)
        lines.insert(core[0], "vsense vring vring_core 0")
    if inside:
        ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
        if len(ends) != 1:
            raise RuntimeError("susquad.spice: no single .ends")
        lines[ends[0]:ends[0]] = list(inside)
    return "\n".join(lines)


class Chain:
    """Transient runs of the whole chain, the band from dc through the kit buffers.

    A chain starts from en's rising edge, or with running=True from the operating point
    with en high and the ring seeded by .ic, as the bands deck does. After an en edge the
    frequency at typical still falls by about 1.2% over 40 ns while vcas recovers, and from
    the operating point it holds within about 0.1% from 2 ns on.
    """

    def __init__(self, folder, header, netlist, vdd, rail_sense=False, inside=(), running=False, extra=()):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.assembly = assembly(rail_sense, inside)
        self.running = running
        self.extra = "\n".join(extra)

    def deck(self, name, band, vctrl, stop_ns, probes, step=STEP):
        sources = []
        for bit in range(4):
            level = self.vdd if (band >> bit) & 1 else 0
            sources.append(f"vb{bit} b{bit}_src 0 {level}\nxdrv{bit} b{bit} b{bit}_src vdig 0 sg13g2_buf_1")
        if isinstance(vctrl, str):
            level = vctrl
        else:
            level = f"{vctrl:.6f}"
        if self.running:
            enable = f"ven en_src 0 {self.vdd}\n.ic v(xip.p0)=0.8 v(xip.p90)=0 v(xip.p180)=0 v(xip.p270)=0.8"
        else:
            enable = f"ven en_src 0 pwl(0 0 100p {self.vdd})"
        return DECK.format(title=f"chain {name}", name=name, header=self.header, netlist=self.netlist,
                           assembly=self.assembly, vdd=self.vdd, vctrl=level, enable=enable,
                           band_sources="\n".join(sources), extra=self.extra, step=step, stop=stop_ns, probes=" ".join(probes))

    def simulate(self, name, band, vctrl, stop_ns, probes, step=STEP):
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(name, band, vctrl, stop_ns, probes, step))
        run(self.folder, name)
        return waveform.load(self.folder / f"{name}.txt", probes)


def run(folder, name):
    """Runs folder/name.sp in batch mode, and raises on any ngspice failure."""
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", line)]
    if status or problems:
        raise RuntimeError(f"{name}: ngspice failed ({status}): {problems[:2]}")


def search_band(measure, target_ghz=TARGET_GHZ):
    """Band by successive approximation with the ideal rule: a bit is kept while the
    ring runs at or above the target, which ends on the slowest such band, the slowest
    band that band_search can end on. measure(band) gives GHz at 0.7 V."""
    band = 0
    trials = {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        trials[trial] = measure(trial)
        if trials[trial] >= target_ghz:
            band = trial
    return band, trials


def trim_vctrl(measure, tolerance, target_ghz=TARGET_GHZ):
    """vctrl by secant from 0.7 and 0.75 V to the target within tolerance, at most
    eight runs. measure(step, vctrl) gives GHz."""
    points = [(0.7, measure(0, 0.7)), (0.75, measure(1, 0.75))]
    for step in range(2, 8):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - target_ghz) < tolerance * target_ghz:
            break
        if f1 == f0:
            raise RuntimeError(f"vctrl search stalled at {v1:.3f} V ({f1:.4f} GHz)")
        vnext = min(1.1, max(0.3, v1 + (target_ghz - f1) * (v1 - v0) / (f1 - f0)))
        points.append((vnext, measure(step, vnext)))
    vctrl, trimmed = points[-1]
    if abs(trimmed - target_ghz) >= tolerance * target_ghz:
        raise RuntimeError(f"vctrl did not trim to {target_ghz} GHz: {trimmed:.4f} GHz at {vctrl:.3f} V")
    return vctrl, trimmed
