# Static linearity from a code ramp

import argparse

import numpy as np

from measure.waveform import (MeasureError, check_density, interval_averages, quantity,
                              read_table, result, run, sample)


def ramp_errors(current):
    """Endpoint-fit LSB, INL of every code and DNL of every step into codes 1 and up."""
    current = np.asarray(current, dtype=float)
    count = len(current)
    if count < 3:
        raise MeasureError(f"a ramp needs at least 3 codes, got {count}")

    lsb = (current[-1] - current[0]) / (count - 1)
    if lsb == 0:
        raise MeasureError("the ramp is flat (first and last code carry the same current)")
    if lsb < 0:
        raise MeasureError(f"the ramp runs the wrong way (lsb {lsb:.6g} A is negative), "
                           "check that --plus is the outp load and the ramp rises")

    codes = np.arange(count)
    inl = (current - current[0] - codes * lsb) / lsb
    dnl = np.diff(current) / lsb - 1
    return lsb, inl, dnl


def ramp_figures(current):
    """Endpoint-fit figures of the differential current, one value per code."""
    current = np.asarray(current, dtype=float)
    lsb, inl, dnl = ramp_errors(current)
    steps = np.diff(current) / lsb
    return {
        "full_scale_ma": (current[-1] - current[0]) / 2 * 1e3,
        "lsb": lsb,
        "step_min_lsb": steps.min(),
        "inl_lsb": np.abs(inl).max(),
        "dnl_lsb": np.abs(dnl).max(),
        "inl_code": int(np.abs(inl).argmax()),
        "dnl_code": int(np.abs(dnl).argmax()) + 1,
        "step_min_code": int(steps.argmin()) + 1,
    }


def held_currents(sweep, codes, current, count):
    """One current a code, ordered by code, from the whole points of a DC sweep."""
    sweep = np.asarray(sweep, dtype=float)
    whole = np.abs(sweep - np.rint(sweep)) < 1e-6
    held = np.asarray(codes, dtype=float)[whole]
    nearest = np.rint(held)
    if np.any(np.abs(held - nearest) > 1e-6):
        bad = held[np.abs(held - nearest) > 1e-6][0]
        raise MeasureError(f"a whole sweep point holds code {bad:.6g}, not a whole code")
    found = nearest.astype(int)
    if not np.array_equal(np.sort(found), np.arange(count)):
        listed = found.tolist()
        missing = [code for code in range(count) if code not in listed]
        repeated = sorted({code for code in listed if listed.count(code) > 1})
        outside = sorted({code for code in listed if not 0 <= code < count})
        raise MeasureError(f"the sweep must hold every code from 0 to {count - 1} once, "
                           f"but {len(found)} whole points miss {missing[:8]}, repeat "
                           f"{repeated[:8]} and hold {outside[:8]} outside that range")
    return np.asarray(current, dtype=float)[whole][np.argsort(found)]


# code 0, each binary cell alone, the unary cells added one at a time, then every cell
WALK_CODES = (0, 1, 2, 4) + tuple(range(8, 256, 8)) + (255,)
BINARY_CELLS = 3


def walk_holds(time, codes, read):
    """Start and end of every stretch where the code column stays on one whole code for read."""
    codes = np.asarray(codes, dtype=float)
    nearest = np.rint(codes)
    whole = np.abs(codes - nearest) < 1e-3
    holds = []
    start = None
    for index in range(len(time) + 1):
        ended = (index == len(time) or not whole[index]
                 or (start is not None and nearest[index] != nearest[start]))
        if start is not None and ended:
            if time[index - 1] - time[start] >= read:
                holds.append((int(nearest[start]), time[start], time[index - 1]))
            start = None
        if index < len(time) and whole[index] and start is None:
            start = index
    return holds


def check_walk(found):
    """The held codes must be the walk's, each once and in order."""
    expected = list(WALK_CODES)
    if found == expected:
        return
    missing = [code for code in expected if code not in found]
    repeated = sorted({code for code in found if found.count(code) > 1})
    foreign = sorted({code for code in found if code not in expected})
    if missing or repeated or foreign:
        raise MeasureError(f"the walk holds {len(found)} codes where {len(expected)} are expected: "
                           f"missing {missing[:8]}, repeated {repeated[:8]}, not in the walk "
                           f"{foreign[:8]}")
    first = next(index for index, (code, want) in enumerate(zip(found, expected)) if code != want)
    raise MeasureError(f"the walk holds its codes out of order: hold {first} is code {found[first]}, "
                       f"code {expected[first]} was expected there")


def walk_levels(time, codes, current, read):
    """Average current near the end of each hold, in walk order, and the drift over that window."""
    holds = walk_holds(time, codes, read)
    check_walk([code for code, _, _ in holds])
    ends = np.array([end for _, _, end in holds])
    halves = np.array([interval_averages(time, current, [end - read, end - read / 2, end],
                                         f"the hold of code {code}")
                       for (code, _, _), end in zip(holds, ends)])
    return halves.mean(axis=1), halves[:, 1] - halves[:, 0], ends


