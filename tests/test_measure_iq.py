# I/Q pair measure tests

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

from make_iq_records import (COLUMNS, CYCLES, EDGES, FULL_SCALE, POINTS, SAMPLES,  # noqa: E402
                             image_record, isolation_record, record_starts, steps_record,
                             walk_record)
from measure_cli import run_measure  # noqa: E402
from measure.iq import cosine_codes, tone  # noqa: E402
from measure.spectrum import sine_codes  # noqa: E402
from measure.waveform import write_table  # noqa: E402

CHANNEL_COLUMNS = ["--i-plus", "i(vsensep_i)", "--i-minus", "i(vsensen_i)",
                   "--q-plus", "i(vsensep_q)", "--q-minus", "i(vsensen_q)"]
SWAPPED_Q = ["--i-plus", "i(vsensep_i)", "--i-minus", "i(vsensen_i)",
             "--q-plus", "i(vsensen_q)", "--q-minus", "i(vsensep_q)"]
SWAPPED_CHANNELS = ["--i-plus", "i(vsensep_q)", "--i-minus", "i(vsensen_q)",
                    "--q-plus", "i(vsensep_i)", "--q-minus", "i(vsensen_i)"]
EDGE_LIST = ",".join(f"{edge * 1e9:g}n" for edge in EDGES)
# One averaging interval is 20 ns / 32, so a delay of one interval rotates the record by one point.
INTERVAL = 20e-9 / POINTS


def run_cli(command, path, *extra, columns=CHANNEL_COLUMNS):
    result = run_measure("iq", command, path, *columns, *extra)
    return result.returncode, result.figures, result.stdout, result.stderr


def write(tmp_path, columns, name="record.txt"):
    path = tmp_path / name
    write_table(path, COLUMNS, columns)
    return path


def gain(path, *extra, columns=CHANNEL_COLUMNS):
    return run_cli("gain", path, "--low", "60n,95n", "--high", "160n,195n", *extra,
                   columns=columns)


def skew(path, *extra, edges=EDGE_LIST, columns=CHANNEL_COLUMNS):
    return run_cli("skew", path, "--edges", edges, "--window", "20n", *extra, columns=columns)


def image(path, *extra, columns=CHANNEL_COLUMNS):
    return run_cli("image", path, "--start", "180n", "--samples", SAMPLES, "--cycles", CYCLES,
                   *extra, columns=columns)


def isolation(path, codes=(0, 255), *extra):
    records = []
    for start, code in zip(record_starts(len(codes)), codes):
        records += ["--record", f"{start * 1e9:g}n", "--name", f"isolation_q{code}_dbc",
                    "--q-code", code]
    return run_cli("isolation", path, *records, "--samples", SAMPLES, "--cycles", CYCLES, *extra)


def full_scale_fundamental():
    # peak of the ideal sine codes held over each update, scaled from codes to amperes
    held = np.repeat(sine_codes(SAMPLES, CYCLES), POINTS) - 127.5
    return FULL_SCALE * abs(tone(held, CYCLES)) / 127.5


# gain match

@pytest.mark.parametrize("ratio", [1.003, 0.995])
def test_gain_known_ratio(tmp_path, ratio):
    path = write(tmp_path, walk_record(totals=(FULL_SCALE, FULL_SCALE * ratio)))
    code, figures, _, _ = gain(path)
    assert code == 0
    assert figures["fs_i_ma"] == pytest.approx(2 * FULL_SCALE * 1e3, rel=1e-6)
    assert figures["fs_q_ma"] == pytest.approx(2 * FULL_SCALE * ratio * 1e3, rel=1e-6)
    assert figures["gain_match_pct"] == pytest.approx(100 * abs(1 / ratio - 1), rel=1e-4)


def test_gain_flat_record_fails():
    code, figures, _, error = gain(CASES / "iq_walk_flat.txt")
    assert code != 0 and not figures
    assert "+255.000 LSB from the -2 mA of code 0" in error


