# Ramp linearity tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.linearity import ramp_errors, ramp_figures  # noqa: E402
from measure.waveform import MeasureError, write_table  # noqa: E402

UNIT = 7.8125e-6
LSB = 2 * UNIT
PERIOD = 20e-9
SAMPLE = 15e-9


def ramp(bow=0.0, offsets=None):
    """Differential current per code, with a parabolic bow and displaced codes in LSB."""
    codes = np.arange(256)
    error = bow * 4 * codes * (255 - codes) / 255 ** 2
    for code, offset in (offsets or {}).items():
        error[code] += offset
    return (2 * codes - 255) * UNIT + error * LSB


def write_ramp(path, current, plus="i(vsensep)", minus="i(vsensen)"):
    # hold each code for a period after a 0.4 ns transition
    edges = np.arange(len(current)) * PERIOD
    previous = np.concatenate((current[:1], current[:-1]))
    time = np.column_stack((edges, edges + 0.4e-9, edges + 7e-9)).ravel()
    level = np.column_stack((previous, current, current)).ravel()
    time = np.append(time, len(current) * PERIOD)
    level = np.append(level, current[-1])
    outp = (255 * UNIT + level) / 2
    outn = (255 * UNIT - level) / 2
    write_table(path, ["time", plus, minus], [time, outp, outn])
    return path


def run_cli(*args):
    result = run_measure("linearity", *args)
    return result.returncode, result.figures, result.stderr


def ramp_args(path, plus="i(vsensep)", minus="i(vsensen)"):
    return [path, "--plus", plus, "--minus", minus, "--start", SAMPLE, "--period", PERIOD]


