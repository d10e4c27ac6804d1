import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1.0 / 32768.0


def pfm_waves(trip=0.803, step=20.4e-3, fall=19.6e-3, ready_period=40, periods=60, supply_power=300e-6, vref=0.8, below=8e-3, early=0):
    """An ideal pfm loop: a decision at each clock edge and after each pulse, fire below the trip point."""
    clock_delay = 2e-6
    cap = 470e-9
    load = fall * cap / PERIOD
    wake_at = clock_delay + (ready_period - early - 1.5) * PERIOD
    ready_at = clock_delay + (ready_period - 0.4) * PERIOD
    load_at = ready_at - early * PERIOD
    level = trip - below
    points = [(0.0, level)]
    decisions, pulses = [], []
    t = 0.0

    def drain(to):
        nonlocal level, t
        if to > load_at:
            level -= load / cap * (to - max(t, load_at))
        t = to
        points.append((t, level))

    def burst(at, size):
        nonlocal level
        now = at
        while True:
            drain(now)
            decisions.append(now)
            if level >= trip:
                return
            pulses.append(now + 30e-9)
            drain(now + 40e-9)
            level += size
            drain(now + 420e-9)
            now += 420e-9

    burst(wake_at, step / 4)
    for k in range(ready_period - early, periods):
        burst(clock_delay + k * PERIOD + 5e-9, step)
    drain(clock_delay + periods * PERIOD)

    time = np.arange(0, clock_delay + periods * PERIOD, 10e-9)
    event_time = np.array([p[0] for p in points])
    vout = np.interp(time, event_time, [p[1] for p in points])
    phase = ((time - clock_delay) % PERIOD) / PERIOD
    clock = np.where((time >= clock_delay) & (phase < 0.5), 1.2, 0.0)

    def pulse_train(starts, width):
        train = np.zeros_like(time)
        for start in starts:
            train[(time >= start) & (time < start + width)] = 1.2
        return train

    high_after = lambda at: np.where(time >= at, 1.2, 0.0)
    return {
        "time": time,
        "vout": vout,
        "vcap": vout,
        "vin": np.full_like(time, 1.8),
        "ivin": np.full_like(time, -supply_power / 1.8),
        "vddl": np.full_like(time, 1.2),
        "ivddl": np.zeros_like(time),
        "iload": np.full_like(time, load),
        "clk": clock,
        "vref": np.full_like(time, vref),
        "ready": high_after(ready_at),
        "mode1": np.zeros_like(time),
        "mode0": high_after(ready_at),
        "biasok": high_after(wake_at - 1e-6),
        "arm": np.zeros_like(time),
        "cmpclk": pulse_train(decisions, 50e-9),
        "cmp": np.zeros_like(time),
        "hson": pulse_train(pulses, 200e-9),
    }


def long_run_mean(trip, step, fall, periods=2000):
    level, total = trip - fall, 0.0
    for _ in range(periods):
        while level < trip:
            level += step
        total += level - fall / 2
        level -= fall
    return total / periods


def test_efficiency_known_answer():
    waves = pfm_waves(supply_power=400e-6)
    ready, begin, end = figures.ready_window(waves, 3)
    inside = (waves["time"] >= begin) & (waves["time"] < end)
    delivered = np.mean(waves["vout"][inside] * waves["iload"][inside]) * (end - begin)
    stored = 0.5 * 470e-9 * (np.interp(end, waves["time"], waves["vcap"]) ** 2 - np.interp(begin, waves["time"], waves["vcap"]) ** 2)
    expected = 100 * (delivered + stored) / (400e-6 * (end - begin))
    result = figures.load300(waves)
    assert result["eff_pct"] == pytest.approx(expected, abs=0.2)
    assert result["window_us"] == pytest.approx(3e6 * PERIOD, rel=1e-3)


def test_efficiency_counts_vddl_power():
    base = pfm_waves()
    waves = pfm_waves(supply_power=240e-6)
    waves["ivddl"] = np.full_like(waves["time"], -60e-6 / 1.2)
    assert figures.load300(waves)["eff_pct"] == pytest.approx(figures.load300(base)["eff_pct"], abs=0.05)