def test_gain_code_that_never_arrives_fails(tmp_path):
    code, figures, _, error = gain(write(tmp_path, walk_record(high=(255, 254))))
    assert code != 0 and not figures
    assert "-2.000 LSB from the 2 mA of code 255" in error


def test_gain_channel_off_fails(tmp_path):
    code, figures, _, error = gain(write(tmp_path, walk_record(totals=(FULL_SCALE, 1e-3))))
    assert code != 0 and not figures
    assert "sum to 1 mA over the code 0 window of Q" in error


def test_gain_swapped_outputs_fail(tmp_path):
    code, figures, _, error = gain(write(tmp_path, walk_record()), columns=SWAPPED_Q)
    assert code != 0 and not figures
    assert "+510.000 LSB from the -2 mA of code 0" in error


def test_gain_window_past_the_data_fails(tmp_path):
    code, figures, _, error = run_cli("gain", write(tmp_path, walk_record()), "--low", "60n,95n",
                                      "--high", "160n,250n")
    assert code != 0 and not figures
    assert "covers" in error


# skew

@pytest.mark.parametrize("delays", [(0.5e-9, 0.507e-9), (0.512e-9, 0.5e-9)])
def test_skew_known_delay(tmp_path, delays):
    code, figures, output, _ = skew(write(tmp_path, steps_record(delays=delays)))
    assert code == 0
    # The records' points lie 2 to 8 ps apart, so each crossing lands within about 0.1 ps.
    assert figures["skew_ps"] == pytest.approx(abs(delays[1] - delays[0]) * 1e12, abs=0.1)
    assert len(re.findall(r"crosses its midpoint", output)) == 2 * len(EDGES)


def test_skew_takes_the_worst_edge(tmp_path):
    # the third edge alone comes 9 ps late on Q
    time, i_plus, i_minus, q_plus, q_minus = steps_record()
    late = steps_record(delays=(0.5e-9, 0.509e-9))
    window = (time >= EDGES[2]) & (time < EDGES[3])
    q_plus = np.where(window, late[3], q_plus)
    q_minus = np.where(window, late[4], q_minus)
    code, figures, _, _ = skew(write(tmp_path, [time, i_plus, i_minus, q_plus, q_minus]))
    assert code == 0
    assert figures["skew_ps"] == pytest.approx(9.0, abs=0.1)


def test_skew_step_that_never_comes_fails():
    code, figures, _, error = skew(CASES / "iq_steps_missing.txt")
    assert code != 0 and not figures
    assert "after the edge at 3e-08 s on Q" in error
    assert "from the 2 mA of code 255" in error


def test_skew_swapped_outputs_fail(tmp_path):
    code, figures, _, error = skew(write(tmp_path, steps_record()), columns=SWAPPED_Q)
    assert code != 0 and not figures
    assert "where both channels step together" in error


def test_skew_edge_listed_late_fails(tmp_path):
    # edges listed a nanosecond late find the step inside the level before them
    edges = ",".join(f"{edge * 1e9 + 1:g}n" for edge in EDGES[:3])
    code, figures, _, error = skew(write(tmp_path, steps_record()), "--window", "18n",
                                   edges=edges)
    assert code != 0 and not figures
    assert "before the edge at 3.1e-08 s on I" in error


def test_skew_step_not_settled_fails(tmp_path):
    code, figures, _, error = skew(write(tmp_path, steps_record(tau=5e-9)))
    assert code != 0 and not figures
    assert "after the edge at 3e-08 s on I" in error


def test_skew_record_too_short_fails(tmp_path):
    code, figures, _, error = skew(write(tmp_path, steps_record()), edges="30n,50n,70n,90n,110n")
    assert code != 0 and not figures
    assert "covers" in error


# image rejection

