# Settling time tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from make_records import COLUMNS, EDGES, STEP_CODES, UNIT, steps_record  # noqa: E402
from measure_cli import run_measure  # noqa: E402
from measure.settling import settling_time  # noqa: E402
from measure.waveform import MeasureError, write_table  # noqa: E402

STEP = 2e-3
TOLERANCE = 0.5 * 15.625e-6
WINDOW = 15e-9
FINAL = 3e-9
DELAY = 0.5e-9
STEP_TOLERANCE = 7.8125e-6
# The records' points lie up to 0.25 ns apart, so a linear crossing lands within about 20 ps.
STEP_ACCURACY = 0.02


def simulator_grid(stop=50e-9):
    """Non-uniform points, 2 to 8 ps apart, fixed seed."""
    generator = np.random.default_rng(11)
    steps = generator.uniform(2e-12, 8e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def exponential(time, edge, tau, start, stop):
    settled = stop + (start - stop) * np.exp(-np.clip(time - edge, 0, None) / tau)
    return np.where(time < edge, start, settled)


def expected(tau):
    return tau * math.log(STEP / TOLERANCE)


def step_expected(tau, start, code):
    # a differential step of two units a code, timed from the edge
    size = abs(code - start) * 2 * UNIT
    return DELAY + tau * math.log(size / STEP_TOLERANCE)


def run_cli(path, *extra):
    arguments = [path, "--column", "i(vsensep)", "--minus", "i(vsensen)",
                 "--edges", ",".join(f"{edge * 1e9:g}n" for edge in EDGES),
                 "--codes", ",".join(map(str, STEP_CODES)), "--before", "0",
                 "--window", "20n", "--final", "2n", "--tolerance", STEP_TOLERANCE,
                 "--full-scale-name", "settle_fs_ns", *extra]
    result = run_measure("settling", *arguments)
    return result.returncode, result.figures, result.stderr


def write_steps(tmp_path, taus, name="steps.txt"):
    path = tmp_path / name
    write_table(path, COLUMNS, steps_record(taus=taus))
    return path


@pytest.mark.parametrize("tau", [120e-12, 400e-12])
def test_exponential(tau):
    time = simulator_grid()
    values = exponential(time, 10e-9, tau, 0.0, STEP)
    settle = settling_time(time, values, 10e-9, WINDOW, STEP, FINAL, TOLERANCE)
    print(f"tau {tau * 1e12:.0f} ps: {settle * 1e12:.2f} ps, expected {expected(tau) * 1e12:.2f} ps")
    assert settle == pytest.approx(expected(tau), abs=2e-12)


def test_known_steps(tmp_path):
    taus = [0.4e-9, 0.3e-9, 0.5e-9, 0.2e-9, 0.6e-9, 0.2e-9, 0.25e-9, 0.3e-9]
    code, figures, _ = run_cli(write_steps(tmp_path, taus))
    assert code == 0

    # the worst step is the second 0 to 255, and the slowest one LSB step is smaller
    starts = [0] + STEP_CODES[:-1]
    times = [step_expected(tau, start, code) for tau, start, code in zip(taus, starts, STEP_CODES)]
    print(f"expected {', '.join(f'{value * 1e9:.4f}' for value in times)} ns")
    assert figures["settle_ns"] == pytest.approx(max(times) * 1e9, abs=STEP_ACCURACY)
    assert figures["settle_fs_ns"] == pytest.approx(max(times[:3]) * 1e9, abs=STEP_ACCURACY)


@pytest.mark.parametrize("slow, tau", [(1, 1.2e-9), (4, 4e-9)])
def test_worst_edge_in_either_order(tmp_path, slow, tau):
    # one slow edge, first a full-scale one, then a one LSB one
    taus = [0.3e-9] * len(EDGES)
    taus[slow] = tau
    code, figures, _ = run_cli(write_steps(tmp_path, taus))
    assert code == 0
    starts = [0] + STEP_CODES[:-1]
    worst = step_expected(taus[slow], starts[slow], STEP_CODES[slow])
    assert figures["settle_ns"] == pytest.approx(worst * 1e9, abs=STEP_ACCURACY)
    full = max(step_expected(taus[number], starts[number], STEP_CODES[number]) for number in range(3))
    assert figures["settle_fs_ns"] == pytest.approx(full * 1e9, abs=STEP_ACCURACY)


@pytest.mark.parametrize("order", [("i(vsensep)", "i(vsensen)"), ("i(vsensen)", "i(vsensep)")])
def test_sign_of_the_difference(tmp_path, order):
    # swapped outputs put code 255 below code 0, so full scale comes out negative
    path = write_steps(tmp_path, [0.3e-9] * len(EDGES))
    arguments = [path, "--column", order[0], "--minus", order[1],
                 "--edges", ",".join(f"{edge * 1e9:g}n" for edge in EDGES),
                 "--codes", ",".join(map(str, STEP_CODES)), "--before", "0",
                 "--window", "20n", "--final", "2n", "--tolerance", STEP_TOLERANCE]
    result = run_measure("settling", *arguments)
    if order[0] == "i(vsensep)":
        assert result.returncode == 0
    else:
        assert result.returncode != 0 and "full scale" in result.stderr


def test_flat_record_fails():
    code, figures, error = run_cli(CASES / "steps_flat.txt")
    assert code != 0 and not figures
    assert "full scale from the code 0 and 255 levels is 0 mA" in error


def test_wrong_level_fails():
    code, figures, error = run_cli(CASES / "steps_wrong_level.txt")
    assert code != 0 and not figures
    assert "not settled after the edge at 9e-08 s" in error


def test_wrong_code_everywhere_fails(tmp_path):
    # both code 128 windows at code 129: settled alike, and one LSB off the line
    path = tmp_path / "steps.txt"
    write_table(path, COLUMNS, steps_record(codes=[255, 0, 255, 127, 129, 127, 129, 0]))
    code, figures, error = run_cli(path)
    assert code != 0 and not figures
    assert "the code 128 level is +1.000 LSB" in error


def test_missing_step_fails(tmp_path):
    # the code stays at 127 where 128 was due, so the edge shows nothing to time
    path = tmp_path / "steps.txt"
    write_table(path, COLUMNS, steps_record(codes=[255, 0, 255, 127, 127, 127, 127, 0]))
    code, figures, error = run_cli(path, "--codes", "255,0,255,127,127,127,127,0")
    assert code == 1
    assert "never outside" in error


def test_code_held_once_fails(tmp_path):
    path = write_steps(tmp_path, [0.3e-9] * len(EDGES))
    code, figures, error = run_cli(path, "--codes", "255,0,255,127,128,127,128,1")
    assert code != 0 and not figures
    assert "code 1 is held once" in error


def test_slow_edge_not_settled(tmp_path):
    code, figures, error = run_cli(write_steps(tmp_path, [0.3e-9, 3e-9] + [0.3e-9] * 6))
    assert code != 0 and not figures
    assert "not settled" in error


def test_window_past_the_data():
    time = simulator_grid()
    with pytest.raises(MeasureError, match="covers"):
        settling_time(time, np.zeros_like(time), 40e-9, WINDOW, STEP, FINAL, TOLERANCE)


def test_never_outside():
    time = simulator_grid()
    with pytest.raises(MeasureError, match="never outside"):
        settling_time(time, np.full_like(time, STEP), 10e-9, WINDOW, STEP, FINAL, TOLERANCE)
