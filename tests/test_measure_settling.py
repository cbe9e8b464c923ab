# Settling time tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.settling import settling_time  # noqa: E402
from measure.waveform import MeasureError, write_table  # noqa: E402

STEP = 2e-3
TOLERANCE = 0.5 * 15.625e-6
WINDOW = 15e-9
FINAL = 3e-9


def simulator_grid(stop=50e-9):
    """Non-uniform points, 2 to 8 ps apart, fixed seed."""
    generator = np.random.default_rng(11)
    steps = generator.uniform(2e-12, 8e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def exponential(time, edge, tau, start, stop):
    settled = stop + (start - stop) * np.exp(-np.clip(time - edge, 0, None) / tau)
    return np.where(time < edge, start, settled)


def two_edges(time, taus):
    # rise at 10 ns, fall at 30 ns
    rising = exponential(time, 10e-9, taus[0], 0.0, STEP)
    return np.where(time < 30e-9, rising, exponential(time, 30e-9, taus[1], STEP, 0.0))


def expected(tau):
    return tau * math.log(STEP / TOLERANCE)


def run_cli(*args):
    result = run_measure("settling", *args)
    return result.returncode, result.figures, result.stderr


def window_args(path):
    return [path, "--window", WINDOW, "--final", FINAL, "--tolerance", TOLERANCE]


@pytest.mark.parametrize("tau", [120e-12, 400e-12])
def test_exponential(tau):
    time = simulator_grid()
    values = exponential(time, 10e-9, tau, 0.0, STEP)
    settle, final = settling_time(time, values, 10e-9, WINDOW, FINAL, TOLERANCE)
    print(f"tau {tau * 1e12:.0f} ps: {settle * 1e12:.2f} ps, expected {expected(tau) * 1e12:.2f} ps")
    assert settle == pytest.approx(expected(tau), abs=2e-12)
    assert final == pytest.approx(STEP, rel=1e-9)


@pytest.mark.parametrize("taus", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_worst_edge_in_either_order(tmp_path, taus):
    time = simulator_grid()
    path = tmp_path / "steps.txt"
    write_table(path, ["time", "v(outp)"], [time, two_edges(time, taus)])
    code, figures, _ = run_cli(*window_args(path), "--column", "v(outp)", "--edges", "10n,30n")
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(expected(200e-12) * 1e9, abs=0.002)


@pytest.mark.parametrize("order", [("v(outp)", "v(outn)"), ("v(outn)", "v(outp)")])
def test_worst_column_in_either_order(tmp_path, order):
    time = simulator_grid()
    path = tmp_path / "steps.txt"
    write_table(path, ["time", "v(outp)", "v(outn)"],
                [time, two_edges(time, (150e-12, 150e-12)), two_edges(time, (300e-12, 300e-12))])
    code, figures, _ = run_cli(*window_args(path), "--column", order[0], "--column", order[1],
                               "--edges", "10n,30n", "--name", "settle_fs_ns")
    assert code == 0
    assert figures["settle_fs_ns"] == pytest.approx(expected(300e-12) * 1e9, abs=0.002)


def test_differential_column(tmp_path):
    time = simulator_grid()
    path = tmp_path / "steps.txt"
    half = two_edges(time, (100e-12, 250e-12)) / 2
    write_table(path, ["time", "v(outp)", "v(outn)"], [time, 1.0 + half, 1.0 - half])
    code, figures, _ = run_cli(*window_args(path), "--column", "v(outp)", "--minus", "v(outn)",
                               "--edges", "10n,30n")
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(expected(250e-12) * 1e9, abs=0.002)


def test_never_outside():
    time = simulator_grid()
    settle, _ = settling_time(time, np.full_like(time, STEP), 10e-9, WINDOW, FINAL, TOLERANCE)
    assert settle == 0.0


def test_slow_edge_not_settled(tmp_path):
    time = simulator_grid()
    path = tmp_path / "slow.txt"
    write_table(path, ["time", "v(outp)"], [time, exponential(time, 10e-9, 3e-9, 0.0, STEP)])
    code, figures, error = run_cli(*window_args(path), "--column", "v(outp)", "--edges", "10n")
    assert code != 0 and not figures
    assert "not settled" in error


def test_window_past_the_data():
    time = simulator_grid()
    with pytest.raises(MeasureError, match="covers"):
        settling_time(time, np.zeros_like(time), 40e-9, WINDOW, FINAL, TOLERANCE)
