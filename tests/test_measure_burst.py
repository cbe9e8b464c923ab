# Burst margin tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.waveform import write_table  # noqa: E402

PERIOD = 20e-9
LEAD = 0.5e-9
FIRST = 150e-9
LAST = 450e-9
AFTER = 1e-6
BASE = 60.0
SLOW_DIP = 5.0
TAU = 400e-9
DROOP = 20.0
LOAD = 50.0


def simulator_grid(stop=1.7e-6):
    """Non-uniform points, 0.1 to 0.5 ns apart, fixed seed, with one on each droop's peak."""
    generator = np.random.default_rng(5)
    steps = generator.uniform(0.1e-9, 0.5e-9, int(stop / 0.1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps), np.arange(FIRST, LAST, PERIOD) + 0.5e-9))
    time = np.unique(time)
    return time[time <= stop]


def droop(time, edges, depth, width=3e-9):
    # a triangle that opens 0.5 ns after each edge
    shape = np.zeros_like(time)
    for edge in edges:
        phase = (time - edge - 0.5e-9) / width
        shape += np.where((phase > 0) & (phase < 1), depth * (1 - phase), 0.0)
    return shape


def burst_record(time, slow_dip=SLOW_DIP, load=LOAD, droop_depth=DROOP, last=LAST, end=None):
    """Margin with a slow dip that starts at the first toggle, and a load that steps with the burst."""
    end = last + PERIOD if end is None else end
    edges = np.arange(FIRST, last + PERIOD / 2, PERIOD)
    since = np.clip(time - FIRST, 0, None)
    margin = BASE - np.where(time > FIRST, slow_dip * np.exp(-since / TAU), 0.0)
    margin = margin - droop(time, edges, droop_depth)
    current = 70.0 + np.where((time > FIRST) & (time < end), load, 0.0)
    return margin, current


def expected_sampled(slow_dip=SLOW_DIP):
    return BASE - slow_dip * math.exp(-(PERIOD - LEAD) / TAU)


def write_record(tmp_path, time, margin, current, name="burst.txt"):
    path = tmp_path / name
    write_table(path, ["time", "cascode_mv", "pass_ua"], [time, margin, current])
    return path


def run_cli(path, *extra):
    arguments = [path, "--margin", "cascode_mv", "--load", "pass_ua", "--first", FIRST, "--last",
                 LAST, "--period", PERIOD, "--lead", LEAD, "--after", AFTER, "--load-min", 30,
                 "--load-max", 90, *extra]
    return run_measure("burst", *arguments)


def test_slow_dip_and_droop(tmp_path):
    time = simulator_grid()
    path = write_record(tmp_path, time, *burst_record(time))
    completed = run_cli(path)
    assert completed.returncode == 0
    figures = completed.figures
    assert figures["burst_margin_before_mv"] == pytest.approx(BASE, abs=1e-9)
    assert figures["burst_margin_mv"] == pytest.approx(expected_sampled(), abs=1e-6)
    assert figures["burst_dip_mv"] == pytest.approx(BASE - expected_sampled(), abs=1e-6)
    assert figures["burst_lowest_ns"] == pytest.approx((PERIOD - LEAD) * 1e9, abs=1e-6)

    # the first droop peaks 0.5 ns after the first toggle, on top of the slow dip
    lowest = BASE - SLOW_DIP * math.exp(-0.5e-9 / TAU) - DROOP
    assert figures["burst_margin_any_mv"] == pytest.approx(lowest, abs=1e-6)
    expected_load = LOAD * (1 - (LEAD - 0) / (LAST - FIRST))
    assert figures["burst_load_ua"] == pytest.approx(expected_load, rel=0.01)


def test_twice_the_dip(tmp_path):
    time = simulator_grid()
    path = write_record(tmp_path, time, *burst_record(time, slow_dip=2 * SLOW_DIP))
    completed = run_cli(path)
    assert completed.returncode == 0
    assert completed.figures["burst_margin_mv"] == pytest.approx(expected_sampled(2 * SLOW_DIP),
                                                                   abs=1e-6)


def test_rising_margin_is_no_dip(tmp_path):
    time = simulator_grid()
    margin, current = burst_record(time, slow_dip=-SLOW_DIP, droop_depth=0.0)
    completed = run_cli(write_record(tmp_path, time, margin, current))
    assert completed.returncode == 0
    # the lowest sample is then the last one, 1 us after the last toggle
    lowest = BASE + SLOW_DIP * math.exp(-(LAST + AFTER - LEAD - FIRST) / TAU)
    assert completed.figures["burst_margin_mv"] == pytest.approx(lowest, abs=1e-6)
    assert completed.figures["burst_dip_mv"] == pytest.approx(BASE - lowest, abs=1e-6)
    assert completed.figures["burst_lowest_ns"] == pytest.approx((LAST + AFTER - LEAD - FIRST) * 1e9)


@pytest.mark.parametrize("depths", [(3.0, 8.0), (8.0, 3.0)])
def test_worst_of_burst_and_tail_in_either_order(tmp_path, depths):
    # one dip during the burst, another 500 ns after its end, and a deeper one past the tail
    time = simulator_grid()
    margin, current = burst_record(time, slow_dip=0.0, droop_depth=0.0)
    for depth, centre in zip(depths, (250e-9, LAST + 500e-9)):
        margin = margin - depth * np.exp(-((time - centre) / 30e-9) ** 2)
    margin = margin - 30.0 * np.exp(-((time - (LAST + AFTER + 100e-9)) / 30e-9) ** 2)
    completed = run_cli(write_record(tmp_path, time, margin, current))
    assert completed.returncode == 0
    assert completed.figures["burst_margin_mv"] == pytest.approx(BASE - 8.0, abs=0.05)
    assert completed.figures["burst_margin_any_mv"] == pytest.approx(BASE - 8.0, abs=0.05)


@pytest.mark.parametrize("load, message", [(0.0, "did not toggle"), (LOAD / 2, "did not toggle"),
                                           (-LOAD, "did not toggle"), (3 * LOAD, "did not toggle")])
def test_load_off_its_range_fails(tmp_path, load, message):
    time = simulator_grid()
    completed = run_cli(write_record(tmp_path, time, *burst_record(time, load=load)))
    assert completed.returncode != 0
    assert message in completed.stderr
    assert " = " not in completed.stdout


def test_burst_that_never_ends_fails(tmp_path):
    time = simulator_grid()
    margin, current = burst_record(time, end=time[-1] + 1e-9)
    completed = run_cli(write_record(tmp_path, time, margin, current))
    assert completed.returncode != 0
    assert "did not end" in completed.stderr


def test_record_shorter_than_the_tail_fails(tmp_path):
    time = simulator_grid(stop=1.2e-6)
    completed = run_cli(write_record(tmp_path, time, *burst_record(time)))
    assert completed.returncode != 0
    assert "the data covers" in completed.stderr


@pytest.mark.parametrize("extra, message", [(["--lead", "25n"], "--lead"),
                                            (["--last", "150n"], "at least two toggles"),
                                            (["--load-min", "95"], "load range")])
def test_bad_options_fail(tmp_path, extra, message):
    time = simulator_grid()
    completed = run_cli(write_record(tmp_path, time, *burst_record(time)), *extra)
    assert completed.returncode != 0
    assert message in completed.stderr


def test_last_toggle_off_the_clock_fails(tmp_path):
    time = simulator_grid()
    completed = run_cli(write_record(tmp_path, time, *burst_record(time)), "--last", "455n")
    assert completed.returncode != 0
    assert "whole number of periods" in completed.stderr
