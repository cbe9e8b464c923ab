#!/usr/bin/env python3
# Wake-up and step records for the measure tests

import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parents[1]))

from measure.waveform import write_table  # noqa: E402

UNIT = 7.8125e-6
COLUMNS = ["time", "i(vsensep)", "i(vsensen)"]

# wake-up timing: release, pd pulse, release, end
RELEASE = 10e-9
PULSE = 80e-9
PULSE_RELEASE = 90e-9
WAKE_END = 150e-9

# step timing: code 0 until the first edge, then one code a window
EDGES = [10e-9 + 20e-9 * number for number in range(8)]
STEP_CODES = [255, 0, 255, 127, 128, 127, 128, 0]
STEP_END = EDGES[-1] + 20e-9


def simulator_grid(stop, seed):
    """Non-uniform points, 0.05 to 0.25 ns apart, fixed seed."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-9, 0.25e-9, int(stop / 0.05e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def approach(time, start, begin, target, tau):
    """Hold begin until start, then move to target with time constant tau."""
    moved = target + (begin - target) * np.exp(-np.clip(time - start, 0, None) / tau)
    return np.where(time < start, begin, moved)


def wakeup_output(time, level, delays, taus, recovered=None, pulse_drop=True):
    # off until the first release, on, off through the pulse, then on again
    recovered = level if recovered is None else recovered
    first = approach(time, RELEASE + delays[0], 0.0, level, taus[0])
    off = approach(time, PULSE, level, 0.0 if pulse_drop else level, 0.1e-9)
    start = PULSE_RELEASE + delays[1]
    again = approach(time, start, np.interp(start, time, off), recovered, taus[1])
    return np.where(time < PULSE, first, np.where(time < PULSE_RELEASE + delays[1], off, again))


def wakeup_record(delays=(5e-9, 4e-9), taus=((3e-9, 2e-9), (2.5e-9, 3.5e-9)), code=128,
                  unit=UNIT, recovered_code=None, pulse_drop=True, seed=3):
    """Time, outp and outn, with delays and time constants for each release (taus[release][output])."""
    time = simulator_grid(WAKE_END, seed)
    columns = [time]
    for output, units in enumerate([code, 255 - code]):
        recovered = None
        if recovered_code is not None:
            recovered = unit * [recovered_code, 255 - recovered_code][output]
        output_taus = (taus[0][output], taus[1][output])
        columns.append(wakeup_output(time, unit * units, delays, output_taus, recovered,
                                     pulse_drop))
    return columns


def steps_record(taus=(0.4e-9,) * 8, delay=0.5e-9, codes=STEP_CODES, unit=UNIT, seed=5):
    """Time, outp and outn stepping through the codes, with one time constant for each edge."""
    time = simulator_grid(STEP_END, seed)
    outputs = []
    for side in (lambda code: code, lambda code: 255 - code):
        values = np.full_like(time, unit * side(0))
        for edge, code, tau in zip(EDGES, codes, taus):
            begin = np.interp(edge + delay, time, values)
            moved = approach(time, edge + delay, begin, unit * side(code), tau)
            values = np.where(time >= edge, moved, values)
        outputs.append(values)
    return [time, *outputs]


def main():
    # a macro whose bias never starts stays near 0 mA after the release
    time = simulator_grid(WAKE_END, 3)
    write_table(CASES / "wakeup_flat.txt", COLUMNS, [time, np.full_like(time, 2e-9),
                                                     np.full_like(time, 1e-9)])

    # half the full-scale current, as with a mirror that lost half its units
    write_table(CASES / "wakeup_wrong_level.txt", COLUMNS, wakeup_record(unit=UNIT / 2))

    # outputs that never move
    time = simulator_grid(STEP_END, 5)
    write_table(CASES / "steps_flat.txt", COLUMNS, [time, np.full_like(time, 1e-3),
                                                    np.full_like(time, 1e-3)])

    # the second code 128 window settles 0.8 LSB high
    record = steps_record()
    late = record[0] >= EDGES[6]
    record[1] = np.where(late & (record[0] < EDGES[7]), record[1] + 0.8 * 2 * UNIT, record[1])
    write_table(CASES / "steps_wrong_level.txt", COLUMNS, record)
    for name in ("wakeup_flat", "wakeup_wrong_level", "steps_flat", "steps_wrong_level"):
        print(f"make_records: wrote tests/cases/{name}.txt")


if __name__ == "__main__":
    main()
