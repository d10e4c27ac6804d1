#!/usr/bin/env python3
import os
import sys

import numpy as np

USAGE = "usage: figures.py load300|dvfs|dvfs_heavy|bursts [FILE], FILE written by wrdata with wr_singlescale and wr_vecnames (default $SIGNOFF_DIR/waves.txt)"
COUT = 470e-9
STATE_LEAD = 100e-9


class FigureError(Exception):
    pass


def read_waves(path):
    if not os.path.exists(path):
        raise FigureError(f"no waveform file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise FigureError(f"{path} has no column header starting with time")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise FigureError(f"{path} has a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise FigureError(f"{path} has {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FigureError(f"time in {path} is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    if name not in waves:
        raise FigureError(f"the waveform file has no column {name}")
    return waves[name]


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, signal, at):
    return np.interp(at, time, signal)


def integrate(time, values, begin, end):
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return np.trapezoid(np.interp(grid, time, values), grid)


def ready_window(waves, periods):
    time = column(waves, "time")
    half = 0.5 * np.max(column(waves, "vddl"))
    ready = rising_edges(time, column(waves, "ready"), half)
    if len(ready) == 0:
        raise FigureError("READY never rose")
    edges = rising_edges(time, column(waves, "clk"), half)
    edges = edges[edges > ready[0]]
    if len(edges) < periods + 1:
        raise FigureError(f"only {len(edges)} clock edges after READY, {periods + 1} needed")
    return ready[0], edges[0], edges[periods]


def check_state(waves, at):
    time = column(waves, "time")
    half = 0.5 * level_at(time, column(waves, "vddl"), at)
    state = {name: level_at(time, column(waves, name), at) > half for name in ("biasok", "ready", "mode1", "mode0", "arm")}
    expected = {"biasok": True, "ready": True, "mode1": False, "mode0": True, "arm": False}
    wrong = [name for name in expected if state[name] != expected[name]]
    if wrong:
        raise FigureError(f"at {at:g} s the logic is not in pfm with the arm latch clear: {', '.join(wrong)} wrong")


def decisions(waves, begin, end):
    time = column(waves, "time")
    half = 0.5 * np.max(column(waves, "vddl"))
    clocks = rising_edges(time, column(waves, "cmpclk"), half)
    pulses = rising_edges(time, column(waves, "hson"), half)
    bounds = np.append(clocks, time[-1])
    fired = np.array([np.any((pulses > bounds[i]) & (pulses < bounds[i + 1])) for i in range(len(clocks))], dtype=bool)
    keep = (clocks >= begin) & (clocks <= end)
    return clocks[keep], level_at(time, column(waves, "vout"), clocks[keep]), fired[keep]


def clock_edges_between(waves, begin, end):
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "clk"), 0.5 * np.max(column(waves, "vddl")))
    return edges[(edges >= begin - 1e-12) & (edges <= end + 1e-12)]


def held_level(waves, begin, end, window_begin):
    clocks, levels, fired = decisions(waves, begin, end)
    if not np.any(fired) or np.all(fired):
        raise FigureError("the decisions do not bracket the trip point (need one that fired and one that did not)")
    low, high = np.max(levels[fired]), np.min(levels[~fired])

    time = column(waves, "time")
    vout = column(waves, "vout")
    edges = clock_edges_between(waves, window_begin, end)
    falls = []
    for first, second in zip(edges[:-1], edges[1:]):
        last = clocks[(clocks > first) & (clocks < second)]
        if len(last):
            gone = level_at(time, vout, last[-1]) - level_at(time, vout, second)
            falls.append(gone * (second - first) / (second - last[-1]))
    if not falls:
        raise FigureError("no clock period inside the window to measure the load's fall")
    fall = float(np.mean(falls))
    period = edges[1] - edges[0]

    # one pulse lies between a decision that fired and the next one of its burst
    steps = [
        levels[i + 1] - levels[i] + fall * (clocks[i + 1] - clocks[i]) / period
        for i in range(len(clocks) - 1)
        if clocks[i] >= window_begin and fired[i] and clocks[i + 1] - clocks[i] < 0.2 * period
    ]
    if not steps:
        raise FigureError("no pulse inside the window to measure its step")
    return 0.5 * (low + high), high - low, float(np.mean(steps)), fall


def check_unarmed(waves, begin, end):
    time = column(waves, "time")
    half = 0.5 * np.max(column(waves, "vddl"))
    inside = (time >= begin) & (time <= end)
    if np.any(column(waves, "arm")[inside] > half):
        raise FigureError("the arm latch was set inside the window, so the detector paced the rail and the clock-paced regulation figure does not hold")


