import os
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import gdstk

# sizes of spice/sq_core.spice, (total width in um, fingers)
L = 0.13
MAIN_N, MAIN_P = (12.0, 4), (24.0, 8)
FB_N, FB_P = (9.6, 4), (19.2, 8)
KICK = (1.0, 1)
SWITCH = [(0.6, 1), (1.2, 2), (2.4, 4), (4.8, 8)]  # b0 .. b3
UNIT = 2.4    # unit cap_cmim side
DECAP = 10.0  # vring decoupling cap_cmim side
SIDE_GAP = 3.0  # between a node's units and the dummy columns, for less TopMetal1 fringe

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
NODES = ["p0", "p90", "p180", "p270"]
TRACKS = ["kick", "vss", "p0", "vss", "p180", "vss", "p90", "vss", "p270", "vss"]
TRACK_W, NODE_GAP, KICK_GAP = 0.2, 0.9, 0.6  # bus track width and spacings
LAYER = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "v1": 19, "m2": 10, "v2": 29, "m3": 30, "v3": 49,
         "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126, "nwell": 31, "psd": 14}
PITCH = 0.51  # PCell finger pitch
LEAD_CLEAR = 0.7  # switches and band lines kept this far from the node's down-lead


def fmt(value):
    return f"{value:g}u"


def device_specs():
    specs = {}
    for kind, (w, ng) in [("nmos", MAIN_N), ("pmos", MAIN_P), ("nmos", FB_N), ("pmos", FB_P), ("nmos", KICK)] + [
            ("nmos", s) for s in SWITCH]:
        specs[f"{kind}_{w:g}_{ng}".replace(".", "p")] = f"{kind}:w={fmt(w)},l={fmt(L)},ng={ng}"
    for side in (UNIT, DECAP):
        specs[f"cmim_{side:g}".replace(".", "p")] = f"cmim:w={fmt(side)},l={fmt(side)}"
    specs["ptap"] = "ptap1:w=0.78u,l=0.78u"
    specs["ntap"] = "ntap1:w=1u,l=1u"
    return specs


def library():
    folder = OUT / "devices"
    specs = device_specs()
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(folder)] + [f"{k}={v}" for k, v in specs.items()],
                   check=True)
    cells = {}
    for name in specs:
        cell = next(c for c in gdstk.read_gds(str(folder / f"{name}.gds")).top_level() if c.name == name)
        cells[name] = cell
    return cells


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.square(f"v{level}", x, y, 0.19)
        for level in range(low, high + 1):
            self.square(f"m{level}", x, y, 0.3 if level == 1 else 0.38)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=25))


def width(ng):
    return PITCH * ng + 0.3


def strip(x0, i):
    return x0 + 0.07 + PITCH * i


def gate(d, x0, ng, edge, up, x):
    # no M1 strap along the bar: it would add about 0.4 fF of a ring device's gate to the nodes
    s = 1 if up else -1
    left, right = x0 + 0.255, x0 + 0.555 + PITCH * (ng - 1)
    d.rect("poly", left, edge + s * 0.18, right, edge + s * 0.52)
    yc = edge + s * 0.35
    d.square("cont", x, yc, 0.16)
    d.rect("m1", x - 0.17, yc - 0.14, x + 0.17, yc + 0.14)
    return yc


def drains(d, x0, strips, y):
    for i in strips:
        xs = strip(x0, i) + 0.08
        d.rect("m1", xs - 0.105, y - 0.145, xs + 0.105, y + 0.145)
        d.square("v1", xs, y, 0.19)


def sources(d, x0, strips, y_from, y_to):
    for i in strips:
        d.rect("m1", strip(x0, i), y_from, strip(x0, i) + 0.16, y_to)


