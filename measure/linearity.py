# Static linearity from a code ramp

import argparse

import numpy as np

from measure.waveform import (MeasureError, check_density, quantity, read_table, result, run,
                              sample)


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
    parser.add_argument("--count", type=int, default=256, help="number of codes (256)")
    options = parser.parse_args(argv)

    # read held codes from a DC sweep, or sample a ramp in time
    if options.held is not None:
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
