import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1.0 / 32768.0


def converter_waves(supply_power=300e-6, vout_mean=0.8, cap_slope=0.0, clock_delay=2e-6, ripple=10e-3):
    time = np.linspace(0, 520e-6, 208001)
    phase = ((time - clock_delay) % PERIOD) / PERIOD
    clock = np.where((time >= clock_delay) & (phase < 0.5), 1.2, 0.0)
    vout = vout_mean + 0.5 * ripple * np.sin(2 * np.pi * time / PERIOD)
    vcap = vout + cap_slope * (time - 300e-6)
    return {
        "time": time,
        "vout": vout,
        "vcap": vcap,
        "vin": np.full_like(time, 1.8),
        "ivin": np.full_like(time, -supply_power / 1.8),
        "vddl": np.full_like(time, 1.2),
        "ivddl": np.zeros_like(time),
        "iload": np.full_like(time, 300e-6),
        "clk": clock,
        "vref": np.full_like(time, 0.8),
    }


def test_efficiency_known_answer():
    result = figures.load300(converter_waves(supply_power=300e-6))
    assert result["eff_pct"] == pytest.approx(80.0, abs=0.2)
    assert result["window_us"] == pytest.approx(12e6 * PERIOD, rel=1e-3)


def test_efficiency_counts_vddl_power():
    waves = converter_waves(supply_power=240e-6)
    waves["ivddl"] = np.full_like(waves["time"], -60e-6 / 1.2)
    assert figures.load300(waves)["eff_pct"] == pytest.approx(80.0, abs=0.2)


def test_stored_energy_sign_both_ways():
    rising = figures.load300(converter_waves(cap_slope=+50.0))["eff_pct"]
    falling = figures.load300(converter_waves(cap_slope=-50.0))["eff_pct"]
    flat = figures.load300(converter_waves())["eff_pct"]
    assert rising > flat > falling
    # 50 V/s over the window stores about C V dV, some 6.9 uW of the 300 uW
    assert rising - flat == pytest.approx(100 * 470e-9 * 0.8 * 50.0 / 300e-6, rel=0.05)


def test_window_starts_on_rising_edge_after_100us():
    waves = converter_waves(clock_delay=7e-6)
    begin, end = figures.clock_window(waves["time"], waves["clk"], 100e-6, 12)
    assert begin == pytest.approx(7e-6 + 4 * PERIOD, abs=5e-9)
    assert end - begin == pytest.approx(12 * PERIOD, abs=5e-9)


def test_regulation_error_is_absolute_either_side():
    high = figures.load300(converter_waves(vout_mean=0.812))["vout_err_pct"]
    low = figures.load300(converter_waves(vout_mean=0.780))["vout_err_pct"]
    assert high == pytest.approx(1.5, abs=0.02)
    assert low == pytest.approx(2.5, abs=0.02)


def test_ripple_peak_to_peak():
    assert figures.load300(converter_waves(ripple=10e-3))["ripple_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures.load300(converter_waves(ripple=20e-3))["ripple_mv"] == pytest.approx(20.0, abs=0.05)


def test_settle_takes_last_excursion():
    waves = figures.read_waves(os.path.join(CASES, "dvfs_two_excursions.txt"))
    # step at 10.05 us; last point beyond 10 mV is the 30 us dip (the 60 us point is 6 mV high)
    assert figures.dvfs(waves)["settle_us"] == pytest.approx(19.95, abs=0.01)


def test_settle_order_of_excursions():
    time = np.array([0, 9.9e-6, 10e-6, 20e-6, 40e-6, 120e-6])
    early = np.array([0.6, 0.6, 0.6, 0.78, 0.8, 0.8])
    late = np.array([0.6, 0.6, 0.6, 0.8, 0.78, 0.8])
    assert figures.settle_time(time, early, 10e-6, 0.8, 10e-3, 100e-6) == pytest.approx(10e-6)
    assert figures.settle_time(time, late, 10e-6, 0.8, 10e-3, 100e-6) == pytest.approx(30e-6)


def test_settle_fails_on_short_run():
    time = np.array([0, 10e-6, 50e-6])
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, np.full(3, 0.8), 10e-6, 0.8, 10e-3, 100e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_waves(str(tmp_path / "waves.txt"))


@pytest.mark.parametrize("name", ["garbled_waves.txt", "headless_waves.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_waves(os.path.join(CASES, name))


def test_missing_column_fails():
    waves = converter_waves()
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
