# Input checks shared by the measure scripts

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.settling import settling_time  # noqa: E402
from measure.waveform import interval_averages, read_table  # noqa: E402

ARGUMENTS = {
    "linearity": ["--plus", "v(outp)", "--minus", "v(outn)", "--start", "0", "--period", "1n",
                  "--count", "4"],
    "spectrum": ["--column", "v(outp)", "--start", "0", "--period", "1n", "--samples", "8",
                 "--cycles", "1", "--points", "1"],
    "settling": ["--column", "v(outp)", "--edges", "1n,3n,5n,7n", "--codes", "255,0,255,0",
                 "--window", "2n", "--final", "1n", "--tolerance", "0.01"],
    "wakeup": ["--plus", "v(outp)", "--minus", "v(outn)", "--code", "128", "--level", "6n,8n",
               "--release", "1n", "--window", "8n", "--name", "wake_ns", "--hold", "1n",
               "--tolerance", "0.01"],
    "burst": ["--margin", "v(outp)", "--load", "v(outn)", "--first", "3n", "--last", "4n",
              "--period", "1n", "--lead", "0.5n", "--after", "2n", "--load-min", "0.1",
              "--load-max", "1"],
}

FAULTS = [
    ("missing.txt", "cannot read"),
    ("garbled.txt", "line 6: cannot parse"),
    ("nan.txt", "not finite"),
    ("truncated.txt", "fields where the header names 3"),
    ("short.txt", "too few points"),
    ("notime.txt", "not time"),
    ("backwards.txt", "time runs backwards"),
    ("sparse.txt", "too few points for"),
]


def run_cli(module, *args):
    return run_measure(module, *args)


@pytest.mark.parametrize("module", ARGUMENTS)
@pytest.mark.parametrize("name, message", FAULTS)
def test_bad_input_fails(module, name, message):
    completed = run_cli(module, CASES / name, *ARGUMENTS[module])
    assert completed.returncode != 0
    assert message in completed.stderr
    assert " = " not in completed.stdout


@pytest.mark.parametrize("module", ARGUMENTS)
def test_missing_column_fails(module):
    arguments = [text.replace("v(outp)", "v(nowhere)") for text in ARGUMENTS[module]]
    completed = run_cli(module, CASES / "good.txt", *arguments)
    assert completed.returncode != 0
    assert "no column 'v(nowhere)'" in completed.stderr
    assert " = " not in completed.stdout


def test_ngspice_layout():
    table = read_table(CASES / "wrdata_format.txt")
    print(f"{len(table.time)} points, columns {table.names}")
    assert table.names == ["time", "i(vsensep)", "i(vsensen)", "v(outp)", "v(outn)"]
    assert np.array_equal(table.column("vsensep#branch"), table.column("I(vsensep)"))

    # expect 50 ohm times 2 pF, delayed by half the 50 ps ramp
    settle = settling_time(table.time, table.column("v(outp)"), 1e-9, 4e-9, 1.1, 0.5e-9, 1e-3)
    expected = 25e-12 + 100e-12 * np.log(0.1 / 1e-3)
    print(f"settled in {settle * 1e12:.1f} ps to 1.1 V, expected {expected * 1e12:.1f} ps")
    assert settle == pytest.approx(expected, abs=10e-12)


def test_interval_averages_exact():
    time = np.array([0.0, 1.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 4.0, 4.0, 0.0])
    averages = interval_averages(time, values, [0.0, 0.5, 1.0, 2.0, 4.0])
    assert averages == pytest.approx([0.5, 1.5, 4.0, 3.0], rel=1e-12)