@pytest.mark.parametrize("error", [0.003, 0.01])
def test_image_known_gain_error(tmp_path, error):
    # I + jQ with Q (1 + e) high leaves e / 2 of the tone at the image, and the ideal codes none
    code, figures, output, _ = image(write(tmp_path, image_record(gains=(1.0, 1.0 + error))))
    assert code == 0
    assert "the ideal codes put no image in bin -7" in output
    expected = 20 * math.log10((2 + error) / error)
    assert figures["image_rejection_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("points", [1, 2])
def test_image_known_delay(tmp_path, points):
    # A delay of whole points rotates Q's coherent record, a phase error of 2 pi K points / N.
    delays = (300e-12, 300e-12 + points * INTERVAL)
    code, figures, _, _ = image(write(tmp_path, image_record(delays=delays)))
    assert code == 0
    phase = 2 * math.pi * CYCLES * points / (SAMPLES * POINTS)
    expected = 20 * math.log10(1 / math.tan(phase / 2))
    assert figures["image_rejection_db"] == pytest.approx(expected, abs=0.01)


def test_image_matched_channels(tmp_path):
    code, figures, _, _ = image(write(tmp_path, image_record()))
    assert code == 0
    assert figures["image_rejection_db"] > 150


def test_image_swapped_channels_fail(tmp_path):
    code, figures, _, error = image(write(tmp_path, image_record()), columns=SWAPPED_CHANNELS)
    assert code != 0 and not figures
    assert "Q lags I by -90.000 degrees" in error


def test_image_inverted_channel_fails(tmp_path):
    code, figures, _, error = image(write(tmp_path, image_record(signs=(1, -1))))
    assert code != 0 and not figures
    assert "swapped or inverted" in error


def test_image_flat_record_fails(tmp_path):
    time = image_record()[0]
    flat = np.full_like(time, FULL_SCALE / 2)
    code, figures, _, error = image(write(tmp_path, [time, flat, flat, flat, flat]))
    assert code != 0 and not figures
    assert "I has no signal in bin 7" in error


def test_image_low_amplitude_fails(tmp_path):
    # Q's outputs carry half the swing that their sum promises
    time, i_plus, i_minus, q_plus, q_minus = image_record()
    middle = (q_plus + q_minus) / 2
    q_plus, q_minus = middle + (q_plus - middle) / 2, middle + (q_minus - middle) / 2
    code, figures, _, error = image(write(tmp_path, [time, i_plus, i_minus, q_plus, q_minus]))
    assert code != 0 and not figures
    assert "Q's fundamental is -6.021 dB" in error


def test_image_record_too_short_fails(tmp_path):
    code, figures, _, error = image(write(tmp_path, image_record()), "--start", "200n")
    assert code != 0 and not figures
    assert "covers" in error


def test_image_record_without_a_stated_phase_fails(tmp_path):
    code, figures, _, error = image(write(tmp_path, image_record()), "--cycles", 5)
    assert code != 0 and not figures
    assert "no stated phase" in error


# isolation

def test_isolation_known_coupling(tmp_path):
    coupled = (100e-9, 30e-9)
    code, figures, _, _ = isolation(write(tmp_path, isolation_record(coupled=coupled)))
    assert code == 0

    # the averaging over each point takes sinc(K / N) off the coupled tone
    droop = np.sinc(CYCLES / (SAMPLES * POINTS))
    for held, level in zip((0, 255), coupled):
        expected = 20 * math.log10(full_scale_fundamental() / (level * droop))
        assert figures[f"isolation_q{held}_dbc"] == pytest.approx(expected, abs=0.01)
        assert figures[f"isolation_q{held}_dbc_q_na"] == pytest.approx(level * droop * 1e9,
                                                                       rel=1e-4)


def test_isolation_mid_scale(tmp_path):
    path = write(tmp_path, isolation_record(held=(128,), coupled=(10e-9,)))
    code, figures, _, _ = isolation(path, (128,))
    assert code == 0
    assert figures["isolation_q128_dbc_q_na"] == pytest.approx(10.0, rel=1e-3)


def test_isolation_q_at_the_wrong_level_fails(tmp_path):
    code, figures, _, error = isolation(write(tmp_path, isolation_record(q_offset=3)))
    assert code != 0 and not figures
    assert "+6.000 LSB from the -2 mA of code 0" in error


def test_isolation_wrong_code_fails(tmp_path):
    code, figures, _, error = isolation(write(tmp_path, isolation_record()), (255, 0))
    assert code != 0 and not figures
    assert "code 255" in error


def test_isolation_without_the_sine_fails(tmp_path):
    code, figures, _, error = isolation(write(tmp_path, isolation_record(i_on=False)))
    assert code != 0 and not figures
    assert "I has no signal in bin 7" in error


def test_isolation_record_too_short_fails(tmp_path):
    path = write(tmp_path, isolation_record(held=(0,)))
    code, figures, _, error = isolation(path, (0, 255))
    assert code != 0 and not figures
    assert "covers" in error


def test_isolation_unpaired_options_fail(tmp_path):
    path = write(tmp_path, isolation_record())
    code, figures, _, error = run_cli("isolation", path, "--record", "180n", "--name", "a_dbc",
                                      "--record", "1620n", "--name", "b_dbc", "--q-code", 0)
    assert code != 0 and not figures
    assert "give one of each per record" in error


# pair sources

def make_sine(tmp_path, *arguments):
    output = tmp_path / "sine.inc"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_sine.py"), *map(str, arguments),
                    str(output)], check=True, capture_output=True, text=True)
    return output.read_text()