def load300(waves, periods=3):
    time = column(waves, "time")
    ready, begin, end = ready_window(waves, periods)
    check_state(waves, begin - STATE_LEAD)
    check_unarmed(waves, begin, end)

    vout = column(waves, "vout")
    vcap = column(waves, "vcap")
    supply_power = -column(waves, "vin") * column(waves, "ivin") - column(waves, "vddl") * column(waves, "ivddl")
    load_power = vout * column(waves, "iload")
    inside = (time >= begin) & (time <= end)
    if np.mean(column(waves, "iload")[inside]) <= 0:
        raise FigureError("the load current is not positive")

    energy_in = integrate(time, supply_power, begin, end)
    stored = 0.5 * COUT * (level_at(time, vcap, end) ** 2 - level_at(time, vcap, begin) ** 2)
    energy_out = integrate(time, load_power, begin, end) + stored
    if energy_in <= 0:
        raise FigureError("no energy was drawn from the supplies")

    # mean VOUT over whole repeats of the skip pattern: the held trip point plus the ripple's mean
    half = 0.5 * np.max(column(waves, "vddl"))
    biasok = rising_edges(time, column(waves, "biasok"), half)
    if len(biasok) == 0:
        raise FigureError("BIAS_OK never rose")
    trip, bracket, step, fall = held_level(waves, biasok[0], end, begin)
    vref = level_at(time, column(waves, "vref"), begin)
    held_mean = trip + 0.5 * (step - fall)
    window_mean = integrate(time, vout, begin, end) / (end - begin)
    return {
        "eff_pct": 100.0 * energy_out / energy_in,
        "vout_err_pct": 100.0 * abs(held_mean - vref) / vref,
        "vout_offset_mv": 1e3 * (held_mean - vref),
        "trip_mv": 1e3 * (trip - vref),
        "trip_bracket_mv": 1e3 * bracket,
        "pulse_step_mv": 1e3 * step,
        "period_fall_mv": 1e3 * fall,
        "window_mean_mv": 1e3 * (window_mean - vref),
        "ripple_mv": 1e3 * (np.max(vout[inside]) - np.min(vout[inside])),
        "ready_us": 1e6 * ready,
        "window_us": 1e6 * (end - begin),
    }


def settle_time(time, vout, step_time, target, band, end):
    if time[-1] < end:
        raise FigureError(f"the run ends at {time[-1]:g} s, before the window closes at {end:g} s")
    inside = (time >= step_time) & (time <= end)
    outside = inside & (np.abs(vout - target) > band)
    if not np.any(outside):
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - step_time


def pulse_rises(waves, begin, end):
    """Start, high-side width and rail rise of each pulse fired in [begin, end]."""
    time = column(waves, "time")
    vout = column(waves, "vout")
    half = 0.5 * np.max(column(waves, "vddl"))
    hson = column(waves, "hson")
    starts = rising_edges(time, hson, half)
    ends = rising_edges(time, -hson, -half)
    clocks = rising_edges(time, column(waves, "cmpclk"), half)
    pulses = []
    for start in starts[(starts >= begin) & (starts <= end)]:
        after = ends[ends > start]
        if len(after) == 0:
            raise FigureError(f"the pulse at {start:g} s never ends")
        # the rail peaks as the low side ends, before the comparison that follows
        following = clocks[clocks > after[0]]
        until = following[0] if len(following) else time[-1]
        span = (time >= start) & (time <= until)
        rise = np.max(vout[span]) - level_at(time, vout, start)
        pulses.append((start, after[0] - start, rise))
    return pulses


def dvfs(waves, band=10e-3, after=30e-6, burst_gap=1e-6):
    time = column(waves, "time")
    half = 0.5 * np.max(column(waves, "vddl"))
    reference = column(waves, "vref")
    if np.max(reference) - np.min(reference) < 0.1:
        raise FigureError("no reference step in the run")
    dvs = column(waves, "dvs")
    rises = rising_edges(time, dvs, half)
    falls = rising_edges(time, -dvs, -half)
    if len(rises) == 0:
        raise FigureError("DVS never rose")
    step_time = rises[0]
    falls = falls[falls > step_time]
    if len(falls) == 0:
        raise FigureError("DVS did not fall before the run ended")
    close = falls[0]
    check_state(waves, step_time - 50e-9)

    vout = column(waves, "vout")
    target = np.max(reference)
    settle = settle_time(time, vout, step_time, target, band, close)
    closing = level_at(time, vout, close)
    if abs(closing - target) > band:
        raise FigureError(f"the rail is {1e3 * (closing - target):.2f} mV from the reference as DVS falls, outside the band")
    if close - step_time - settle < after:
        raise FigureError(f"DVS fell {1e6 * (close - step_time - settle):.2f} us after the rail settled, less than {1e6 * after:g} us")

    supply = -(column(waves, "ivin") + column(waves, "ivddl"))
    mean_supply = integrate(time, supply, step_time, close) / (close - step_time)
    settled = step_time + settle
    tracking = -integrate(time, column(waves, "ivddl"), settled, close) / (close - settled)

    # the step's burst runs until the first paced wait, longer than any pulse's own cycle
    pulses = pulse_rises(waves, step_time, close)
    starts = [start for start, _, _ in pulses]
    burst = next((k + 1 for k in range(len(starts) - 1) if starts[k + 1] - starts[k] > burst_gap), len(starts))
    figures = {
        "settle_us": 1e6 * settle,
        "idvs_ua": 1e6 * mean_supply,
        "itrack_ua": 1e6 * tracking,
        "hold_us": 1e6 * (close - step_time),
        "step_pulses": burst,
        "hold_pulses": len(pulses) - burst,
    }
    if pulses:
        # the finish is what follows the step's last full pulse
        widest = max(width for _, width, _ in pulses)
        full = [start for start, width, _ in pulses if width >= 0.75 * widest]
        finish = [rise for start, width, rise in pulses if width < 0.75 * widest and start > full[-1]]
        figures["full_pulses"] = len(full)
        figures["fine_pulses"] = len(pulses) - len(full)
        if finish:
            figures["fine_mv"] = 1e3 * max(finish)
    return figures


