from susquad import waveform
from susquad.errors import StopError

# nodes of one buffer's two hold flip-flops, in the order a stop passes them
STAGES = ("master", "held", "master2", "hold")
SETTLED = 0.9


class LatchTiming(dict):
    """Times in ps of one stop or release through a buffer's hold flip-flops.

    resolve: the first master's settling after the edge that closed its window
    (negative when it settled inside the window). held, master2 and hold: margin
    of each later node's settling to the edge that ends its latch's window.
    """


def _first(times, after, name):
    later = times[times >= after]
    if not len(later):
        raise StopError(f"{name}: no edge after {after * 1e9:.3f} ns")
    return float(later[0])


def _last(times, before, name):
    earlier = times[times <= before]
    if not len(earlier):
        raise StopError(f"{name}: no edge before {before * 1e9:.3f} ns")
    return float(earlier[-1])


def _settles(time, values, vdd, after, setting, name):
    level = SETTLED * vdd if setting else (1 - SETTLED) * vdd
    kind = "rise" if setting else "fall"
    return _first(waveform.crossings(time, values, level, kind), after, name)


def hold_timing(time, nodes, vdd, after, setting=True):
    """Margins of a stop (setting) or a release through the flip-flops after a time.

    nodes maps mid and the names in STAGES to arrays over time. Each master takes
    its input while mid is low and each second latch while mid is high, so every
    window of a master ends at a rise of mid and every window of a second latch
    at a fall of mid. The chain is traced back from hold's first
    edge, so that a first latch that glitches before it resolves is timed by the
    edge that the next latch actually took.
    """
    missing = [name for name in ("mid",) + STAGES if name not in nodes]
    if missing:
        raise StopError(f"hold timing: no waveform for {', '.join(missing)}")
    half = vdd / 2
    edge = "rise" if setting else "fall"
    mid_rises = waveform.crossings(time, nodes["mid"], half, "rise")
    mid_falls = waveform.crossings(time, nodes["mid"], half, "fall")

    def half_crossings(name):
        return waveform.crossings(time, nodes[name], half, edge)

    # hold, and the window of the last latch that passed it
    hold_half = _first(half_crossings("hold"), after, "hold")
    close_second = _last(mid_rises, hold_half, "mid")
    window_end = _first(mid_falls, close_second, "mid")
    hold = _settles(time, nodes["hold"], vdd, hold_half, setting, "hold")

    # the second master's output that the last latch took, and its own input
    master2_half = _last(half_crossings("master2"), hold_half, "master2")
    master2 = _settles(time, nodes["master2"], vdd, master2_half, setting, "master2")
    held_half = _last(half_crossings("held"), master2_half, "held")
    held = _settles(time, nodes["held"], vdd, held_half, setting, "held")

    # the first master, against the rise of mid that ended its window
    master_half = _last(half_crossings("master"), held_half, "master")
    if master_half < after:
        raise StopError(f"master crossed half the supply at {master_half * 1e9:.3f} ns, before the stop or release")
    close_first = _first(mid_rises, _last(mid_falls, master_half, "mid"), "mid")
    master = _settles(time, nodes["master"], vdd, master_half, setting, "master")

    to_ps = 1e12
    return LatchTiming(
        resolve=(master - close_first) * to_ps,
        held=(close_second - held) * to_ps,
        master2=(close_second - master2) * to_ps,
        hold=(window_end - hold) * to_ps,
    )


def worst(timings):
    """Worst of several timings: the latest first master and the least margin of the rest."""
    if not timings:
        raise StopError("hold timing: no stop or release to take the worst of")
    result = LatchTiming(resolve=max(timing["resolve"] for timing in timings))
    for name in ("held", "master2", "hold"):
        result[name] = min(timing[name] for timing in timings)
    return result
