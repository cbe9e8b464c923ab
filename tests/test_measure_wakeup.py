# Wake-up measure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from make_records import COLUMNS, UNIT, wakeup_record  # noqa: E402
from measure_cli import run_measure  # noqa: E402
from measure.waveform import write_table  # noqa: E402

TOLERANCE = 7.8125e-6
DELAYS = (5e-9, 4e-9)


def expected(delay, tau, units):
    # an exponential from 0 mA enters the band when units x UNIT x exp(-t / tau) = TOLERANCE
    return delay + tau * math.log(units * UNIT / TOLERANCE)


def run_cli(path, *extra):
    arguments = [path, "--plus", "i(vsensep)", "--minus", "i(vsensen)", "--code", "128",
                 "--level", "59n,79n", "--release", "10n", "--window", "69n", "--name", "wake_ns",
                 "--release", "90n", "--window", "60n", "--name", "pulse_wake_ns", "--hold", "5n",
                 "--tolerance", TOLERANCE, *extra]
    result = run_measure("wakeup", *arguments)
    return result.returncode, result.figures, result.stderr


def write_record(tmp_path, **shape):
    path = tmp_path / "wakeup.txt"
    write_table(path, COLUMNS, wakeup_record(**shape))
    return path


def test_known_answer(tmp_path):
    taus = ((3e-9, 2e-9), (2.5e-9, 3.5e-9))
    code, figures, _ = run_cli(write_record(tmp_path, taus=taus))
    assert code == 0
    first = expected(DELAYS[0], taus[0][0], 128)
    pulse = expected(DELAYS[1], taus[1][1], 127)
    print(f"expected {first * 1e9:.4f} and {pulse * 1e9:.4f} ns")
    assert figures["wake_ns"] == pytest.approx(first * 1e9, abs=0.02)
    assert figures["pulse_wake_ns"] == pytest.approx(pulse * 1e9, abs=0.02)


@pytest.mark.parametrize("slow", [0, 1])
def test_worst_output_in_either_order(tmp_path, slow):
    taus = [[2e-9, 2e-9], [2e-9, 2e-9]]
    taus[0][slow] = 4e-9
    taus[1][1 - slow] = 5e-9
    code, figures, _ = run_cli(write_record(tmp_path, taus=taus))
    assert code == 0
    units = [128, 127]
    assert figures["wake_ns"] == pytest.approx(
        expected(DELAYS[0], 4e-9, units[slow]) * 1e9, abs=0.02)
    assert figures["pulse_wake_ns"] == pytest.approx(
        expected(DELAYS[1], 5e-9, units[1 - slow]) * 1e9, abs=0.02)


def test_releases_in_either_order(tmp_path):
    # the figures follow their own releases when the options come the other way round
    taus = ((3e-9, 2e-9), (2.5e-9, 3.5e-9))
    path = write_record(tmp_path, taus=taus)
    arguments = [path, "--plus", "i(vsensep)", "--minus", "i(vsensen)", "--code", "128",
                 "--level", "59n,79n", "--release", "90n", "--window", "60n", "--name",
                 "pulse_wake_ns", "--release", "10n", "--window", "69n", "--name", "wake_ns",
                 "--hold", "5n", "--tolerance", TOLERANCE]
    result = run_measure("wakeup", *arguments)
    assert result.returncode == 0
    assert result.figures["wake_ns"] == pytest.approx(
        expected(DELAYS[0], taus[0][0], 128) * 1e9, abs=0.02)


def test_flat_record_fails():
    code, figures, error = run_cli(CASES / "wakeup_flat.txt")
    assert code != 0 and not figures
    assert "not running at full scale" in error


def test_wrong_level_fails():
    code, figures, error = run_cli(CASES / "wakeup_wrong_level.txt")
    assert code != 0 and not figures
    assert "sum to 0.9961 mA" in error


def test_swapped_outputs_fail(tmp_path):
    path = write_record(tmp_path)
    arguments = [path, "--plus", "i(vsensen)", "--minus", "i(vsensep)", "--code", "128",
                 "--level", "59n,79n", "--release", "10n", "--window", "69n", "--name", "wake_ns",
                 "--hold", "5n", "--tolerance", TOLERANCE]
    result = run_measure("wakeup", *arguments)
    assert result.returncode != 0
    assert "differ by -1.000 LSB" in result.stderr


def test_wrong_code_fails(tmp_path):
    code, figures, error = run_cli(write_record(tmp_path, code=129))
    assert code != 0 and not figures
    assert "differ by 3.000 LSB" in error


def test_recovery_to_another_level_fails(tmp_path):
    # back at code 130 after the pulse, two units off on each output
    code, figures, error = run_cli(write_record(tmp_path, recovered_code=130))
    assert code != 0
    assert "not settled after the release at 9e-08 s" in error
    assert not figures