def dvfs_heavy(waves, settle_allowance=10e-6):
    """A held DVS at a load above the band's limit: the rail's mean and extremes over the hold."""
    time = column(waves, "time")
    half = 0.5 * np.max(column(waves, "vddl"))
    dvs = column(waves, "dvs")
    rises = rising_edges(time, dvs, half)
    falls = rising_edges(time, -dvs, -half)
    if len(rises) == 0:
        raise FigureError("DVS never rose")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise FigureError("DVS did not fall before the run ended")
    begin, end = rises[0] + settle_allowance, falls[0]
    if end <= begin:
        raise FigureError("the hold is shorter than the step's allowance")
    check_state(waves, rises[0] - 50e-9)
    vout = column(waves, "vout")
    target = level_at(time, column(waves, "vref"), end)
    inside = (time >= begin) & (time <= end)
    mean = integrate(time, vout, begin, end) / (end - begin)
    # the step's own pulses set the full width
    pulses = pulse_rises(waves, rises[0], end)
    if not pulses:
        raise FigureError("no pulse fired while DVS was high")
    widest = max(width for _, width, _ in pulses)
    held = [width for start, width, _ in pulses if start >= begin]
    return {
        "hold_mean_err_pct": 100.0 * (mean - target) / target,
        "hold_min_mv": 1e3 * (np.min(vout[inside]) - target),
        "hold_max_mv": 1e3 * (np.max(vout[inside]) - target),
        "hold_pulses": len(held),
        "hold_full_pulses": sum(1 for width in held if width >= 0.75 * widest),
    }


def high_pulses(time, signal, threshold):
    """Start, width and peak of each excursion above threshold."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    ends = ends[ends > starts[0]] if len(starts) else ends
    return [(time[a], time[b] - time[a], np.max(signal[a:b])) for a, b in zip(starts, ends)]


def bursts(waves, lead=20e-9, shortest=1e-9):
    """Clock edges that land inside a burst must start nothing, and the comparator clock carries no runt."""
    time = column(waves, "time")
    vddl = np.max(column(waves, "vddl"))
    half = 0.5 * vddl
    ready = rising_edges(time, column(waves, "ready"), half)
    if len(ready) == 0:
        raise FigureError("READY never rose")
    begin, end = ready[0], time[-1]
    busy = column(waves, "busy")
    compare = column(waves, "compare")
    clocks = rising_edges(time, column(waves, "clk"), half)
    clocks = clocks[(clocks > begin) & (clocks < end - lead)]
    starts = rising_edges(time, column(waves, "cmpclk"), half)
    causes = np.concatenate([rising_edges(time, -column(waves, "lson"), -half),
                             rising_edges(time, column(waves, "paceend"), half),
                             rising_edges(time, column(waves, "arm"), half)])
    inside, started = 0, 0
    for edge in clocks:
        if level_at(time, busy, edge) > half or level_at(time, compare, edge) > half:
            inside += 1
            follows = starts[(starts > edge) & (starts < edge + lead)]
            if any(not np.any((causes <= start) & (causes > start - lead)) for start in follows):
                started += 1
    runts = sum(1 for start, width, peak in high_pulses(time, column(waves, "cmpclk"), 0.1 * vddl)
                if start > begin and (width < shortest or peak < 0.9 * vddl))
    vout = column(waves, "vout")
    target = level_at(time, column(waves, "vref"), end)
    mean = integrate(time, vout, begin + 10e-6, end) / (end - begin - 10e-6)
    return {
        "clock_edges": len(clocks),
        "edges_in_burst": inside,
        "burst_starts": started,
        "runts": runts,
        "comparisons": int(np.sum((starts > begin) & (starts < end))),
        "mean_err_pct": 100.0 * (mean - target) / target,
        "min_mv": 1e3 * (np.min(vout[time > begin + 10e-6]) - target),
    }


BENCHES = {"load300": load300, "dvfs": dvfs, "dvfs_heavy": dvfs_heavy, "bursts": bursts}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    try:
        figures = BENCHES[argv[1]](read_waves(path))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