def test_stored_energy_sign_both_ways():
    flat = pfm_waves()
    rising, falling = pfm_waves(), pfm_waves()
    rising["vcap"] = flat["vcap"] + 50.0 * (flat["time"] - 100e-6)
    falling["vcap"] = flat["vcap"] - 50.0 * (flat["time"] - 100e-6)
    values = [figures.load300(w)["eff_pct"] for w in (rising, flat, falling)]
    assert values[0] > values[1] > values[2]


def test_window_opens_on_first_edge_after_ready():
    waves = pfm_waves(ready_period=40)
    ready, begin, end = figures.ready_window(waves, 3)
    assert begin == pytest.approx(2e-6 + 40 * PERIOD, abs=30e-9)
    assert end - begin == pytest.approx(3 * PERIOD, abs=30e-9)


@pytest.mark.parametrize("trip", [0.803, 0.797])
def test_held_mean_does_not_depend_on_the_window_phase(trip):
    expected = long_run_mean(trip, 20.4e-3, 19.6e-3)
    results = [figures.load300(pfm_waves(trip=trip, early=early)) for early in (0, 12)]
    windows = [r["window_mean_mv"] for r in results]
    assert abs(windows[0] - windows[1]) > 3.0
    for result in results:
        assert result["vout_offset_mv"] == pytest.approx(1e3 * (expected - 0.8), abs=1.5)
        assert result["pulse_step_mv"] == pytest.approx(20.4, abs=0.3)
        assert result["period_fall_mv"] == pytest.approx(19.6, abs=0.3)


def test_held_mean_sign_and_size():
    above = figures.load300(pfm_waves(trip=0.812))
    below = figures.load300(pfm_waves(trip=0.780))
    assert above["vout_offset_mv"] > 0 > below["vout_offset_mv"]
    assert above["vout_err_pct"] == pytest.approx(100 * (0.812 + 0.0004 - 0.8) / 0.8, abs=0.2)
    assert below["vout_err_pct"] == pytest.approx(100 * (0.8 - 0.780 - 0.0004) / 0.8, abs=0.2)


def test_large_pulse_against_small_fall():
    waves = pfm_waves(step=40e-3, fall=10.7e-3)
    expected = long_run_mean(0.803, 40e-3, 10.7e-3, 20000)
    result = figures.load300(waves)
    assert result["pulse_step_mv"] == pytest.approx(40.0, abs=0.5)
    assert result["vout_offset_mv"] == pytest.approx(1e3 * (expected - 0.8), abs=2.0)


def test_ripple_peak_to_peak():
    small = figures.load300(pfm_waves(step=20.4e-3, fall=19.6e-3))["ripple_mv"]
    large = figures.load300(pfm_waves(step=40.8e-3, fall=19.6e-3))["ripple_mv"]
    assert 20.4 <= small <= 25.0
    assert large > 1.6 * small


