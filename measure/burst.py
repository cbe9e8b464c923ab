# Lowest margin over a burst of toggles

import argparse

import numpy as np

from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run, sample)


def burst_figures(time, margin, load, first, last, period, lead, after, load_range):
    """Margin before, during and after a burst that toggles at first, first + period, ..., last.

    The margin is sampled lead before every clock edge from the second toggle until after has
    passed since the last one, and its lowest point over the same span is taken as well. The
    load's rise over the burst must fall inside load_range, and the load must be back below half
    the range's low end by the end, or the burst did not happen as the bench meant it to.
    """
    if period <= 0:
        raise MeasureError("--period must be positive")
    if not 0 < lead < period:
        raise MeasureError(f"--lead ({lead:.6g} s) must lie between 0 and one period")
    if last < first + period:
        raise MeasureError("the burst needs at least two toggles (--last at least one period "
                           "after --first)")
    if after < 2 * period:
        raise MeasureError("--after must cover at least two periods")
    low, high = load_range
    if not 0 < low < high:
        raise MeasureError(f"the load range {low:.6g} to {high:.6g} must be positive and rising")

    toggles = int(round((last - first) / period))
    if abs(first + toggles * period - last) > 1e-3 * period:
        raise MeasureError("--last must lie a whole number of periods after --first")

    # sample lead before each edge, from two periods ahead of the burst to the end
    edges = first + period * np.arange(1, int(np.floor((last + after - first) / period + 1e-6)) + 1)
    instants = edges - lead
    start = first - lead - 2 * period
    check_density(time, start, instants[-1], 8 * (len(edges) + 2), "the burst and its tail")
    values = sample(time, margin, instants)

    # compare the load over the burst's whole periods with the two periods before and at the end
    before = interval_averages(time, load, [start, first - lead])[0]
    during = interval_averages(time, load, [first - lead, first + toggles * period - lead])[0]
    end = interval_averages(time, load, [instants[-1] - 2 * period, instants[-1]])[0]
    rise = during - before
    if not low <= rise <= high:
        raise MeasureError(f"the load rose by {rise:.6g} over the burst, outside {low:.6g} to "
                           f"{high:.6g}, so the burst did not toggle as intended")
    if end - before > low / 2:
        raise MeasureError(f"the load is still {end - before:.6g} above its level before the "
                           f"burst at {instants[-1]:.6g} s, so the burst did not end")

    # take the lowest point of the whole span, each end interpolated
    inside = (time > first) & (time < instants[-1])
    span = np.concatenate(([first], time[inside], [instants[-1]]))
    levels = np.interp(span, time, margin)

    lowest = int(np.argmin(values))
    reference = sample(time, margin, [first - lead])[0]
    return {
        "before": reference,
        "sampled": values[lowest],
        "sampled_at": instants[lowest] - first,
        "anywhere": levels.min(),
        "anywhere_at": span[int(np.argmin(levels))] - first,
        "dip": reference - values[lowest],
        "load": rise,
        "load_end": end - before,
        "samples": len(instants),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.burst",
                                     description="Lowest margin during and after a burst.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--margin", required=True, help="margin column, lowest of the cells")
    parser.add_argument("--load", required=True, help="supply current column that the burst raises")
    parser.add_argument("--first", type=quantity, required=True, help="clock edge of the first toggle (s)")
    parser.add_argument("--last", type=quantity, required=True, help="clock edge of the last toggle (s)")
    parser.add_argument("--period", type=quantity, required=True, help="clock period (s)")
    parser.add_argument("--lead", type=quantity, required=True, help="sample this long before each edge (s)")
    parser.add_argument("--after", type=quantity, required=True, help="span watched after the last toggle (s)")
    parser.add_argument("--load-min", type=float, required=True,
                        help="least rise of the load over the burst, in the column's unit")
    parser.add_argument("--load-max", type=float, required=True,
                        help="largest rise of the load over the burst, in the column's unit")
    parser.add_argument("--name", default="burst", help="prefix of the printed figures (burst)")
    options = parser.parse_args(argv)

    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    figures = burst_figures(table.time, table.column(options.margin), table.column(options.load),
                            options.first, options.last, options.period, options.lead,
                            options.after, (options.load_min, options.load_max))
    print(f"{figures['samples']} samples, {options.lead * 1e9:.3g} ns before each clock edge")
    print(f"lowest sampled margin {figures['sampled_at'] * 1e9:.1f} ns after the first toggle, "
          f"lowest of all {figures['anywhere_at'] * 1e9:.1f} ns after it")
    print(f"load rise {figures['load']:.6g} over the burst, {figures['load_end']:.6g} at the end")
    result(f"{options.name}_margin_before_mv", figures["before"])
    result(f"{options.name}_margin_mv", figures["sampled"])
    result(f"{options.name}_margin_any_mv", figures["anywhere"])
    result(f"{options.name}_dip_mv", figures["dip"])
    result(f"{options.name}_lowest_ns", figures["sampled_at"] * 1e9)
    result(f"{options.name}_load_ua", figures["load"])


if __name__ == "__main__":
    run(main)
