import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from susquad import noise, waveform
from susquad.chain import Chain, run, search_band, trim_vctrl
from susquad.errors import MeasurementError

TOLERANCE = 0.005
TRIAL_NS = 5.0
OFFSET = 4e6
WORKERS = 3

STEADY_NS = 8.0
WINDOW = (4e-9, 8e-9)
SENSE_STEP = 0.01

INJECTIONS = 24
SPACING = 4
CHARGE = 2e-15
EDGE = 2e-12
FLAT = 6e-12
FIRST_INJECTION = 3e-9

INSTANTS = 48
SENSE_OHMS = 0.01
RAIL_STEP = 0.01

NODES = ["p0", "p90", "p180", "p270"]
STEADY_PROBES = [f"v(xip.{node})" for node in NODES] + ["v(xip.vring)", "v(xip.kick)", "i(v.xip.vsense)", "i(vdd)"]
NODE_PROBES = [f"v(xip.{node})" for node in NODES]

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])
started = time.time()


chain = Chain(folder, header, netlist, vdd, rail_sense=True, running=True)


def fail(message):
    sys.exit(f"pnoise: {message}")


def parallel(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def solver_checked(name):
    run(folder, name)
    log = (folder / f"{name}.log").read_text(errors="replace")
    # ngspice 45 refuses .noise under KLU and defaults to Sparse, but the log must say so
    if "Using SPARSE" not in log or "KLU" in log:
        raise RuntimeError(f"{name}: the noise run did not use the Sparse solver")
    return log


# band by successive approximation, two bits a round, then vctrl by secant
trials = {}


def trial(band, vctrl):
    key = (band, round(vctrl, 6))
    if key not in trials:
        name = f"trial_b{band:02d}_{vctrl:.4f}".replace(".", "p")
        time_, columns = chain.simulate(name, band, vctrl, TRIAL_NS, ["v(clk0)"])
        trials[key] = waveform.frequency(time_, columns["v(clk0)"], vdd / 2, TRIAL_NS * 1e-9 - 2.5e-9,
                                         TRIAL_NS * 1e-9) / 1e9
    return trials[key]


def prefetch(pairs):
    parallel([lambda pair=pair: trial(*pair) for pair in pairs])


try:
    prefetch([(8, 0.7), (4, 0.7), (12, 0.7)])
    upper = 8 if trials[(8, 0.7)] >= 2.0 else 0
    upper = upper | 4 if trials[(upper | 4, 0.7)] >= 2.0 else upper
    prefetch([(upper | 2, 0.7), (upper | 1, 0.7), (upper | 3, 0.7)])
    band, searched = search_band(lambda candidate: trials[(candidate, 0.7)])

    prefetch([(band, 0.7), (band, 0.75)])
    vctrl, trimmed = trim_vctrl(lambda step, level: trial(band, level), TOLERANCE)
except (RuntimeError, MeasurementError, KeyError) as error:
    fail(f"trim: {error!r}")
for candidate, found in sorted(searched.items()):
    print(f"# band {candidate:2d} at 0.7 V: {found:.4f} GHz")
print(f"band = {band}")
print(f"vctrl_trim_v = {vctrl:.4f}")


# injected charge, one run of each sign
def injection_times():
    # the period still lengthens by about 0.1% after the steady window, so the phase step
    # is set a little wide to keep the last injections from bunching short of a full cycle
    step = (SPACING + 1 / (INJECTIONS - 1)) * period_guess
    return [FIRST_INJECTION + index * step for index in range(INJECTIONS)]


def injected(sign):
    level = sign * CHARGE / (FLAT + EDGE)
    points = ["0 0"]
    for start in injection_times():
        points.append(f"{start:.6e} 0 {start + EDGE:.6e} {level:.6e} {start + EDGE + FLAT:.6e} {level:.6e} "
                      f"{start + 2 * EDGE + FLAT:.6e} 0")
    lines = ["iinject 0 p0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    stop_ns = (injection_times()[-1] + (SPACING + 0.5) * period_guess) * 1e9
    name = "inject_plus" if sign > 0 else "inject_minus"
    return Chain(folder, header, netlist, vdd, rail_sense=True, inside=lines, running=True).simulate(
        name, band, vctrl, round(stop_ns, 3), NODE_PROBES)


# noise decks
RING_DECK = """ring noise at {count} instants of the cycle
.include {header}
.include {netlist}
xcore p0 p90 p180 p270 vring kick b0 b1 b2 b3 0 sq_core
{holds}
vkick kick 0 {kick:.6f}
{bits}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0

.control
set num_threads=1
option sparse
set wr_vecnames
set wr_singlescale
{steps}
.endc
.end
"""

VTOI_DECK = """vtoi noise at the running rail
.include {header}
.include {netlist}
xvtoi vring kick vctrl ibias en sleep vdd 0 sq_vtoi
vdd vdd 0 {vdd}
ib vdd ibias 20u
ven en 0 {vdd}
vctrl vctrl_src 0 {vctrl:.6f}
rctrl vctrl_src vctrl 50 noisy=0
vrail rail 0 {rail:.6f}
rsense vring rail {sense} noisy=0
ckick kick 0 3f
csleep sleep 0 30f
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0

* the kit's rppd against a plain resistor of its dc value
iprobe 0 rp dc 200u ac 1
xrp rp 0 0 rppd w=0.5u l=2u
iplain 0 rf dc 200u ac 1
rplain rf 0 1k

.control
set num_threads=1
option sparse
set wr_vecnames
set wr_singlescale
op
let rppd_ohms = v(rp) / 200e-6
alter rplain = rppd_ohms
print rppd_ohms
print i(vrail)
alter vrail dc = {low:.6f}
op
print i(vrail)
alter vrail dc = {high:.6f}
op
print i(vrail)
alter vrail dc = {rail:.6f}
{spectra}
.endc
.end
"""


def noise_step(output, source, frequency, path, summary=True):
    # a noise run at one frequency makes only its spectrum plot, which becomes the current one
    points = f"lin 1 {frequency:.6g} {frequency:.6g}" + (" 1" if summary else "")
    return [f"noise {output} {source} {points}", f"wrdata {path} all", "destroy all"]


def steady_cycle():
    time_, columns = chain.simulate("steady", band, vctrl, STEADY_NS, STEADY_PROBES)
    p0 = columns["v(xip.p0)"]
    inside = (time_ >= WINDOW[0]) & (time_ <= WINDOW[1])
    levels = {node: 0.5 * (columns[f"v(xip.{node})"][inside].max() + columns[f"v(xip.{node})"][inside].min())
              for node in NODES}
    rises = waveform.window(waveform.crossings(time_, p0, levels["p0"], "rise"), *WINDOW)
    if len(rises) < 4:
        raise MeasurementError("too few steady cycles")
    first, last = rises[-2], rises[-1]
    period = last - first
    shifts = []
    for node in NODES:
        edges = waveform.crossings(time_, columns[f"v(xip.{node})"], levels[node], "rise")
        following = edges[edges >= first - 1e-15]
        shifts.append(((following[0] - first) / period) % 1.0)
    moments = first + numpy.arange(INSTANTS) / INSTANTS * period
    return {
        "levels": levels,
        "shifts": shifts,
        "period": period,
        "frequency": waveform.frequency(time_, p0, levels["p0"], *WINDOW),
        "voltages": {name: numpy.interp(moments, time_, columns[f"v(xip.{name})"])
                     for name in NODES + ["vring", "kick"]},
        "rail_v": mean_over(time_, columns["v(xip.vring)"], *WINDOW),
        "rail_a": mean_over(time_, columns["i(v.xip.vsense)"], *WINDOW),
        "supply_a": -mean_over(time_, columns["i(vdd)"], *WINDOW),
    }


def ring_noise(steady):
    holds = []
    for node in NODES + ["vring"]:
        holds += [f"vhold_{node} hold_{node} 0 0", f"rsense_{node} {node} hold_{node} {SENSE_OHMS} noisy=0"]
    for node in NODES:
        holds += [f"esum_{node} sum_{node} mid_{node} {node} hold_{node} 1",
                  f"erail_{node} mid_{node} 0 vring hold_vring 1"]
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(4))
    outputs = [(f"a_{node}", f"v({node},hold_{node})") for node in NODES]
    outputs += [("rail", "v(vring,hold_vring)")]
    outputs += [(f"c_{node}", f"v(sum_{node})") for node in NODES]
    steps = []
    for index in range(INSTANTS):
        for name in NODES + ["vring"]:
            steps.append(f"alter vhold_{name} dc = {steady['voltages'][name][index]:.6f}")
        for label, output in outputs:
            steps += noise_step(output, "vdummy", OFFSET, f"ring_{index:02d}_{label}.txt")
    deck = RING_DECK.format(count=INSTANTS, header=header, netlist=netlist, holds="\n".join(holds),
                            kick=float(numpy.mean(steady["voltages"]["kick"])), bits=bits, steps="\n".join(steps))
    (folder / "ring_noise.sp").write_text(deck)
    solver_checked("ring_noise")

    names, tables = None, {}
    for index in range(INSTANTS):
        for label, _ in outputs:
            path = folder / f"ring_{index:02d}_{label}.txt"
            frequency, found, values = noise.read_spectrum(path)
            if frequency != OFFSET:
                raise MeasurementError(f"{path}: frequency {frequency} Hz")
            if names is None:
                names = found
                indices, flicker, _ = noise.generators(names, values, path)
            elif found != names:
                raise MeasurementError(f"{path}: columns differ from the first instant")
            else:
                noise.generators(found, values, path)
            tables[index, label] = values[indices] / SENSE_OHMS
    into_node = numpy.array([[tables[index, f"a_{node}"] for index in range(INSTANTS)] for node in NODES])
    into_rail = numpy.array([tables[index, "rail"] for index in range(INSTANTS)])
    combined = numpy.array([[tables[index, f"c_{node}"] for index in range(INSTANTS)] for node in NODES])

    # about 170 kB a table, so only the generators are kept
    numpy.savez_compressed(folder / "ring_noise.npz", into_node=into_node, into_rail=into_rail, combined=combined,
                           flicker=flicker, names=numpy.array([names[index] for index in indices]))
    for index in range(INSTANTS):
        for label, _ in outputs:
            (folder / f"ring_{index:02d}_{label}.txt").unlink()
    return into_node, into_rail, combined, flicker


def vtoi_noise(steady):
    frequencies = [1e6, OFFSET, 1e7, 1e8]
    spectra = []
    for frequency in frequencies:
        spectra += noise_step("v(vring,rail)", "vdummy", frequency, f"vtoi_{frequency:.0e}.txt")
    spectra += noise_step("v(rp)", "iprobe", 1e8, "rppd.txt", False)
    spectra += noise_step("v(rf)", "iplain", 1e8, "plain.txt", False)
    rail = steady["rail_v"]
    deck = VTOI_DECK.format(header=header, netlist=netlist, vdd=vdd, vctrl=vctrl, rail=rail, sense=SENSE_OHMS,
                            low=rail - RAIL_STEP, high=rail + RAIL_STEP, spectra="\n".join(spectra))
    (folder / "vtoi_noise.sp").write_text(deck)
    log = solver_checked("vtoi_noise")

    currents = [float(value) for value in re.findall(r"^i\(vrail\) = (\S+)", log, re.M)]
    ohms = re.findall(r"^rppd_ohms = (\S+)", log, re.M)
    if len(currents) != 3 or len(ohms) != 1:
        raise MeasurementError("vtoi_noise: operating points not found in the log")
    result = {"current": currents[0], "conductance": (currents[1] - currents[2]) / (2 * RAIL_STEP),
              "rppd_ohms": float(ohms[0]), "spectrum": {}}
    for frequency in frequencies:
        _, names, values = noise.read_spectrum(folder / f"vtoi_{frequency:.0e}.txt")
        indices, flicker, owners = noise.generators(names, values)
        total = values[names.index("onoise_spectrum")] / SENSE_OHMS
        result["spectrum"][frequency] = total
        if frequency == OFFSET:
            devices = {}
            for index, slow, device in zip(indices, flicker, owners):
                share = devices.setdefault(device, [0.0, 0.0])
                share[0 if slow else 1] += (values[index] / SENSE_OHMS) ** 2
            result["devices"] = sorted(devices.items(), key=lambda item: -sum(item[1]))
            result["flicker_share"] = sum(share[0] for share in devices.values()) / total ** 2
    for label in ("rppd", "plain"):
        _, names, values = noise.read_spectrum(folder / f"{label}.txt")
        result[label] = values[names.index("onoise_spectrum")]
    return result


def sensitivity(step):
    level = vctrl + step
    time_, columns = chain.simulate(f"sense_{'up' if step > 0 else 'down'}", band, level, STEADY_NS,
                                    ["v(xip.p0)", "v(xip.vring)", "i(v.xip.vsense)"])
    p0 = columns["v(xip.p0)"]
    inside = (time_ >= WINDOW[0]) & (time_ <= WINDOW[1])
    middle = 0.5 * (p0[inside].max() + p0[inside].min())
    return (waveform.frequency(time_, p0, middle, *WINDOW), mean_over(time_, columns["i(v.xip.vsense)"], *WINDOW),
            mean_over(time_, columns["v(xip.vring)"], *WINDOW))


def third_slot():
    return ring_noise(steady), vtoi_noise(steady), sensitivity(-SENSE_STEP), sensitivity(SENSE_STEP)


# the steady cycle first, since its period places the injections
try:
    steady = steady_cycle()
    period_guess = 1 / steady["frequency"]
    plus, minus, (ring, vtoi, down, up) = parallel([lambda: injected(1), lambda: injected(-1), third_slot])
except (RuntimeError, MeasurementError, ValueError) as error:
    fail(repr(error))

# impulse sensitivity of p0 from the injected pair
try:
    edges = {"plus": [], "minus": []}
    start = FIRST_INJECTION - 2 * period_guess
    for label, (time_, columns) in (("plus", plus), ("minus", minus)):
        for node in NODES:
            for kind in ("rise", "fall"):
                found = waveform.crossings(time_, columns[f"v(xip.{node})"], steady["levels"][node], kind)
                edges[label].append(found[found >= start])
    count = min(len(edges["plus"][0]), len(edges["minus"][0]))
    origin = 0.5 * (edges["plus"][0][:count] + edges["minus"][0][:count])
    centres = [moment + EDGE + FLAT / 2 for moment in injection_times()]
    phases, isf = noise.injection_isf(edges["plus"], edges["minus"], origin, centres, CHARGE,
                                      width=2 * EDGE + FLAT)
except MeasurementError as error:
    fail(f"impulse sensitivity: {error}")
ordered = numpy.sort(phases)
gap = numpy.max(numpy.diff(numpy.concatenate([ordered, ordered[:1] + 1])))
if gap > 3 / INJECTIONS:
    fail(f"the injections leave {gap:.3f} of a cycle unsampled")
samples = [f"{phase:.3f} {value * 1e-12:+.2f}" for phase, value in sorted(zip(phases, isf))]
for first in range(0, len(samples), 8):
    print("# isf of p0 (cycle, mrad/fC): " + ", ".join(samples[first:first + 8]))
even = noise.periodic_interp(phases, isf, numpy.arange(240) / 240)

# rail sensitivity
dfdi = (up[0] - down[0]) / (up[1] - down[1])
ring_conductance = (up[1] - down[1]) / (up[2] - down[2])
divider = ring_conductance / (ring_conductance + vtoi["conductance"])
rail_isf = 2 * math.pi * dfdi * divider

# phase noise sums
instants = numpy.arange(INSTANTS) / INSTANTS
into_node, into_rail, combined, flicker = ring
thermal, slow = noise.ring_density((phases, isf), steady["shifts"], instants, rail_isf, into_node, into_rail,
                                   combined, flicker)
vtoi_density = noise.rail_density(rail_isf, vtoi["spectrum"][OFFSET])
try:
    ring_dbc = noise.dbc(thermal + slow, OFFSET)
    total_dbc = noise.dbc(thermal + slow + vtoi_density, OFFSET)
    power = vdd * steady["supply_a"]
    fom = noise.figure_of_merit(total_dbc, steady["frequency"], OFFSET, power)
    parts = {"ring_thermal_dbc": noise.dbc(thermal, OFFSET), "ring_flicker_dbc": noise.dbc(slow, OFFSET),
             "vtoi_4mhz_dbc": noise.dbc(vtoi_density, OFFSET)}
except MeasurementError as error:
    fail(str(error))

# rppd noise must reach .noise, or the V-to-I reads low
rppd_ratio = vtoi["rppd"] / vtoi["plain"]
print(f"# rppd w=0.5u l=2u ({vtoi['rppd_ohms']:.1f} ohm at 200 uA) against a plain resistor of that value, "
      f"100 MHz: {vtoi['rppd'] * 1e9:.3f} and {vtoi['plain'] * 1e9:.3f} nV/rtHz")
if not 0.9 < rppd_ratio < 1.5:
    fail(f"rppd noise is {rppd_ratio:.2f} of a plain resistor's")

print("# estimate from .noise densities at 4 MHz through the impulse sensitivity function, "
      "not a periodic noise analysis")
print(f"# isf of p0 by injected charge ({CHARGE * 1e15:.0f} fC of each sign at {INJECTIONS} phases), "
      "standing for all four nodes by the ring's quadrature symmetry")
print(f"# ring devices' noise at {INSTANTS} instants of the cycle, each node's own devices, ring nodes and rail "
      "held through noiseless senses, sparse solver")
print(f"# rail: df/dI {dfdi * 1e-12:.4f} GHz/mA, ring {ring_conductance * 1e3:.2f} mS, "
      f"V-to-I output {vtoi['conductance'] * 1e3:.3f} mS, so {divider:.3f} of a rail current reaches the ring, "
      f"{rail_isf * 1e-12:.2f} mrad/fC")
print(f"# vtoi at the held rail: {vtoi['current'] * 1e3:.3f} mA, against {steady['rail_a'] * 1e3:.3f} mA "
      "in the transient")
print(f"# vtoi current noise: " + ", ".join(f"{frequency / 1e6:g} MHz {value * 1e12:.1f} pA/rtHz"
                                             for frequency, value in vtoi["spectrum"].items()))
print(f"# vtoi at 4 MHz: flicker {100 * vtoi['flicker_share']:.0f}% of the power; largest: " + ", ".join(
    f"{device} {100 * sum(share) / vtoi['spectrum'][OFFSET] ** 2:.0f}%" for device, share in vtoi["devices"][:4]))
print(f"freq_ghz = {steady['frequency'] / 1e9:.4f}")
print(f"supply_ma = {steady['supply_a'] * 1e3:.4f}")
print(f"rail_ma = {steady['rail_a'] * 1e3:.4f}")
print(f"rail_v = {steady['rail_v']:.4f}")
print(f"dfdi_ghz_ma = {dfdi * 1e-12:.4f}")
print(f"isf_rms_mrad_fc = {numpy.sqrt(numpy.mean(even ** 2)) * 1e-12:.4f}")
print(f"isf_mean_mrad_fc = {numpy.mean(even) * 1e-12:.4f}")
print(f"vtoi_in_pa = {vtoi['spectrum'][OFFSET] * 1e12:.2f}")
for name, value in parts.items():
    print(f"{name} = {value:.2f}")
print(f"ring_4mhz_dbc = {ring_dbc:.2f}")
print(f"vtoi_margin_db = {ring_dbc - parts['vtoi_4mhz_dbc']:.2f}")
print(f"pn_4mhz_dbc = {total_dbc:.2f}")
print(f"fom_dbc = {fom:.2f}")
print("# fom_dbc is -L + 20 log10(f0/df) - 10 log10(P/1 mW) with P from vdd alone; the sub-feedback ring "
      "paper's -156.1 dBc/Hz (section III, equation (5)) is L - 20 log10(f0/df) + 10 log10(P/1 mW), "
      "the same figure with the opposite sign")
print(f"# run time {time.time() - started:.0f} s")
