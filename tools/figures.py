#!/usr/bin/env python3
"""Converter figures from an ngspice wrdata file.

Usage: figures.py load300|dvfs [FILE]

FILE defaults to $SIGNOFF_DIR/waves.txt. The file must be written with
wr_singlescale and wr_vecnames set, so its first line names the columns.
"""

import os
import sys

import numpy as np

CLK_PERIOD = 1.0 / 32768.0
COUT = 470e-9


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


def clock_window(time, clock, start, periods):
    threshold = 0.5 * (np.max(clock) + np.min(clock))
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise FigureError(f"only {len(edges)} clock edges after {start:g} s, {periods + 1} needed")
    return edges[0], edges[periods]


def integrate(time, values, begin, end):
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return np.trapezoid(np.interp(grid, time, values), grid)


def load300(waves):
    time = column(waves, "time")
    begin, end = clock_window(time, column(waves, "clk"), 100e-6, 12)

    vout = column(waves, "vout")
    vcap = column(waves, "vcap")
    supply_power = -column(waves, "vin") * column(waves, "ivin") - column(waves, "vddl") * column(waves, "ivddl")
    load_power = vout * column(waves, "iload")
    if np.mean(column(waves, "iload")) <= 0:
        raise FigureError("the load current is not positive")

    energy_in = integrate(time, supply_power, begin, end)
    stored = 0.5 * COUT * (np.interp(end, time, vcap) ** 2 - np.interp(begin, time, vcap) ** 2)
    energy_out = integrate(time, load_power, begin, end) + stored
    if energy_in <= 0:
        raise FigureError("no energy was drawn from the supplies")

    vref = np.interp(begin, time, column(waves, "vref"))
    inside = (time >= begin) & (time <= end)
    mean_vout = integrate(time, vout, begin, end) / (end - begin)
    return {
        "eff_pct": 100.0 * energy_out / energy_in,
        "vout_err_pct": 100.0 * abs(mean_vout - vref) / vref,
        "ripple_mv": 1e3 * (np.max(vout[inside]) - np.min(vout[inside])),
        "window_us": 1e6 * (end - begin),
    }


def settle_time(time, vout, step_time, target, band, window):
    end = step_time + window
    if time[-1] < end:
        raise FigureError(f"the run ends at {time[-1]:g} s, before the window closes at {end:g} s")
    inside = (time >= step_time) & (time <= end)
    outside = inside & (np.abs(vout - target) > band)
    if not np.any(outside):
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - step_time


def dvfs(waves):
    time = column(waves, "time")
    reference = column(waves, "vrefsrc")
    low, high = np.min(reference), np.max(reference)
    if high - low < 0.1:
        raise FigureError("no reference step in the run")
    step_time = rising_edges(time, reference, 0.5 * (low + high))[0]
    settle = settle_time(time, column(waves, "vout"), step_time, high, 10e-3, 100e-6)
    return {"settle_us": 1e6 * settle}


BENCHES = {"load300": load300, "dvfs": dvfs}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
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
