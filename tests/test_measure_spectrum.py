# Coherent spectrum tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_measure  # noqa: E402
from measure.spectrum import (fitted_spur, quantiser_floor, sine_codes,  # noqa: E402
                              transient_fitted_spur, transient_sfdr)
from measure.waveform import MeasureError  # noqa: E402
from measure.waveform import write_table  # noqa: E402

SAMPLES = 256
CYCLES = 25
POINTS = 32
PERIOD = 20e-9
SPAN = SAMPLES * PERIOD
INTERVAL = PERIOD / POINTS
AMPLITUDE = 1e-3
STATED_FLOOR = 63.89


def simulator_grid(extra=()):
    """Non-uniform time points, about four per averaging interval, fixed seed."""
    generator = np.random.default_rng(7)
    base = np.arange(-8, 4 * SAMPLES * POINTS + 8) * (INTERVAL / 4)
    grid = base + generator.uniform(-0.4, 0.4, len(base)) * INTERVAL / 4
    return np.unique(np.concatenate((grid, [0.0, SPAN], extra)))


def sine(time, cycles=CYCLES, phase=0.3):
    return AMPLITUDE * np.sin(2 * np.pi * cycles * time / SPAN + phase)


def run_cli(*args):
    result = run_measure("spectrum", *args)
    return result.returncode, result.figures, result.stdout, result.stderr


def test_pure_sine():
    time = simulator_grid()
    figures = transient_sfdr(time, sine(time), 0.0, PERIOD, SAMPLES, CYCLES, POINTS)
    print(f"pure sine: {figures['sfdr_dbc']:.1f} dBc")
    assert figures["sfdr_dbc"] > 100
    assert figures["amplitude"] == pytest.approx(AMPLITUDE, rel=1e-4)