def decoded_codes(text, prefix, count, lead=8):
    """Code at the pins in each update, read back from the bit sources."""
    codes = np.zeros(count + lead, dtype=int)
    middle = 70 + 20 * np.arange(count + lead) + 10
    for bit in range(8):
        line = re.search(rf"^vcode{prefix}{bit} code{prefix}_src{bit} 0 pwl\((.*)\)$", text,
                         re.MULTILINE).group(1)
        steps = re.findall(r"([0-9.]+)n \{(\d)\*vdd\}", line)
        times = np.array([float(time) for time, _ in steps])
        levels = np.array([int(level) for _, level in steps])
        index = np.searchsorted(times, middle, side="right") - 1
        codes += np.where(index >= 0, levels[np.clip(index, 0, None)], 0) << bit
    return codes[lead:]


@pytest.mark.parametrize("cycles, name", [(25, "sine_5m.inc"), (5, "sine_1m.inc")])
def test_single_channel_sources_unchanged(tmp_path, cycles, name):
    assert make_sine(tmp_path, "--cycles", cycles) == (ROOT / "benches" / name).read_text()


def test_pair_sources(tmp_path):
    text = make_sine(tmp_path, "--samples", SAMPLES, "--cycles", CYCLES, "--prefix", "i",
                     "--cosine")
    assert text.startswith("* Cosine of 7 cycles in 64 updates on channel i")
    codes = decoded_codes(text, "_i", SAMPLES)
    assert list(codes) == list(cosine_codes(SAMPLES, CYCLES))

    # the cosine is the sine a quarter period (48 of 64 updates) ahead
    assert list(codes) == list(np.roll(sine_codes(SAMPLES, CYCLES), -48))


def test_pair_sources_in_twos_complement(tmp_path):
    text = make_sine(tmp_path, "--samples", SAMPLES, "--cycles", CYCLES, "--prefix", "q",
                     "--twos", "--records", 2)
    assert "in two's complement" in text
    assert "2 records of 1280.0 ns from 250.0 ns, the last ending at 2810.0 ns" in text
    codes = decoded_codes(text, "_q", 2 * SAMPLES)
    assert list(codes ^ 0x80) == list(sine_codes(SAMPLES, CYCLES)) * 2
