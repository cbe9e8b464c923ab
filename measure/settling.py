# Settling time after switching edges

import argparse

import numpy as np

from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run)


def settling_time(time, values, edge, window, final_span, tolerance):
    """Time after edge at which the waveform last leaves final +- tolerance within the window."""
    if not 0 < final_span <= window:
        raise MeasureError(f"the final-value span ({final_span:.6g} s) must be positive and "
                           f"no longer than the window ({window:.6g} s)")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    end = edge + window
    check_density(time, edge, end, 4, f"the window after the edge at {edge:.6g} s")
    final = interval_averages(time, values, [end - final_span, end])[0]

    # take the window's points, ends interpolated
    inside = (time > edge) & (time < end)
    points = np.concatenate(([edge], time[inside], [end]))
    levels = np.interp(points, time, values)
    error = levels - final

    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(points) - 1:
        raise MeasureError(f"not settled within the window after the edge at {edge:.6g} s "
                           f"(still {abs(error[last]):.3g} from the final value at its end)")

    # interpolate the band crossing after the last outside point
    bound = np.sign(error[last]) * tolerance
    fraction = (error[last] - bound) / (error[last] - error[last + 1])
    crossing = points[last] + fraction * (points[last + 1] - points[last])
    if crossing > end - final_span:
        raise MeasureError(f"not settled within the window after the edge at {edge:.6g} s "
                           f"(outside the band at {crossing - edge:.6g} s, inside the final-value span)")
    return crossing - edge, final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settling",
                                     description="Worst settling time over edges and columns.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--column", action="append", required=True,
                        help="signal column, repeat for more (the worst is taken)")
    parser.add_argument("--minus", action="append",
                        help="column subtracted from the matching --column, one per --column")
    parser.add_argument("--edges", required=True, help="edge times, comma separated (s)")
    parser.add_argument("--window", type=quantity, required=True, help="window after each edge (s)")
    parser.add_argument("--final", type=quantity, required=True,
                        help="span at the window's end averaged for the final value (s)")
    parser.add_argument("--tolerance", type=quantity, required=True,
                        help="absolute band around the final value, in the column's unit")
    parser.add_argument("--name", default="settle_ns", help="name of the printed figure (settle_ns)")
    options = parser.parse_args(argv)

    try:
        edges = [quantity(text) for text in options.edges.split(",")]
    except ValueError as error:
        raise MeasureError(f"--edges: {error}") from None
    minus = options.minus or [None] * len(options.column)
    if len(minus) != len(options.column):
        raise MeasureError(f"{len(options.column)} --column but {len(minus)} --minus, "
                           "give one --minus per --column, or none")

    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    worst = None
    for column, other in zip(options.column, minus):
        values = table.signal(column, other)
        for edge in edges:
            settle, final = settling_time(table.time, values, edge, options.window,
                                          options.final, options.tolerance)
            print(f"{table.label(column, other)} after {edge * 1e9:.4f} ns: "
                  f"{settle * 1e9:.4f} ns to {final:.6g}")
            worst = settle if worst is None else max(worst, settle)
    result(options.name, worst * 1e9)


if __name__ == "__main__":
    run(main)
