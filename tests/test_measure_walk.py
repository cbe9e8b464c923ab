# Held-code walk tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.linearity import WALK_CODES, ramp_figures, superposed_codes  # noqa: E402
from measure.waveform import write_table  # noqa: E402

UNIT = 7.8125e-6
HOLD = 150e-9
EDGE = 100e-12
DELAY = 0.6e-9
TAU = 4e-9


def cells(unary=None, binary=(1, 2, 4)):
    """Unit counts of the 31 unary cells and the three binary cells."""
    counts = np.full(31, 8.0)
    for cell, units in (unary or {}).items():
        counts[cell - 1] = units
    return counts, np.asarray(binary, dtype=float)


def code_units(code, counts, binary):
    # the units that a code steers to outp, summed cell by cell
    return counts[: code >> 3].sum() + sum(binary[bit] for bit in range(3) if code >> bit & 1)


def direct_ramp(counts, binary):
    """Every code's differential current from the cells themselves, without the walk."""
    total = counts.sum() + binary.sum()
    return np.array([(2 * code_units(code, counts, binary) - total) * UNIT for code in range(256)])


def write_walk(path, counts, binary, codes=WALK_CODES, drift=None, full_scale_error=0.0,
               plus="i(vsensep)", minus="i(vsensen)"):
    """A transient that holds each code for HOLD, the output settling after each flip."""
    total = counts.sum() + binary.sum()
    levels = np.array([(2 * code_units(code, counts, binary) - total) * UNIT for code in codes])
    if codes[-1] == 255:
        levels[-1] += full_scale_error * 2 * UNIT

    # a non-uniform grid, dense after each flip
    generator = np.random.default_rng(3)
    time = [0.0]
    for hold in range(len(codes)):
        start = hold * HOLD
        fine = start + np.sort(generator.uniform(0, 30e-9, 120))
        coarse = np.arange(start + 30e-9, start + HOLD, 2e-9)
        time += list(fine) + list(coarse) + [start + EDGE]
    time = np.unique(np.append(time, len(codes) * HOLD))

    # code column ramps over the edge, the current follows a delay later
    hold = np.minimum((time // HOLD).astype(int), len(codes) - 1)
    within = time - hold * HOLD
    previous = np.where(hold > 0, np.asarray(codes)[np.maximum(hold - 1, 0)], codes[0])
    ramp = np.clip(within / EDGE, 0, 1)
    code = previous + (np.asarray(codes)[hold] - previous) * np.where(hold > 0, ramp, 1)
    before = np.where(hold > 0, levels[np.maximum(hold - 1, 0)], levels[0])
    settle = np.where(within > DELAY, 1 - np.exp(-(within - DELAY) / TAU), 0)
    current = before + (levels[hold] - before) * np.where(hold > 0, settle, 1)
    if drift is not None:
        bad, lsb = drift
        current += np.where(hold == bad, lsb * 2 * UNIT * within / HOLD, 0)
    outp = (total * UNIT + current) / 2
    outn = (total * UNIT - current) / 2
    write_table(path, ["time", "v(code)", plus, minus], [time, code, outp, outn])
    return path


def run_walk(path, *extra):
    result = run_measure("linearity", path, "--plus", "i(vsensep)", "--minus", "i(vsensen)",
                         "--walk", "v(code)", *extra)
    return result.returncode, result.figures, result.stderr


def test_one_heavy_unary_cell(tmp_path):
    # the first unary cell carries 9 units, so lsb = 256/255 units
    counts, binary = cells({1: 9})
    code, figures, _ = run_walk(write_walk(tmp_path / "walk.txt", counts, binary))
    assert code == 0
    assert figures["full_scale_ma"] == pytest.approx(256 * UNIT * 1e3, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(247 / 256, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(2 * 255 / 256 - 1, abs=1e-4)
    assert figures["step_min_lsb"] == pytest.approx(255 / 256, abs=1e-4)
    assert abs(figures["superposition_lsb"]) < 1e-6


@pytest.mark.parametrize("unary, binary", [
    ({3: 8.6, 25: 7.5}, (1.1, 2.0, 3.9)),
    ({3: 7.5, 25: 8.6}, (0.9, 2.1, 4.2)),
    ({12: 8.3, 17: 7.6, 30: 8.2}, (1.0, 1.8, 4.0)),
])
def test_walk_matches_every_code_summed(tmp_path, unary, binary):
    counts, binary = cells(unary, binary)
    expected = ramp_figures(direct_ramp(counts, binary))
    code, figures, _ = run_walk(write_walk(tmp_path / "walk.txt", counts, binary))
    assert code == 0
    for name in ("full_scale_ma", "inl_lsb", "dnl_lsb", "step_min_lsb"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-4 * max(1, expected[name]))


def test_swapped_cells_move_the_worst_code():
    # the same cells in the other order must move the worst code with them
    first = cells({3: 8.6, 25: 7.5})
    swapped = cells({3: 7.5, 25: 8.6})
    worst = []
    for counts, binary in (first, swapped):
        total = counts.sum() + binary.sum()
        levels = [(2 * code_units(code, counts, binary) - total) * UNIT for code in WALK_CODES]
        built, held = superposed_codes(np.array(levels))
        assert built == pytest.approx(direct_ramp(counts, binary), abs=1e-12)
        worst.append(ramp_figures(built)["inl_code"])
    print(f"worst INL at code {worst[0]}, swapped at code {worst[1]}")
    assert worst[0] != worst[1]


def test_binary_steps_enter_every_group():
    # a binary cell of 4.5 units raises code 4 and every code that holds it, never code 8
    counts, binary = cells(binary=(1, 2, 4.5))
    total = counts.sum() + binary.sum()
    levels = [(2 * code_units(code, counts, binary) - total) * UNIT for code in WALK_CODES]
    built, _ = superposed_codes(np.array(levels))
    steps = np.diff(built) / (2 * UNIT)
    assert steps[3] == pytest.approx(1.5) and steps[7] == pytest.approx(0.5)
    assert steps[4 + 8 * 17 - 1] == pytest.approx(1.5)


@pytest.mark.parametrize("change, message", [
    (lambda codes: codes[:20] + codes[21:], "missing \\[136\\]"),
    (lambda codes: codes[:26] + [codes[20]] + codes[26:], "repeated \\[136\\]"),
    (lambda codes: codes[:20] + [codes[21], codes[20]] + codes[22:], "out of order"),
    (lambda codes: codes[:-1], "missing \\[255\\]"),
    (lambda codes: codes[:10] + [52] + codes[11:], "not in the walk \\[52\\]"),
])
def test_damaged_walk_fails(tmp_path, change, message):
    counts, binary = cells()
    codes = change(list(WALK_CODES))
    code, figures, stderr = run_walk(write_walk(tmp_path / "walk.txt", counts, binary, codes=codes))
    assert code != 0 and not figures
    assert re.search(message, stderr)


def test_unsettled_hold_fails(tmp_path):
    counts, binary = cells()
    path = write_walk(tmp_path / "walk.txt", counts, binary, drift=(12, 0.1))
    code, figures, stderr = run_walk(path)
    assert code != 0 and not figures
    assert "hold of code 72 has not settled" in stderr


def test_held_full_scale_off_the_built_one_fails(tmp_path):
    counts, binary = cells()
    path = write_walk(tmp_path / "walk.txt", counts, binary, full_scale_error=0.2)
    code, figures, stderr = run_walk(path)
    assert code != 0 and not figures
    assert "off the held code 255" in stderr


def test_swapped_loads_fail(tmp_path):
    counts, binary = cells()
    path = write_walk(tmp_path / "walk.txt", counts, binary, plus="i(vsensen)", minus="i(vsensep)")
    code, figures, stderr = run_walk(path)
    assert code != 0 and not figures
    assert "wrong way" in stderr


def test_flat_walk_fails(tmp_path):
    counts, binary = cells({cell: 0 for cell in range(1, 32)}, (0, 0, 0))
    code, figures, stderr = run_walk(write_walk(tmp_path / "walk.txt", counts, binary))
    assert code != 0 and not figures
    assert "flat" in stderr


def test_walk_takes_no_ramp_timing(tmp_path):
    counts, binary = cells()
    code, _, stderr = run_walk(write_walk(tmp_path / "walk.txt", counts, binary), "--start", "10n")
    assert code != 0
    assert "takes no" in stderr