def test_second_harmonic_cli(tmp_path):
    time = simulator_grid()
    harmonic = AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * np.pi * 2 * CYCLES * time / SPAN + 1.1)
    common = 0.6e-3
    path = tmp_path / "sine.txt"
    write_table(path, ["time", "i(vsensep)", "i(vsensen)"],
                [time, common + (sine(time) + harmonic) / 2, common - (sine(time) + harmonic) / 2])
    code, figures, _, _ = run_cli(path, "--column", "i(vsensep)", "--minus", "i(vsensen)",
                                  "--start", 0, "--period", "20n", "--full-scale", 2e-3)
    assert code == 0
    assert figures["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert figures["spur_mhz"] == pytest.approx(2 * CYCLES / SPAN / 1e6, rel=1e-6)
    assert figures["fundamental_amplitude"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["fundamental_dbfs"] == pytest.approx(-6.02, abs=0.01)


def glitched_staircase(delay, width=100e-12, rise=50e-12, spur_dbc=-40.0, spur_bin=3 * CYCLES):
    """Held sine with 50 ps steps and, after each step, a triangular glitch of signed area."""
    updates = np.arange(-1, SAMPLES + 1)
    level = AMPLITUDE * np.sin(2 * np.pi * CYCLES * updates / SAMPLES + 0.3)

    # size the glitch areas for the predicted spur
    fundamental = AMPLITUDE * np.sinc(CYCLES / SAMPLES)
    area = fundamental * PERIOD * 10 ** (spur_dbc / 20) * np.cos(2 * np.pi * spur_bin * updates / SAMPLES)
    height = 2 * area / width

    edge = updates * PERIOD
    start = edge + delay
    time = np.column_stack((edge, edge + rise, start, start + width / 2, start + width)).ravel()
    level = np.column_stack((np.roll(level, 1), level, level, level + height, level)).ravel()
    return time[5:], level[5:]


@pytest.mark.parametrize("delay", [200e-12, 570e-12, 1000e-12, 1225e-12])
def test_glitch_area(delay):
    time, level = glitched_staircase(delay)
    figures = transient_sfdr(time, level, 0.0, PERIOD, SAMPLES, CYCLES, POINTS)

    # point-sample the same record at the interval edges
    record = np.interp(np.arange(SAMPLES * POINTS) * INTERVAL, time, level)
    power = np.abs(np.fft.rfft(record)) ** 2
    sampled = 10 * np.log10(power[CYCLES] / power[3 * CYCLES])

    print(f"glitch {delay * 1e12:.0f} ps after the edge: averaged {figures['sfdr_dbc']:.3f} dBc, "
          f"point-sampled {sampled:.1f} dBc")
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=0.1)
    assert figures["spur_bin"] == 3 * CYCLES
    assert abs(sampled - 40.0) > 3


@pytest.mark.parametrize("cycles", [25, 5, 51])
def test_quantiser_floor(cycles):
    floor = quantiser_floor(SAMPLES, cycles)
    print(f"{cycles} cycles: floor {floor['floor_dbc']:.3f} dBc, held {floor['held_floor_dbc']:.3f} dBc")
    assert floor["floor_dbc"] == pytest.approx(STATED_FLOOR, abs=0.05)


def test_ten_megahertz_codes_reorder_the_sfdr_record():
    assert sorted(sine_codes(SAMPLES, 51)) == sorted(sine_codes(SAMPLES, 25))
    assert list(sine_codes(SAMPLES, 51)) != list(sine_codes(SAMPLES, 25))


def test_staircase_reads_held_floor():
    codes = sine_codes(SAMPLES, CYCLES)
    edge = np.arange(SAMPLES + 1) * PERIOD
    level = np.append(codes, codes[0]) * 1.0
    time = np.column_stack((edge, edge + 1e-12)).ravel()
    level = np.column_stack((np.roll(level, 1), level)).ravel()
    figures = transient_sfdr(time, level, 0.0, PERIOD, SAMPLES, CYCLES, POINTS)
    held = quantiser_floor(SAMPLES, CYCLES)["held_floor_dbc"]
    print(f"staircase {figures['sfdr_dbc']:.3f} dBc, held floor {held:.3f} dBc")
    assert figures["sfdr_dbc"] == pytest.approx(held, abs=0.05)


def test_codes_cli():
    code, _, output, _ = run_cli("--codes", "--samples", SAMPLES, "--cycles", CYCLES)
    codes = [int(line) for line in output.split()]
    assert code == 0
    assert codes == list(sine_codes(SAMPLES, CYCLES))
    assert len(codes) == SAMPLES and min(codes) >= 0 and max(codes) <= 255


def test_floor_cli():
    code, figures, _, _ = run_cli("--floor", "--samples", SAMPLES, "--cycles", 5)
    assert code == 0
    assert figures["floor_dbc"] == pytest.approx(STATED_FLOOR, abs=0.05)


def test_record_past_the_data_fails(tmp_path):
    time = simulator_grid()
    path = tmp_path / "sine.txt"
    write_table(path, ["time", "v(outp)"], [time, sine(time)])
    code, figures, _, error = run_cli(path, "--column", "v(outp)", "--start", 10e-9)
    assert code != 0 and not figures
    assert "covers" in error


def settled_codes(delay, tau, gain=2e-6, offset=-1e-3, distortion=None):
    """The bench's sine codes through a clock-to-output delay and a first-order settling."""
    codes = sine_codes(SAMPLES, CYCLES).astype(float)
    if distortion is not None:
        codes = codes + distortion(codes)
    time = np.arange(-SAMPLES * POINTS * 4, SAMPLES * POINTS * 4 + 1) * (INTERVAL / 4)
    update = np.floor((time - delay) / PERIOD).astype(int)
    since = time - delay - update * PERIOD
    now = codes[update % SAMPLES]
    before = codes[(update - 1) % SAMPLES]
    level = now + (before - now) * np.exp(-since / tau)
    return time, offset + gain * level


def third_harmonic(level_dbc):
    """A cubic term that puts the third harmonic of the full-scale sine at level_dbc."""
    coefficient = 4 * 10 ** (level_dbc / 20) / 127.5 ** 2
    return lambda codes: coefficient * (codes - 127.5) ** 3


# Holding each update for a period weights bin k by sinc(k / SAMPLES), so the third
# harmonic reads this much further below the fundamental than the codes put it.
HOLD_DROOP_DB = 20 * np.log10(np.sinc(CYCLES / SAMPLES) / np.sinc(3 * CYCLES / SAMPLES))


def test_fitted_spur_clean_settling():
    time, level = settled_codes(delay=450e-12, tau=120e-12)
    sfdr = transient_sfdr(time, level, 0.0, PERIOD, SAMPLES, CYCLES, POINTS)
    fitted = transient_fitted_spur(time, level, 0.0, PERIOD, SAMPLES, CYCLES, POINTS)
    print(f"clean: sfdr {sfdr['sfdr_dbc']:.2f} dBc, fitted spur {fitted['fitted_spur_dbc']:.1f} dBc, "
          f"delay {fitted['fitted_delay_points']:.3f} points")
    assert sfdr["sfdr_dbc"] < 66
    assert fitted["fitted_spur_dbc"] > 100
    assert fitted["fitted_delay_points"] * INTERVAL == pytest.approx(570e-12, rel=0.05)


@pytest.mark.parametrize("level_dbc", [-70.0, -80.0])
def test_fitted_spur_third_harmonic(level_dbc):
    time, level = settled_codes(delay=300e-12, tau=150e-12, distortion=third_harmonic(level_dbc))
    fitted = transient_fitted_spur(time, level, 0.0, PERIOD, SAMPLES, CYCLES, POINTS)
    print(f"third harmonic at {level_dbc} dBc: fitted {fitted['fitted_spur_dbc']:.2f} dBc "
          f"in bin {fitted['fitted_spur_bin']}")
    assert fitted["fitted_spur_bin"] == 3 * CYCLES
    assert fitted["fitted_spur_dbc"] == pytest.approx(HOLD_DROOP_DB - level_dbc, abs=0.3)


@pytest.mark.parametrize("first, second", [(50, 90), (90, 50)])
def test_fitted_spur_picks_larger(first, second):
    record = np.repeat(sine_codes(SAMPLES, CYCLES), POINTS).astype(float)
    index = np.arange(SAMPLES * POINTS)
    spurs = (1e-3 * np.cos(2 * np.pi * first * index / (SAMPLES * POINTS))
             + 3e-4 * np.cos(2 * np.pi * second * index / (SAMPLES * POINTS)))
    fitted = fitted_spur(record + spurs, record, SAMPLES, CYCLES)
    assert fitted["fitted_spur_bin"] == first


def test_fitted_spur_rejects_bad_records():
    record = np.repeat(sine_codes(SAMPLES, CYCLES), POINTS).astype(float)
    with pytest.raises(MeasureError):
        fitted_spur(record[:-1], record, SAMPLES, CYCLES)
    with pytest.raises(MeasureError):
        fitted_spur(np.zeros_like(record), record, SAMPLES, CYCLES)
    with pytest.raises(MeasureError):
        fitted_spur(np.roll(record, POINTS), record, SAMPLES, CYCLES)


def test_fitted_cli(tmp_path):
    time, level = settled_codes(delay=300e-12, tau=150e-12, distortion=third_harmonic(-75.0))
    path = tmp_path / "record.txt"
    write_table(path, ["time", "i(vsensep)", "i(vsensen)"], [time, level / 2, -level / 2])
    code, figures, _, _ = run_cli(path, "--column", "i(vsensep)", "--minus", "i(vsensen)",
                                  "--start", 0, "--fitted")
    assert code == 0
    assert figures["fitted_spur_dbc"] == pytest.approx(75.0 + HOLD_DROOP_DB, abs=0.3)
