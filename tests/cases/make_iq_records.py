#!/usr/bin/env python3
# I/Q pair records for the measure tests

import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parents[1]))

from measure.iq import cosine_codes  # noqa: E402
from measure.spectrum import sine_codes  # noqa: E402
from measure.waveform import write_table  # noqa: E402

COLUMNS = ["time", "i(vsensep_i)", "i(vsensen_i)", "i(vsensep_q)", "i(vsensen_q)"]
FULL_SCALE = 2e-3
PERIOD = 20e-9
POINTS = 32
SAMPLES = 64
CYCLES = 7

# walk timing: code 0, then code 255 from the flip
FLIP = 100e-9
WALK_END = 200e-9

# step timing: code 0 until the first edge, then 255 and 0 in turn
EDGES = [30e-9 + 20e-9 * number for number in range(4)]
STEPS_END = EDGES[-1] + 20e-9

# sine timing: the record's first update switches at START, after a lead of eight updates
START = 180e-9
LEAD = 8


def simulator_grid(stop, seed, low=0.05e-9, high=0.25e-9):
    """Non-uniform points, low to high apart, fixed seed."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, int(stop / low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def outputs(code, total):
    """Plus and minus currents of a (possibly fractional) code at a full scale of total."""
    unit = total / 255
    return unit * code, unit * (255 - code)


def approach(time, start, begin, target, tau):
    """Hold begin until start, then move to target with time constant tau."""
    moved = target + (begin - target) * np.exp(-np.clip(time - start, 0, None) / tau)
    return np.where(time < start, begin, moved)


def walk_record(totals=(FULL_SCALE, FULL_SCALE), high=(255, 255), tau=2e-9, seed=13):
    """Time and both channels' outputs holding code 0, then high from the flip."""
    time = simulator_grid(WALK_END, seed)
    columns = [time]
    for total, code in zip(totals, high):
        columns += outputs(approach(time, FLIP + 0.5e-9, 0.0, code, tau), total)
    return columns


def steps_record(delays=(0.5e-9, 0.5e-9), tau=100e-12, steps=(True, True),
                 totals=(FULL_SCALE, FULL_SCALE), spacing=(2e-12, 8e-12), seed=17):
    """Both channels stepping between 0 and 255 at each edge, each after its own delay.

    A channel whose steps entry is False stays at code 0. The midpoint is crossed tau ln 2
    after the delay.
    """
    time = simulator_grid(STEPS_END, seed, *spacing)
    columns = [time]
    for delay, moving, total in zip(delays, steps, totals):
        code = np.zeros_like(time)
        for number, edge in enumerate(EDGES):
            target = 255.0 * ((number + 1) % 2) if moving else 0.0
            begin = np.interp(edge + delay, time, code)
            code = np.where(time >= edge, approach(time, edge + delay, begin, target, tau), code)
        columns += outputs(code, total)
    return columns


def staircase(codes, delay, tau, time, start=START):
    """Codes taking effect delay after each update's edge and settling with time constant tau."""
    codes = np.asarray(codes, dtype=float)
    update = np.floor((time - start - delay) / PERIOD).astype(int)
    since = time - start - delay - update * PERIOD
    now = codes[update % len(codes)]
    before = codes[(update - 1) % len(codes)]
    return now + (before - now) * np.exp(-since / tau)


def record_starts(count):
    """Record starts with a lead of updates between records, where Q may change its code."""
    return [START + number * (SAMPLES + LEAD) * PERIOD for number in range(count)]


def sine_grid(records=1):
    """Four points per averaging interval from the first lead to the last record's end."""
    step = PERIOD / POINTS / 4
    first = START - LEAD * PERIOD
    last = record_starts(records)[-1] + SAMPLES * PERIOD
    return np.arange(int(round((last - first) / step)) + 1) * step + first


def image_record(gains=(1.0, 1.0), delays=(300e-12, 300e-12), tau=150e-12, signs=(1, 1)):
    """I a cosine and Q a sine of the pair's record, each with its own gain, delay and sign."""
    time = sine_grid()
    columns = [time]
    waves = (cosine_codes(SAMPLES, CYCLES), sine_codes(SAMPLES, CYCLES))
    for codes, gain, delay, sign in zip(waves, gains, delays, signs):
        level = staircase(codes, delay, tau, time)
        columns += outputs(127.5 + sign * (level - 127.5), FULL_SCALE * gain)
    return columns


def isolation_record(held=(0, 255), coupled=(100e-9, 100e-9), q_offset=0.0, tau=150e-12,
                     i_on=True):
    """I a sine over one record for each held Q code, Q carrying a coupled tone of known peak.

    The tone is added to Q's plus output alone, so it shows in Q's difference at its full peak.
    """
    records = len(held)
    time = sine_grid(records)
    codes = sine_codes(SAMPLES, CYCLES)
    i_level = staircase(codes, 300e-12, tau, time) if i_on else np.full_like(time, 127.5)
    columns = [time, *outputs(i_level, FULL_SCALE)]

    # switch Q's code one update into each record's lead, clear of the record before
    leads = np.array(record_starts(records)) - (LEAD - 1) * PERIOD
    record = np.clip(np.searchsorted(leads, time, side="right") - 1, 0, records - 1)
    q_code = np.asarray(held, dtype=float)[record] + q_offset
    q_plus, q_minus = outputs(q_code, FULL_SCALE)
    frequency = CYCLES / (SAMPLES * PERIOD)
    tone = np.asarray(coupled)[record] * np.sin(2 * np.pi * frequency * (time - START))
    return columns + [q_plus + tone, q_minus]


def main():
    # outputs that never move, sharing the full-scale current evenly
    time = simulator_grid(WALK_END, 13)
    flat = np.full_like(time, FULL_SCALE / 2)
    write_table(CASES / "iq_walk_flat.txt", COLUMNS, [time, flat, flat, flat, flat])

    # Q's steps never come, as with a clock that does not reach its register
    write_table(CASES / "iq_steps_missing.txt", COLUMNS,
                steps_record(steps=(True, False), spacing=(0.05e-9, 0.25e-9)))
    for name in ("iq_walk_flat", "iq_steps_missing"):
        print(f"make_iq_records: wrote tests/cases/{name}.txt")


if __name__ == "__main__":
    main()