def superposed_codes(levels):
    """Every code's level from the walk: its unary level plus the step of each binary cell it holds."""
    held = dict(zip(WALK_CODES, levels))
    unary = np.array([held[8 * cell] for cell in range(32)])
    steps = np.array([held[1 << bit] - held[0] for bit in range(BINARY_CELLS)])
    codes = np.arange(256)
    bits = (codes[:, None] >> np.arange(BINARY_CELLS)) & 1
    return unary[codes >> BINARY_CELLS] + bits @ steps, held[255]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity",
                                     description="Endpoint-fit INL and DNL of a code ramp.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--plus", required=True, help="current through the outp load")
    parser.add_argument("--minus", required=True, help="current through the outn load")
    parser.add_argument("--start", type=quantity, help="time of code 0's sample (s)")
    parser.add_argument("--period", type=quantity, help="time between codes (s)")
    parser.add_argument("--held", metavar="COLUMN",
                        help="the file is a DC sweep (scale v-sweep) whose whole points hold "
                             "the code in COLUMN, each code once")
    parser.add_argument("--walk", metavar="COLUMN",
                        help="the file is a transient that holds the codes 0, 1, 2, 4, 8, 16, ..., "
                             "248 and 255 in turn, the code held in COLUMN; every code is built "
                             "from these levels")
    parser.add_argument("--read", type=quantity, default=40e-9,
                        help="with --walk, the stretch at the end of each hold that is averaged (40n)")
    parser.add_argument("--drift", type=float, default=0.01,
                        help="with --walk, largest change between the two halves of a read, LSB (0.01)")
    parser.add_argument("--superposition", type=float, default=0.05,
                        help="with --walk, largest difference between code 255 built and held, LSB "
                             "(0.05)")
    parser.add_argument("--count", type=int, default=256, help="number of codes (256)")
    options = parser.parse_args(argv)

    # read held codes from a DC sweep, a walk of held codes in time, or sample a ramp in time
    if options.walk is not None:
        if options.held is not None or options.start is not None or options.period is not None:
            raise MeasureError("--walk takes no --held, --start or --period")
        if options.count != 256:
            raise MeasureError("the walk builds 256 codes, so --count must be 256")
        if options.read <= 0:
            raise MeasureError("--read must be positive")
        table = read_table(options.file)
        print(f"read {len(table.time)} points from {options.file}")
        levels, drift, ends = walk_levels(table.time, table.column(options.walk),
                                          table.signal(options.plus, options.minus), options.read)
        current, held_full_scale = superposed_codes(levels)
        lsb = ramp_errors(current)[0]
        worst = int(np.abs(drift).argmax())
        print(f"walk: {len(levels)} holds, largest drift {drift[worst] / lsb:+.5f} LSB in the hold "
              f"of code {WALK_CODES[worst]} ending at {ends[worst] * 1e9:.1f} ns")
        if abs(drift[worst]) > options.drift * lsb:
            raise MeasureError(f"the hold of code {WALK_CODES[worst]} has not settled: its level "
                               f"moves {drift[worst] / lsb:+.5f} LSB between the two halves of its "
                               f"read, more than {options.drift} LSB")
        mismatch = (current[-1] - held_full_scale) / lsb
        if abs(mismatch) > options.superposition:
            raise MeasureError(f"code 255 built from the walk is {mismatch:+.5f} LSB off the held "
                               f"code 255, more than {options.superposition} LSB")
        result("superposition_lsb", mismatch)
    elif options.held is not None:
        if options.start is not None or options.period is not None:
            raise MeasureError("--held takes no --start or --period")
        table = read_table(options.file, scale="v-sweep")
        print(f"read {len(table.time)} sweep points from {options.file}")
        current = held_currents(table.time, table.column(options.held),
                                table.signal(options.plus, options.minus), options.count)
    else:
        if options.start is None or options.period is None:
            raise MeasureError("a ramp needs --start and --period")
        if options.period <= 0:
            raise MeasureError("--period must be positive")
        table = read_table(options.file)
        print(f"read {len(table.time)} points from {options.file}")
        instants = options.start + np.arange(options.count) * options.period
        check_density(table.time, instants[0], instants[-1], options.count, "the ramp")
        current = sample(table.time, table.signal(options.plus, options.minus), instants,
                         "the ramp")

    figures = ramp_figures(current)
    print(f"worst INL at code {figures['inl_code']}, worst DNL at code {figures['dnl_code']}, "
          f"smallest step into code {figures['step_min_code']}")
    for name in ("full_scale_ma", "lsb", "step_min_lsb", "inl_lsb", "dnl_lsb"):
        result(name, figures[name])


if __name__ == "__main__":
    run(main)
