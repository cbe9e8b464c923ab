# Sample spread tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def write_samples(folder, values):
    for number, (inl, dnl) in enumerate(values, 1):
        sample = folder / f"typ_sample_{640000 + number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"read 4373 points from held_walk.dat\n"
                                        f"inl_lsb = {inl}\ndnl_lsb = {dnl}\n")


def spread(folder, samples, above="0.25"):
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "sample_spread.py"), str(folder),
                                "--samples", str(samples), "--above", above],
                               capture_output=True, text=True)
    print(completed.stdout + completed.stderr)
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)
    return completed.returncode, {name: float(value) for name, value in figures.items()}, completed.stderr


@pytest.mark.parametrize("values", [[(0.1, 0.3), (0.3, 0.1), (0.2, 0.05)],
                                    [(0.3, 0.1), (0.2, 0.05), (0.1, 0.3)]])
def test_known_spread_in_either_order(tmp_path, values):
    write_samples(tmp_path, values)
    code, figures, _ = spread(tmp_path, 3)
    assert code == 0
    assert figures["inl_lsb_worst"] == pytest.approx(0.3)
    assert figures["inl_lsb_mean"] == pytest.approx(0.2)
    assert figures["inl_lsb_above"] == 1
    assert figures["dnl_lsb_worst"] == pytest.approx(0.3)
    assert figures["dnl_lsb_mean"] == pytest.approx(0.15)
    assert figures["dnl_lsb_above"] == 1


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [(0.1, 0.1), (0.2, 0.1)])
    code, figures, stderr = spread(tmp_path, 3)
    assert code != 0 and not figures
    assert "2 sample post logs" in stderr


def test_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, [(0.1, 0.1), (0.2, 0.1)])
    log = tmp_path / "typ_sample_640002" / "post.log"
    log.write_text(log.read_text().replace("dnl_lsb", "error: the walk holds 35 codes\n#"))
    code, figures, stderr = spread(tmp_path, 2)
    assert code != 0 and not figures
    assert "dnl_lsb 0 times" in stderr