def test_pulse_that_does_nothing_fails(tmp_path):
    # pd ignored: the outputs never leave the band after the second release
    code, figures, error = run_cli(write_record(tmp_path, pulse_drop=False))
    assert code != 0
    assert "never outside" in error
    assert not figures


def test_entry_inside_the_level_window_fails(tmp_path):
    # outp sits two tolerances high until 60 ns, just inside the level's window from 59 ns
    time, plus, minus = wakeup_record()
    plus = np.where((time > 20e-9) & (time < 60e-9), plus + 2 * TOLERANCE, plus)
    path = tmp_path / "wakeup.txt"
    write_table(path, COLUMNS, [time, plus, minus])
    code, figures, error = run_cli(path)
    assert code != 0 and not figures
    assert "inside the running level's window" in error


def test_not_settled_at_the_end_fails(tmp_path):
    code, figures, error = run_cli(write_record(tmp_path, taus=((2e-9, 2e-9), (2e-9, 12e-9))))
    assert code != 0
    assert "not settled after the release at 9e-08 s" in error or "last 5e-09 s" in error


def test_level_outside_every_window_fails(tmp_path):
    code, _, error = run_cli(write_record(tmp_path), "--level", "80n,89n")
    assert code != 0
    assert "lies inside no release's window" in error


# both channels of the pair

PAIR_COLUMNS = ["time", "i(vsensep_i)", "i(vsensen_i)", "i(vsensep_q)", "i(vsensen_q)"]


def write_pair(tmp_path, first=None, second=None):
    # one grid for both channels, each with its own shape
    time, *channel_i = wakeup_record(**(first or {}))
    _, *channel_q = wakeup_record(**(second or {}))
    path = tmp_path / "wakeup_pair.txt"
    write_table(path, PAIR_COLUMNS, [time, *channel_i, *channel_q])
    return path


def run_pair(path, *extra):
    arguments = [path, "--plus", "i(vsensep_i)", "--minus", "i(vsensen_i)",
                 "--plus", "i(vsensep_q)", "--minus", "i(vsensen_q)", "--code", "128",
                 "--level", "59n,79n", "--release", "10n", "--window", "69n", "--name", "wake_ns",
                 "--release", "90n", "--window", "60n", "--name", "pulse_wake_ns", "--hold", "5n",
                 "--tolerance", TOLERANCE, *extra]
    result = run_measure("wakeup", *arguments)
    return result.returncode, result.figures, result.stdout, result.stderr


@pytest.mark.parametrize("slow", [0, 1])
def test_pair_takes_the_worst_channel(tmp_path, slow):
    shapes = [{"taus": ((2e-9, 2e-9), (2e-9, 2e-9))}, {"taus": ((2e-9, 2e-9), (2e-9, 2e-9))}]
    shapes[slow] = {"taus": ((2e-9, 4.5e-9), (5e-9, 2e-9))}
    code, figures, output, _ = run_pair(write_pair(tmp_path, *shapes))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected(DELAYS[0], 4.5e-9, 127) * 1e9, abs=0.02)
    assert figures["pulse_wake_ns"] == pytest.approx(expected(DELAYS[1], 5e-9, 128) * 1e9,
                                                     abs=0.02)
    assert "i(vsensep_q) and i(vsensen_q): running level" in output


def test_pair_channel_at_the_wrong_level_fails(tmp_path):
    code, figures, _, error = run_pair(write_pair(tmp_path, second={"unit": UNIT / 2}))
    assert code != 0 and not figures
    assert "i(vsensep_q) and i(vsensen_q): the outputs sum to 0.9961 mA" in error


def test_pair_channel_that_never_recovers_fails(tmp_path):
    code, figures, _, error = run_pair(write_pair(tmp_path, second={"recovered_code": 130}))
    assert code != 0 and not figures
    assert "not settled after the release at 9e-08 s" in error


def test_pair_unpaired_outputs_fail(tmp_path):
    path = write_pair(tmp_path)
    arguments = [path, "--plus", "i(vsensep_i)", "--minus", "i(vsensen_i)",
                 "--plus", "i(vsensep_q)", "--code", "128", "--level", "59n,79n",
                 "--release", "10n", "--window", "69n", "--name", "wake_ns", "--hold", "5n",
                 "--tolerance", TOLERANCE]
    result = run_measure("wakeup", *arguments)
    assert result.returncode != 0
    assert "2 --plus but 1 --minus" in result.stderr


def test_single_channel_output_carries_no_label(tmp_path):
    result = run_measure("wakeup", write_record(tmp_path), "--plus", "i(vsensep)", "--minus",
                         "i(vsensen)", "--code", "128", "--level", "59n,79n", "--release", "10n",
                         "--window", "69n", "--name", "wake_ns", "--hold", "5n",
                         "--tolerance", TOLERANCE)
    assert result.returncode == 0
    assert result.stdout.splitlines()[1].startswith("running level ")
