# Settling time after switching edges

import argparse

import numpy as np

from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run)

CODES = 255


def band_entry(time, values, start, end, level, tolerance, what):
    """Time at which the waveform last enters level +- tolerance between start and end."""
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    check_density(time, start, end, 4, f"the window {what}")

    # take the window's points, ends interpolated
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    error = np.interp(points, time, values) - level

    # A waveform that never leaves the band shows no event to time.
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        raise MeasureError(f"never outside {tolerance:.4g} of the level {level:.6g} {what}, "
                           "so there is no event to time")
    last = outside[-1]
    if last == len(points) - 1:
        raise MeasureError(f"not settled {what} (still {error[last]:+.4g} from the level "
                           f"{level:.6g} at the window's end)")

    # interpolate the band crossing after the last outside point
    bound = np.sign(error[last]) * tolerance
    fraction = (error[last] - bound) / (error[last] - error[last + 1])
    return points[last] + fraction * (points[last + 1] - points[last])


def settling_time(time, values, edge, window, level, final_span, tolerance):
    """Time after edge at which the waveform last enters level +- tolerance within the window."""
    if not 0 < final_span <= window:
        raise MeasureError(f"the final-value span ({final_span:.6g} s) must be positive and "
                           f"no longer than the window ({window:.6g} s)")
    what = f"after the edge at {edge:.6g} s"
    crossing = band_entry(time, values, edge, edge + window, level, tolerance, what)
    if crossing > edge + window - final_span:
        raise MeasureError(f"not settled {what} (outside the band at {crossing - edge:.6g} s, "
                           "inside the final-value span)")
    return crossing - edge


def final_values(time, values, edges, window, final_span, before):
    """Average of each window's last final_span, with the span before the first edge first."""
    ends = [edge + window for edge in edges]
    for edge, end in zip(edges, ends):
        check_density(time, edge, end, 4, f"the window after the edge at {edge:.6g} s")
    if before:
        ends = [edges[0]] + ends
    return [interval_averages(time, values, [end - final_span, end])[0] for end in ends]


def code_levels(finals, codes, full_scale, differential):
    """Each code's level, checked against the straight line through the code 0 and 255 levels."""
    levels = {}
    for code in set(codes):
        found = [final for final, other in zip(finals, codes) if other == code]
        if len(found) < 2:
            raise MeasureError(f"code {code} is held once, so the run gives no level of its own "
                               "to judge it against")
        levels[code] = np.mean(found)
    if 0 not in levels or CODES not in levels:
        raise MeasureError(f"the codes must include 0 and {CODES}, whose levels give the LSB")

    # check full scale and every level against the endpoint line
    step = (levels[CODES] - levels[0]) / CODES
    current = (levels[CODES] - levels[0]) / (2 if differential else 1)
    if not full_scale[0] <= current <= full_scale[1]:
        raise MeasureError(f"full scale from the code 0 and {CODES} levels is {current * 1e3:.4g} mA, "
                           f"outside {full_scale[0] * 1e3:.4g} to {full_scale[1] * 1e3:.4g} mA")
    for code, level in sorted(levels.items()):
        error = (level - levels[0]) / step - code
        print(f"code {code}: level {level:.6g}, {error:+.3f} LSB from the endpoint line")
        if abs(error) > 0.5:
            raise MeasureError(f"the code {code} level is {error:+.3f} LSB from the line through the "
                               f"code 0 and {CODES} levels, more than 0.5 LSB")
    return levels


def reference(finals, codes, index):
    """Mean level of the code's other windows, so that a window is never judged by itself."""
    others = [final for number, (final, code) in enumerate(zip(finals, codes))
              if code == codes[index] and number != index]
    return np.mean(others)


def numbers(text, convert, what):
    try:
        return [convert(part) for part in text.split(",")]
    except ValueError as error:
        raise MeasureError(f"{what}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settling",
        description="Worst settling time over edges and columns, each edge judged against the level "
                    "that the same run reaches at its code in its other windows.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--column", action="append", required=True,
                        help="signal column, repeat for more (the worst is taken)")
    parser.add_argument("--minus", action="append",
                        help="column subtracted from the matching --column, one per --column")
    parser.add_argument("--edges", required=True, help="edge times, comma separated (s)")
    parser.add_argument("--codes", required=True,
                        help="code reached after each edge, comma separated; each code must be "
                             "held at least twice, and 0 and 255 among them")
    parser.add_argument("--before", type=int,
                        help="code held before the first edge, whose final span before that edge "
                             "counts as one more window")
    parser.add_argument("--window", type=quantity, required=True, help="window after each edge (s)")
    parser.add_argument("--final", type=quantity, required=True,
                        help="span at the window's end averaged for the level (s)")
    parser.add_argument("--tolerance", type=quantity, required=True,
                        help="absolute band around the level, in the column's unit")
    parser.add_argument("--full-scale", default="1.8m,2.2m",
                        help="bounds on full scale from the code 0 and 255 levels, half their span "
                             "for a column with --minus (A, 1.8m,2.2m)")
    parser.add_argument("--name", default="settle_ns", help="name of the printed figure (settle_ns)")
    parser.add_argument("--full-scale-name",
                        help="also print the worst over the steps between codes 0 and 255 under "
                             "this name")
    options = parser.parse_args(argv)

    edges = numbers(options.edges, quantity, "--edges")
    codes = numbers(options.codes, int, "--codes")
    full_scale = numbers(options.full_scale, quantity, "--full-scale")
    if len(codes) != len(edges):
        raise MeasureError(f"{len(edges)} --edges but {len(codes)} --codes, give one code per edge")
    if any(later - earlier < options.window * (1 - 1e-9) for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the edges must increase by at least the window")
    if len(full_scale) != 2 or not full_scale[0] < full_scale[1]:
        raise MeasureError(f"--full-scale takes two increasing values, not '{options.full_scale}'")
    held = codes if options.before is None else [options.before] + codes
    if not all(0 <= code <= CODES for code in held):
        raise MeasureError(f"every code must lie in 0 to {CODES}")
    minus = options.minus or [None] * len(options.column)
    if len(minus) != len(options.column):
        raise MeasureError(f"{len(options.column)} --column but {len(minus)} --minus, "
                           "give one --minus per --column, or none")

    # The first edge's step starts from the code before it, when that is given.
    starts = [options.before] + codes[:-1]
    full = [{start, code} == {0, CODES} for start, code in zip(starts, codes)]
    if options.full_scale_name and not any(full):
        raise MeasureError("--full-scale-name asks for full-scale steps, and no edge steps "
                           f"between 0 and {CODES}")

    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    worst, worst_full = None, None
    for column, other in zip(options.column, minus):
        values = table.signal(column, other)
        finals = final_values(table.time, values, edges, options.window, options.final,
                              options.before is not None)
        code_levels(finals, held, full_scale, other is not None)
        offset = len(held) - len(codes)
        for number, (edge, code) in enumerate(zip(edges, codes)):
            level = reference(finals, held, number + offset)
            settle = settling_time(table.time, values, edge, options.window, level, options.final,
                                   options.tolerance)
            print(f"{table.label(column, other)} after {edge * 1e9:.4f} ns: "
                  f"{settle * 1e9:.4f} ns to {level:.6g} (code {code})")
            worst = settle if worst is None else max(worst, settle)
            if full[number]:
                worst_full = settle if worst_full is None else max(worst_full, settle)
    result(options.name, worst * 1e9)
    if options.full_scale_name:
        result(options.full_scale_name, worst_full * 1e9)


if __name__ == "__main__":
    run(main)