def draw():
    cells = library()
    dev = lambda kind, size: cells[f"{kind}_{size[0]:g}_{size[1]}".replace(".", "p")]  # noqa: E731
    unit = cells[f"cmim_{UNIT:g}".replace(".", "p")]
    lib = gdstk.Library("sq_core", unit=1e-6, precision=1e-9)
    for cell in cells.values():
        lib.add(cell)
    slice_cell = gdstk.Cell("sq_slice")
    top = gdstk.Cell("sq_core")
    lib.add(slice_cell, top)
    d, t = Drawing(slice_cell), Drawing(top)
    wf = lambda size: size[0] / size[1]  # noqa: E731  finger width

    # x plan of a slice
    # The taps sit a third of a pitch apart (feedback input, main input, output), so that
    # every node track spans 2 2/3 pitches. N devices are centred under their inputs.
    x_fb_dev = 0.3                             # P row: feedback P, main P, ntap
    x_main_dev = x_fb_dev + width(FB_P[1]) + 0.25
    x_ntap = x_main_dev + width(MAIN_P[1]) + 0.74    # nBuLay 0.5 from P+ Activ (NBL.f)
    ws = max(x_ntap + 1.0 + 0.74 - x_fb_dev, 3 * UNIT + 0.6 + 2 * SIDE_GAP)
    x_main = x_main_dev + 0.7                  # keeps the N drain strap off the vss strap at the bound
    x_fb, x_out = x_main - ws / 3, x_main + ws / 3
    x_kick = x_out + 0.35
    col = [ws / 2 - (UNIT + 0.6) / 2, ws / 2 + (UNIT + 0.6) / 2]  # capacitor column centres
    x_node = col[0]                            # node's way into its array, in the g0 row's empty place

    # y plan: capacitor array rows (MIM bottoms)
    same, other, dummy = UNIT + 0.6, UNIT + 1.44, UNIT + 1.8
    rows = [("D", 0.6)]
    for group, count in (("g3", 4), ("g2", 2), ("g1", 1), ("g0", 1), ("D", 1)):
        for k in range(count):
            previous = rows[-1]
            step = dummy if "D" in (previous[0], group) else (same if previous[0] == group else other)
            rows.append((group, previous[1] + step))
    array_top = rows[-1][1] + UNIT + 0.6

    # switch row, band tracks, N row, bus, P row
    sw_rail = array_top + 0.15
    sw_bottom = sw_rail + 0.78 + 0.4
    sw_tops = [sw_bottom + wf(s) for s in SWITCH]
    sw_drain_y = sw_bottom + min(wf(s) for s in SWITCH) / 2
    b_y = [max(sw_tops) + 0.52 + 0.15 + 0.6 * i for i in range(4)]   # b0..b3 track bottoms
    n_rail = b_y[-1] + TRACK_W + 0.15
    n_top = n_rail + 0.78 + 0.4 + max(wf(MAIN_N), wf(FB_N), wf(KICK))
    n_drain_y = n_top - min(wf(MAIN_N), wf(FB_N), wf(KICK)) / 2
    track_y = [n_top + 0.6]
    for name in TRACKS[1:]:
        track_y.append(track_y[-1] + TRACK_W + (KICK_GAP if len(track_y) == 1 else NODE_GAP))
    p_bottom = track_y[-1] + TRACK_W + 0.62
    p_drain_y = p_bottom + min(wf(MAIN_P), wf(FB_P)) / 2
    v_rail = p_bottom + max(wf(MAIN_P), wf(FB_P)) + 0.25   # vring rail over the P row, 0.5 high
    core_top = v_rail + 1.0

    # ring devices
    # N row: tops aligned under the bus, gates up, sources down to the vss rail
    n_devices = [(FB_N, x_fb - width(FB_N[1]) / 2), (MAIN_N, x_main - width(MAIN_N[1]) / 2), (KICK, x_kick)]
    for size, x0 in n_devices:
        ng = size[1]
        y0 = n_top - wf(size)
        d.place(dev("nmos", size), x0, y0)
        if ng == 1:   # single finger: drain on the left, nearer the drain strap's other devices
            drain, source = [0], [1]
        else:
            drain, source = range(1, ng, 2), range(0, ng + 1, 2)
        drains(d, x0, drain, n_drain_y)
        sources(d, x0, source, n_rail + 0.39, y0 + 0.01)
    x_kick_tap = x_kick + 0.405
    n_gate_y = [gate(d, x0, size[1], n_top, True, x) for (size, x0), x in zip(n_devices, (x_fb, x_main, x_kick_tap))]
    d.rect("m2", strip(n_devices[0][1], 1) + 0.08 - 0.145, n_drain_y - 0.1, strip(x_kick, 0) + 0.08 + 0.145, n_drain_y + 0.1)

    # P row over the bus: gates down to the bus, sources up to the vring rail
    p_devices = [(FB_P, x_fb_dev), (MAIN_P, x_main_dev)]
    for size, x0 in p_devices:
        ng = size[1]
        d.place(dev("pmos", size), x0, p_bottom)
        drains(d, x0, range(1, ng, 2), p_drain_y)
        sources(d, x0, range(0, ng + 1, 2), v_rail + 0.25, p_bottom + wf(size) - 0.01)
    p_gate_y = [gate(d, x0, size[1], p_bottom, False, x) for (size, x0), x in zip(p_devices, (x_fb, x_main))]
    d.rect("m2", strip(x_fb_dev, 1) + 0.08 - 0.145, p_drain_y - 0.1, x_out + 0.1, p_drain_y + 0.1)
    d.place(cells["ntap"], x_ntap, v_rail + 0.25 - 0.5)
    d.rect("psd", x_fb_dev - 0.18, p_bottom - 0.3, x_main_dev + width(MAIN_P[1]) + 0.18, p_bottom + wf(MAIN_P) + 0.3)

    # taps across the bus: inputs from N gate pad to P gate pad, output from N drains to P drains
    for x, y_n, y_p in ((x_fb, n_gate_y[0], p_gate_y[0]), (x_main, n_gate_y[1], p_gate_y[1])):
        d.rect("m2", x - 0.1, y_n - 0.145, x + 0.1, y_p + 0.145)
        for y in (y_n, y_p):
            d.square("v1", x, y, 0.19)
    d.rect("m2", x_out - 0.1, n_drain_y - 0.1, x_out + 0.1, p_drain_y + 0.1)
    d.square("v1", x_kick_tap, n_gate_y[2], 0.19)
    d.rect("m2", x_kick_tap - 0.1, n_gate_y[2] - 0.145, x_kick_tap + 0.1, track_y[1] + TRACK_W + 0.05)
    tap_ends = {"out": x_out, "main": x_main, "fb": x_fb}

    # band switches and the capacitor array
    order = [3, 2, 0, 1]                       # left to right; b0's single finger sits over g0's column
    sw_x, x0 = {}, 0.3
    for bit in order:
        if x0 < x_node + LEAD_CLEAR and x0 + width(SWITCH[bit][1]) > x_node - LEAD_CLEAR:
            x0 = x_node + LEAD_CLEAR           # keep the node's down-lead clear of the switches
        sw_x[bit] = x0
        x0 += width(SWITCH[bit][1]) + 0.45
    plate = {}
    for group in ("g3", "g2", "g1", "g0"):
        ys = [y for g, y in rows if g == group]
        plate[group] = (min(ys) - 0.6, max(ys) + UNIT + 0.6)
    lo, hi = col[0] - UNIT / 2 - 0.6, col[1] + UNIT / 2 + 0.6
    for bit in range(4):
        size, x0 = SWITCH[bit], sw_x[bit]
        ng = size[1]
        d.place(dev("nmos", size), x0, sw_bottom)
        drain, source = ([0], [1]) if ng == 1 else (range(1, ng, 2), range(0, ng + 1, 2))
        drains(d, x0, drain, sw_drain_y)
        sources(d, x0, source, sw_rail + 0.39, sw_bottom + 0.01)
        centres = [strip(x0, i) + 0.08 for i in drain]
        d.rect("m2", centres[0] - 0.145, sw_drain_y - 0.1, centres[-1] + 0.145, sw_drain_y + 0.1)
        xt = x0 + (0.255 + 0.555 + PITCH * (ng - 1)) / 2
        yg = gate(d, x0, ng, sw_bottom + wf(size), True, xt)
        d.square("v1", xt, yg, 0.19)
        d.rect("m2", xt - 0.1, yg - 0.145, xt + 0.1, max(b_y[bit] + TRACK_W + 0.05, yg + 0.6))
        d.square("v2", xt, b_y[bit] + TRACK_W / 2, 0.19)
        # g line: M4 from the drain strap down to the group's plate, with an M3 jog under the top dummies if needed
        left = col[1] - UNIT / 2 - 0.6 if bit == 0 else lo
        fits = [x for x in centres if left + 0.3 <= x <= hi - 0.3 and abs(x - x_node) >= LEAD_CLEAR]
        x_sw = fits[-1] if fits else centres[-1]
        x_plate = x_sw if fits else min(max(x_sw, left + 0.3), hi - 0.3)
        y_via = plate[f"g{bit}"][1] - 0.3
        d.stack(x_sw, sw_drain_y, 2, 4)
        if x_plate != x_sw:
            y_jog = array_top - 0.8
            d.rect("m4", x_sw - 0.1, y_jog, x_sw + 0.1, sw_drain_y)
            d.stack(x_sw, y_jog, 3, 4)
            d.stack(x_plate, y_jog, 3, 4)
            d.rect("m3", x_sw, y_jog - 0.1, x_plate, y_jog + 0.1)
            d.rect("m4", x_plate - 0.1, y_via - 0.145, x_plate + 0.1, y_jog)
        else:
            d.rect("m4", x_sw - 0.1, y_via - 0.145, x_sw + 0.1, sw_drain_y)
        d.square("v4", x_plate, y_via, 0.19)
    # the array: groups in rows, g0 beside the node's via stack
    for group, y in rows:
        if group == "D":
            continue
        for c in (col if group != "g0" else col[1:]):
            d.place(unit, c - UNIT / 2, y)
    for group, (y0, y1) in plate.items():
        d.rect("m5", lo if group != "g0" else col[1] - UNIT / 2 - 0.6, y0, hi, y1)
    node_rows = [y for g, y in rows if g != "D"]
    d.rect("tm1", col[0] - UNIT / 2 - 0.06, min(node_rows) - 0.06, col[1] + UNIT / 2 + 0.06, max(node_rows) + UNIT + 0.06)
    # node: drain strap -> M4 down into the empty place of the g0 row -> M5 island -> TopVia1 -> the top plates
    y_island = plate["g0"][0] + 0.6 + UNIT / 2
    d.stack(x_node, n_drain_y, 2, 4)
    d.rect("m4", x_node - 0.1, y_island - 0.145, x_node + 0.1, n_drain_y)
    d.square("v4", x_node, y_island, 0.19)
    d.square("m5", x_node, y_island, 0.8)
    d.square("tv1", x_node, y_island, 0.42)

    # ptaps in the vss rails
    for x in (1.0, ws / 2, ws - 1.4):
        for rail in (sw_rail, n_rail):
            d.place(cells["ptap"], x, rail)

    # the row
    x_start = 1.8
    span = (x_start - 0.4, x_start + 4 * ws + 0.4)
    for k in range(4):
        t.place(slice_cell, x_start + k * ws, 0)
    bounds = [x_start + k * ws for k in range(5)]
    # rails and wells over the whole row
    for y in (sw_rail, n_rail):
        t.rect("m1", span[0], y, span[1], y + 0.78)
    t.rect("m1", span[0], v_rail, span[1], v_rail + 0.5)
    t.rect("m4", span[0], v_rail - 0.15, span[1], v_rail + 0.65)
    t.rect("nwell", x_start - 0.4, p_bottom - 0.31, x_start + 4 * ws + 0.4, core_top)
    # bus: node tracks only as long as their taps reach, the others the whole row
    taps = {name: [] for name in NODES}
    for k in range(4):
        for tap, node in (("out", NODES[k]), ("main", NODES[(k + 1) % 4]), ("fb", NODES[(k + 2) % 4])):
            taps[node].append(x_start + k * ws + tap_ends[tap])
    ends = {name: (min(xs) - 0.3, max(xs) + 0.3) for name, xs in taps.items()}
    for name, y in zip(TRACKS, track_y):
        x0, x1 = ends.get(name, span)
        t.rect("m3", x0, y, x1, y + TRACK_W)
        for x in taps.get(name, []):
            t.square("v2", x, y + TRACK_W / 2, 0.19)
    for y in b_y:
        t.rect("m3", span[0], y, span[1], y + TRACK_W)
    for k in range(4):
        kick_track = 0 if k == 0 else 1
        t.square("v2", x_start + k * ws + x_kick_tap, track_y[kick_track] + TRACK_W / 2, 0.19)

    # vss straps at the slice bounds: dummy ring, switch rail, vss rail, vss tracks
    y_low = array_top - 1.2
    for x in bounds:
        t.stack(x, y_low, 2, 5)
        t.rect("m2", x - 0.1, y_low, x + 0.1, track_y[-1] + TRACK_W + 0.05)
        for y in (sw_rail + 0.39, n_rail + 0.39):
            t.stack(x, y, 1, 2)
        for name, y in zip(TRACKS, track_y):
            if name == "vss":
                t.square("v2", x, y + TRACK_W / 2, 0.19)
        t.stack(x, v_rail + 0.25, 1, 4)   # vring: rail to its M4 strap
    # dummy ring: both plates vss; columns on the slice bounds, rows below and above the arrays
    for x in bounds:
        for group, y in rows:
            t.place(unit, x - UNIT / 2, y)
        t.rect("m5", x - UNIT / 2 - 0.6, 0, x + UNIT / 2 + 0.6, array_top)
        t.rect("tm1", x - UNIT / 2 - 0.06, rows[0][1] - 0.06, x + UNIT / 2 + 0.06, rows[-1][1] + UNIT + 0.06)
        gap = (rows[-2][1] + UNIT + rows[-1][1]) / 2
        t.square("tv1", x, gap, 0.42)
    for _, y in (rows[0], rows[-1]):
        for k in range(4):
            for c in col:
                t.place(unit, x_start + k * ws + c - UNIT / 2, y)
        t.rect("m5", bounds[0] - UNIT / 2 - 0.6, y - 0.6, bounds[-1] + UNIT / 2 + 0.6, y + UNIT + 0.6)
        t.rect("tm1", bounds[0] - UNIT / 2 - 0.06, y - 0.06, bounds[-1] + UNIT / 2 + 0.06, y + UNIT + 0.06)

    # decoupling capacitor over the middle of the bus, its vss plate over all four node tracks alike;
    # top plate vring, reached by a TopMetal1 tab up to the rail
    mid = (bounds[0] + bounds[-1]) / 2
    node_y = [track_y[TRACKS.index(name)] for name in NODES]
    dx, dy = mid - DECAP / 2, (min(node_y) + max(node_y) + TRACK_W - DECAP) / 2
    t.place(cells[f"cmim_{DECAP:g}".replace(".", "p")], dx, dy)
    island = (dx + DECAP - 0.82, v_rail + 0.25)
    t.rect("tm1", island[0] - 0.82, dy + DECAP, island[0] + 0.82, island[1] + 0.82)
    t.square("tv1", *island, 0.42)
    t.square("m5", *island, 0.8)
    t.square("v4", *island, 0.19)
    for name, y in zip(TRACKS, track_y):
        if name == "vss" and dy - 0.3 < y < dy + DECAP + 0.3:
            t.stack(mid, y + TRACK_W / 2, 3, 5)

    # ports, in the schematic's order
    for name in NODES + ["kick"]:
        t.label(name, "m3", ends.get(name, span)[0] + 0.2, track_y[TRACKS.index(name)] + TRACK_W / 2)
    t.label("vring", "m4", span[0] + 0.2, v_rail + 0.25)
    for bit, y in enumerate(b_y):
        t.label(f"b{bit}", "m3", span[0] + 0.2, y + TRACK_W / 2)
    t.label("vss", "m3", span[0] + 0.2, track_y[1] + TRACK_W / 2)

    box = top.bounding_box()
    size = (box[1][0] - box[0][0], box[1][1] - box[0][1])
    if max(size) > 60:
        sys.exit(f"sq_core would be {size[0]:.2f} x {size[1]:.2f} um, over the 60 x 60 um core")
    OUT.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT / "sq_core.gds"), timestamp=datetime(2000, 1, 1))  # the same bytes from the same source
    print(f"sq_core: {size[0]:.2f} x {size[1]:.2f} um, slice pitch {ws:.2f} um")


if __name__ == "__main__":
    sys.exit(draw())