def test_window_state_is_checked():
    waves = pfm_waves()
    waves["arm"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(figures.FigureError):
        figures.load300(waves)


def test_mode_still_wake_fails():
    waves = pfm_waves()
    waves["mode0"] = np.where(waves["time"] > 2e-6 + 40.5 * PERIOD, 1.2, 0.0)
    with pytest.raises(figures.FigureError):
        figures.load300(waves)


def test_no_ready_fails():
    waves = pfm_waves()
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.load300(waves)


def test_unbracketed_trip_point_fails():
    waves = pfm_waves()
    waves["hson"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.load300(waves)


def test_settle_takes_last_excursion():
    waves = figures.read_waves(os.path.join(CASES, "dvfs_two_excursions.txt"))
    # DVS rises at 10 us; the last point beyond 10 mV is the 30 us dip (the 60 us point is 6 mV high)
    result = figures.dvfs(waves)
    assert result["settle_us"] == pytest.approx(20.0, abs=0.01)
    assert result["idvs_ua"] == pytest.approx(21.0, abs=0.01)
    assert result["hold_us"] == pytest.approx(100.05, abs=0.01)


def test_dvfs_checks_the_state_at_the_step():
    waves = figures.read_waves(os.path.join(CASES, "dvfs_two_excursions.txt"))
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.dvfs(waves)


def test_dvfs_needs_dvs_to_fall():
    waves = figures.read_waves(os.path.join(CASES, "dvfs_two_excursions.txt"))
    waves["dvs"] = np.where(waves["time"] >= 10e-6, 1.2, 0.0)
    with pytest.raises(figures.FigureError):
        figures.dvfs(waves)


def test_settle_order_of_excursions():
    time = np.array([0, 9.9e-6, 10e-6, 20e-6, 40e-6, 120e-6])
    early = np.array([0.6, 0.6, 0.6, 0.78, 0.8, 0.8])
    late = np.array([0.6, 0.6, 0.6, 0.8, 0.78, 0.8])
    assert figures.settle_time(time, early, 10e-6, 0.8, 10e-3, 110e-6) == pytest.approx(10e-6)
    assert figures.settle_time(time, late, 10e-6, 0.8, 10e-3, 110e-6) == pytest.approx(30e-6)


def test_settle_fails_on_short_run():
    time = np.array([0, 10e-6, 50e-6])
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, np.full(3, 0.8), 10e-6, 0.8, 10e-3, 110e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_waves(str(tmp_path / "waves.txt"))


@pytest.mark.parametrize("name", ["garbled_waves.txt", "headless_waves.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_waves(os.path.join(CASES, name))


def test_missing_column_fails():
    waves = pfm_waves()
    del waves["ivddl"]
    with pytest.raises(figures.FigureError):
        figures.load300(waves)


def test_command_exits_nonzero_on_garbled_output():
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "figures.py")
    result = subprocess.run(
        [sys.executable, script, "load300", os.path.join(CASES, "garbled_waves.txt")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "=" not in result.stdout


def dvfs_waves(pulses, step_time=10e-6, hold=40e-6, vref=0.8, iload=10e-6, ivddl_hold=2e-6, end_offset=0.0):
    """A reference step from 0.6 V: each pulse is (start, high-side width, rail rise), with a comparison after it."""
    cap = 470e-9
    time = np.arange(0, step_time + hold + 2e-6, 5e-9)
    vout = np.full_like(time, 0.6)
    for start, width, rise in pulses:
        ramp = np.clip((time - start - width) / 200e-9, 0, 1)
        vout = vout + rise * ramp
    vout = vout - iload / cap * np.clip(time - step_time, 0, None)
    vout = vout + np.where(time > step_time + hold - 1e-6, end_offset, 0.0)
    hson = np.zeros_like(time)
    cmpclk = np.zeros_like(time)
    for start, width, rise in pulses:
        hson[(time >= start) & (time < start + width)] = 1.2
        cmpclk[(time >= start - 30e-9) & (time < start - 10e-9)] = 1.2
        cmpclk[(time >= start + width + 300e-9) & (time < start + width + 320e-9)] = 1.2
    dvs = np.where((time >= step_time) & (time < step_time + hold), 1.2, 0.0)
    reference = np.where(time >= step_time + 50e-9, vref, 0.6)
    ivddl = np.where(time > step_time, -ivddl_hold, -0.1e-6)
    return {
        "time": time, "vout": vout, "vref": reference, "dvs": dvs,
        "vin": np.full_like(time, 1.8), "ivin": np.full_like(time, -20e-6),
        "vddl": np.full_like(time, 1.2), "ivddl": ivddl,
        "ready": np.full_like(time, 1.2), "mode1": np.zeros_like(time), "mode0": np.full_like(time, 1.2),
        "biasok": np.full_like(time, 1.2), "arm": np.zeros_like(time),
        "hson": hson, "cmpclk": cmpclk,
    }


def step_pulses(fine_rises, full=8, full_rise=0.024, start=10.5e-6):
    """Full pulses of 200 ns every 0.5 us up to 0.792 V, then fine pulses of 50 ns with the given rises."""
    pulses, t = [], start
    for _ in range(full):
        pulses.append((t, 200e-9, full_rise))
        t += 0.5e-6
    for rise in fine_rises:
        pulses.append((t, 50e-9, rise))
        t += 0.4e-6
    return pulses


def test_dvfs_pulse_figures():
    waves = dvfs_waves(step_pulses([0.0030, 0.0025, 0.0020]))
    result = figures.dvfs(waves)
    assert result["full_pulses"] == 8
    assert result["fine_pulses"] == 3
    assert result["fine_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["step_pulses"] + result["hold_pulses"] == 11
    assert result["itrack_ua"] == pytest.approx(2.0, rel=0.01)
    assert result["settle_us"] < 6.0


@pytest.mark.parametrize("rises", [[0.0015, 0.0040, 0.0030], [0.0040, 0.0015, 0.0030], [0.0030, 0.0015, 0.0040]])
def test_dvfs_largest_fine_pulse_in_any_order(rises):
    result = figures.dvfs(dvfs_waves(step_pulses(rises, full_rise=0.0235)))
    assert result["fine_mv"] == pytest.approx(4.0, abs=0.05)


def test_dvfs_tracking_current_scales():
    low = figures.dvfs(dvfs_waves(step_pulses([0.003]), ivddl_hold=1e-6))["itrack_ua"]
    high = figures.dvfs(dvfs_waves(step_pulses([0.003]), ivddl_hold=2e-6))["itrack_ua"]
    assert high == pytest.approx(2 * low, rel=0.01)


def test_dvfs_rail_high_through_the_hold_fails():
    # the last full pulse lands 17 mV above the reference and the light load never brings it back
    pulses = step_pulses([], full=9, full_rise=0.0241)
    waves = dvfs_waves(pulses)
    assert np.max(waves["vout"]) == pytest.approx(0.817, abs=0.001)
    with pytest.raises(figures.FigureError, match="outside the band"):
        figures.dvfs(waves)


def test_dvfs_rail_low_as_the_window_closes_fails():
    waves = dvfs_waves(step_pulses([0.003, 0.0025]), end_offset=-0.015)
    with pytest.raises(figures.FigureError, match="outside the band"):
        figures.dvfs(waves)


def test_dvfs_short_hold_after_settling_fails():
    waves = dvfs_waves(step_pulses([0.003, 0.0025]), hold=20e-6)
    with pytest.raises(figures.FigureError, match="less than 30 us"):
        figures.dvfs(waves)


def detector_paced_waves():
    """The pfm loop with the detector arming bursts inside the window, as at 1 mA."""
    waves = pfm_waves()
    ready, begin, end = figures.ready_window(waves, 3)
    inside = (waves["time"] > begin + 0.3 * PERIOD) & (waves["time"] < begin + 0.35 * PERIOD)
    waves["arm"] = np.where(inside, 1.2, 0.0)
    return waves


def test_load300_fails_when_the_detector_paces_the_rail():
    with pytest.raises(figures.FigureError, match="arm latch was set inside the window"):
        figures.load300(detector_paced_waves())


def test_load300_arm_before_the_window_is_allowed():
    waves = pfm_waves()
    waves["arm"] = np.where(waves["time"] < 2e-6 + 39 * PERIOD, 1.2, 0.0)
    assert figures.load300(waves)["eff_pct"] > 0


def test_dvfs_heavy_mean_and_extremes():
    # full pulses of the step, then a hold whose rail saws 10 mV below the reference with full and fine pulses
    pulses = step_pulses([0.003], full=8, full_rise=0.024)
    waves = dvfs_waves(pulses, iload=0)
    hold = (waves["time"] > 19e-6) & (waves["time"] <= 50e-6)
    waves["vout"] = np.where(hold, 0.79 + 0.004 * np.sin(2e6 * np.pi * waves["time"]), waves["vout"])
    for start in (25e-6, 30e-6, 35e-6):
        waves["hson"][(waves["time"] >= start) & (waves["time"] < start + 200e-9)] = 1.2
        waves["hson"][(waves["time"] >= start + 1e-6) & (waves["time"] < start + 1.05e-6)] = 1.2
    result = figures.dvfs_heavy(waves)
    assert result["hold_mean_err_pct"] == pytest.approx(-1.25, abs=0.05)
    assert result["hold_min_mv"] == pytest.approx(-14.0, abs=0.2)
    assert result["hold_max_mv"] == pytest.approx(-6.0, abs=0.2)
    assert result["hold_full_pulses"] == 3
    assert result["hold_pulses"] == 6


def test_dvfs_heavy_sign_of_the_mean():
    pulses = step_pulses([0.003], full=8, full_rise=0.024)
    high, low = dvfs_waves(pulses, iload=0), dvfs_waves(pulses, iload=0)
    hold = (high["time"] > 20e-6) & (high["time"] <= 50e-6)
    high["vout"] = np.where(hold, 0.81, high["vout"])
    low["vout"] = np.where(hold, 0.79, low["vout"])
    assert figures.dvfs_heavy(high)["hold_mean_err_pct"] == pytest.approx(1.25, abs=0.05)
    assert figures.dvfs_heavy(low)["hold_mean_err_pct"] == pytest.approx(-1.25, abs=0.05)


def burst_waves(extra_start=None, runt=None):
    """Bursts of three pulses every 10 us, each comparison started by the low side's turn-off; CLK32K edges
    at 10.7 us (inside a burst) and at 17 us (idle), the latter starting a comparison of its own."""
    time = np.arange(0, 40e-6, 0.25e-9)
    zero = np.zeros_like(time)
    busy, lson, cmpclk, clk = zero.copy(), zero.copy(), zero.copy(), zero.copy()

    def high(signal, start, width):
        signal[(time >= start) & (time < start + width)] = 1.2

    for burst in (10e-6, 20e-6, 30e-6):
        high(cmpclk, burst, 5e-9)
        for k in range(3):
            pulse = burst + 10e-9 + k * 500e-9
            high(busy, pulse, 450e-9)
            high(lson, pulse + 200e-9, 250e-9)
            high(cmpclk, pulse + 455e-9, 5e-9)
    for edge in (10.7e-6, 17e-6):
        high(clk, edge, 3e-6)
    high(cmpclk, 17e-6 + 3e-9, 5e-9)
    if extra_start is not None:
        high(cmpclk, extra_start, 5e-9)
    if runt is not None:
        start, width, peak = runt
        cmpclk[(time >= start) & (time < start + width)] = peak
    return {
        "time": time, "vout": np.full_like(time, 0.796), "vddl": np.full_like(time, 1.2), "clk": clk,
        "vref": np.full_like(time, 0.8), "ready": np.where(time > 5e-6, 1.2, 0.0), "busy": busy,
        "compare": zero.copy(), "cmpclk": cmpclk, "lson": lson, "paceend": zero.copy(), "arm": zero.copy(),
    }


def test_bursts_clean_run():
    result = figures.bursts(burst_waves())
    assert result["clock_edges"] == 2
    assert result["edges_in_burst"] == 1
    assert result["burst_starts"] == 0
    assert result["runts"] == 0
    assert result["mean_err_pct"] == pytest.approx(-0.5, abs=0.01)


def test_bursts_counts_a_start_from_an_edge_inside_a_burst():
    assert figures.bursts(burst_waves(extra_start=10.7e-6 + 4e-9))["burst_starts"] == 1


@pytest.mark.parametrize("runt", [(25e-6, 0.5e-9, 1.2), (25e-6, 5e-9, 0.6)])
def test_bursts_counts_runts(runt):
    assert figures.bursts(burst_waves(runt=runt))["runts"] == 1


def test_bursts_without_ready_fails():
    waves = burst_waves()
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.bursts(waves)


def test_dvfs_step_burst_ends_at_the_first_paced_wait():
    pulses = step_pulses([0.003, 0.002]) + [(40e-6, 50e-9, 0.001), (45e-6, 50e-9, 0.001)]
    result = figures.dvfs(dvfs_waves(pulses))
    assert result["step_pulses"] == 10
    assert result["hold_pulses"] == 2


def test_dvfs_fine_pulse_before_the_full_ones_is_not_the_finish():
    # a large fine pulse fired at the step itself, before the full pulses, is not part of the finish
    pulses = [(10.1e-6, 50e-9, 0.009)] + step_pulses([0.003, 0.002], full_rise=0.0232)
    result = figures.dvfs(dvfs_waves(pulses))
    assert result["fine_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["fine_pulses"] == 3