def test_planted_bow_and_step(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", ramp(bow=0.3, offsets={128: 0.4}))
    code, figures, _ = run_cli(*ramp_args(path))
    assert code == 0
    assert figures["full_scale_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-6)
    assert figures["lsb"] == pytest.approx(LSB, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.7, abs=0.002)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=0.002)
    assert figures["step_min_lsb"] == pytest.approx(0.6, abs=0.002)


def test_ideal_ramp():
    figures = ramp_figures(ramp())
    print(f"inl {figures['inl_lsb']:.2e}, dnl {figures['dnl_lsb']:.2e} LSB")
    assert figures["inl_lsb"] < 1e-9 and figures["dnl_lsb"] < 1e-9
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_non_monotonic_step():
    figures = ramp_figures(ramp(offsets={100: -1.5}))
    print(f"smallest step {figures['step_min_lsb']:.4f} LSB into code {figures['step_min_code']}")
    assert figures["step_min_lsb"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["step_min_code"] == 100


@pytest.mark.parametrize("offsets", [{50: 0.5, 200: -0.8}, {50: -0.8, 200: 0.5},
                                     {50: 0.8, 200: -0.5}, {50: -0.5, 200: 0.8}])
def test_worst_code_in_either_order(offsets):
    figures = ramp_figures(ramp(offsets=offsets))
    worst = max(offsets, key=lambda code: abs(offsets[code]))
    print(f"offsets {offsets}: inl {figures['inl_lsb']:.4f}, dnl {figures['dnl_lsb']:.4f}")
    assert figures["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert figures["step_min_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["inl_code"] == worst


def test_swapped_loads_fail(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", ramp(bow=0.3))
    code, figures, error = run_cli(*ramp_args(path, plus="i(vsensen)", minus="i(vsensep)"))
    assert code != 0 and not figures
    assert "wrong way" in error


def test_falling_ramp_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", ramp()[::-1])
    code, figures, error = run_cli(*ramp_args(path))
    assert code != 0 and not figures
    assert "wrong way" in error


def test_ramp_past_the_data_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", ramp()[:200])
    code, figures, error = run_cli(*ramp_args(path))
    assert code != 0 and not figures
    assert "covers" in error


def test_errors_per_code():
    lsb, inl, dnl = ramp_errors(ramp(bow=0.3, offsets={128: 0.4, 40: -0.25}))
    expected = 0.3 * 4 * np.arange(256) * (255 - np.arange(256)) / 255 ** 2
    expected[128] += 0.4
    expected[40] -= 0.25
    print(f"inl at 40, 128: {inl[40]:.4f}, {inl[128]:.4f}; dnl into 40, 41: {dnl[39]:.4f}, {dnl[40]:.4f}")
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert len(inl) == 256 and len(dnl) == 255
    assert inl == pytest.approx(expected, abs=1e-9)
    assert dnl == pytest.approx(np.diff(expected), abs=1e-9)
    assert dnl[39] < -0.2 and dnl[40] > 0.2


def test_errors_agree_with_figures():
    current = ramp(offsets={50: 0.8, 200: -0.5})
    _, inl, dnl = ramp_errors(current)
    figures = ramp_figures(current)
    assert np.abs(inl).max() == figures["inl_lsb"]
    assert np.abs(dnl).max() == figures["dnl_lsb"]
    assert int(np.abs(dnl).argmax()) + 1 == figures["dnl_code"]


@pytest.mark.parametrize("current", [ramp()[::-1], np.full(256, 1e-3), ramp()[:2]])
def test_errors_reject_bad_ramps(current):
    with pytest.raises(MeasureError):
        ramp_errors(current)


def test_short_ramp_rejected():
    with pytest.raises(MeasureError):
        ramp_figures(ramp()[:2])


# Held codes from a DC sweep

def gray_order(count):
    # reflected Gray order of the three low bits, backwards in every other group of eight
    order = []
    for group in range(count // 8):
        within = [0, 1, 3, 2, 6, 7, 5, 4]
        order += [8 * group + code for code in (within if group % 2 == 0 else within[::-1])]
    return np.array(order)


def write_sweep(path, current, scale="v-sweep", order=None):
    # whole sweep points hold the codes in the given order, half points lie between them
    order = np.arange(len(current)) if order is None else order
    sweep = np.arange(0, len(order) - 0.5 + 1e-9, 0.5)
    index = np.floor(sweep + 1e-9).astype(int)
    following = np.minimum(index + 1, len(order) - 1)
    fraction = sweep - index
    level = current[order[index]] + fraction * (current[order[following]] - current[order[index]])
    code = np.where(fraction == 0, order[index], order[index] + 0.5)
    outp = (255 * UNIT + level) / 2
    outn = (255 * UNIT - level) / 2
    write_table(path, [scale, "v(code)", "i(vsensep)", "i(vsensen)"], [sweep, code, outp, outn])
    return path


def held_args(path):
    return [path, "--plus", "i(vsensep)", "--minus", "i(vsensen)", "--held", "v(code)"]


def test_held_codes_give_the_ramp_figures(tmp_path):
    current = ramp(bow=0.3, offsets={128: 0.4})
    code, figures, _ = run_cli(*held_args(write_sweep(tmp_path / "sweep.txt", current)))
    assert code == 0
    assert figures["inl_lsb"] == pytest.approx(ramp_figures(current)["inl_lsb"], abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=0.002)
    assert figures["full_scale_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-6)


def test_held_codes_in_gray_order_are_sorted_by_code(tmp_path):
    current = ramp(offsets={40: -0.6})
    path = write_sweep(tmp_path / "sweep.txt", current, order=gray_order(256))
    code, figures, _ = run_cli(*held_args(path))
    assert code == 0
    assert figures["step_min_lsb"] == pytest.approx(0.4, abs=0.002)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.002)


def test_held_sweep_that_stops_early_fails(tmp_path):
    # a sweep cut short by a point that did not converge
    current = ramp()[:200]
    code, _, stderr = run_cli(*held_args(write_sweep(tmp_path / "sweep.txt", current)))
    assert code != 0
    assert "every code" in stderr


def test_held_sweep_with_a_repeated_code_fails(tmp_path):
    order = np.arange(256)
    order[17] = 16
    path = write_sweep(tmp_path / "sweep.txt", ramp(), order=order)
    code, _, stderr = run_cli(*held_args(path))
    assert code != 0
    assert "miss [17], repeat [16]" in stderr


def test_held_point_between_codes_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", ramp())
    lines = path.read_text().splitlines()
    fields = lines[21].split()
    fields[1] = "1.0250000000e+01"
    lines[21] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, _, stderr = run_cli(*held_args(path))
    assert code != 0
    assert "not a whole code" in stderr


def test_held_needs_a_sweep_scale(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", ramp(), scale="time")
    code, _, stderr = run_cli(*held_args(path))
    assert code != 0
    assert "not v-sweep" in stderr


def test_held_takes_no_ramp_timing(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", ramp())
    code, _, stderr = run_cli(*held_args(path), "--start", SAMPLE)
    assert code != 0
    assert "takes no --start" in stderr


def test_ramp_needs_start_and_period(tmp_path):
    path = write_ramp(tmp_path / "ramp.txt", ramp())
    code, _, stderr = run_cli(path, "--plus", "i(vsensep)", "--minus", "i(vsensen)")
    assert code != 0
    assert "--start and --period" in stderr
