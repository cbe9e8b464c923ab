# Wake-up against the running level

import argparse

from measure.settling import band_entry
from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run)

CODES = 255


def running_level(time, plus, minus, window, code, full_scale, difference_band):
    """Average both outputs over the window and check them against the held code."""
    start, end = window
    check_density(time, start, end, 4, "the running level's window")
    level_plus = interval_averages(time, plus, [start, end])[0]
    level_minus = interval_averages(time, minus, [start, end])[0]

    # The outputs share the full-scale current, so their sum gives the run's own LSB.
    total = level_plus + level_minus
    if not full_scale[0] <= total <= full_scale[1]:
        raise MeasureError(f"the outputs sum to {total * 1e3:.4g} mA over the running level's "
                           f"window, outside {full_scale[0] * 1e3:.4g} to {full_scale[1] * 1e3:.4g} mA, "
                           "so the macro is not running at full scale there")
    lsb = total / CODES
    difference = (level_plus - level_minus) / lsb
    expected = 2 * code - CODES
    if abs(difference - expected) > difference_band:
        raise MeasureError(f"the outputs differ by {difference:.3f} LSB over the running level's "
                           f"window, where code {code} gives {expected} +- {difference_band:g} LSB")
    return level_plus, level_minus, lsb


def wake_time(time, values, level, release, window, hold, tolerance):
    """Time after release at which the waveform last enters level +- tolerance within the window."""
    if not 0 < hold < window:
        raise MeasureError(f"the hold ({hold:.6g} s) must be positive and shorter than the "
                           f"window ({window:.6g} s)")
    what = f"after the release at {release:.6g} s"
    crossing = band_entry(time, values, release, release + window, level, tolerance, what)
    if crossing > release + window - hold:
        raise MeasureError(f"back within the band {crossing - release:.6g} s {what}, inside the "
                           f"last {hold:.6g} s of the window")
    return crossing - release


def pairs(text, what):
    try:
        values = [quantity(part) for part in text.split(",")]
    except ValueError as error:
        raise MeasureError(f"{what}: {error}") from None
    if len(values) != 2 or not values[0] < values[1]:
        raise MeasureError(f"{what} takes two increasing values, not '{text}'")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.wakeup",
        description="Time from each pd release until both outputs are back within the tolerance of "
                    "the level that the same run holds while running, after checking that level "
                    "against the held code.")
    parser.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--plus", action="append", required=True,
                        help="output column that carries the code's units, once per channel")
    parser.add_argument("--minus", action="append", required=True,
                        help="output column that carries the rest, once per channel in the same "
                             "order as --plus")
    parser.add_argument("--code", type=int, required=True, help="code held throughout")
    parser.add_argument("--level", required=True,
                        help="START,END of a stretch where the macro runs settled (s)")
    parser.add_argument("--full-scale", default="1.8m,2.2m",
                        help="bounds on the two outputs' sum over that stretch (A, 1.8m,2.2m)")
    parser.add_argument("--difference", type=float, default=0.5,
                        help="band on the outputs' difference around its ideal, in LSB of the "
                             "sum over 255 (0.5)")
    parser.add_argument("--release", action="append", required=True, type=quantity,
                        help="pd release time (s), repeat for more")
    parser.add_argument("--window", action="append", required=True, type=quantity,
                        help="window after each release (s), one per --release")
    parser.add_argument("--name", action="append", required=True,
                        help="figure printed for each release, one per --release")
    parser.add_argument("--hold", type=quantity, default=20e-9,
                        help="span at each window's end that must lie inside the band (s, 20n)")
    parser.add_argument("--tolerance", type=quantity, required=True,
                        help="band around the running level, in the columns' unit")
    options = parser.parse_args(argv)

    if not len(options.release) == len(options.window) == len(options.name):
        raise MeasureError(f"{len(options.release)} --release, {len(options.window)} --window and "
                           f"{len(options.name)} --name, give one of each per release")
    if not 0 <= options.code <= CODES:
        raise MeasureError(f"--code {options.code} is not an 8-bit code")
    if len(options.plus) != len(options.minus):
        raise MeasureError(f"{len(options.plus)} --plus but {len(options.minus)} --minus, give one "
                           "of each per channel")
    level_window = pairs(options.level, "--level")
    full_scale = pairs(options.full_scale, "--full-scale")

    # The level must come from a stretch where the macro runs, after a release.
    if not any(release < level_window[0] and level_window[1] <= release + window
               for release, window in zip(options.release, options.window)):
        raise MeasureError("the running level's window lies inside no release's window")

    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    columns, signals, levels = [], [], []
    for plus, minus in zip(options.plus, options.minus):
        channel = [table.column(plus), table.column(minus)]
        label = "" if len(options.plus) == 1 else f"{plus} and {minus}: "
        try:
            level_plus, level_minus, lsb = running_level(table.time, *channel, level_window,
                                                         options.code, full_scale,
                                                         options.difference)
        except MeasureError as error:
            raise MeasureError(f"{label}{error}") from None
        print(f"{label}running level {level_plus * 1e3:.6f} and {level_minus * 1e3:.6f} mA, "
              f"LSB {lsb * 1e6:.4f} uA")
        columns += [plus, minus]
        signals += channel
        levels += [level_plus, level_minus]

    figures = []
    for release, window, name in zip(options.release, options.window, options.name):
        worst = None
        for column, values, level in zip(columns, signals, levels):
            wake = wake_time(table.time, values, level, release, window, options.hold,
                             options.tolerance)
            if release + wake > level_window[0] and release < level_window[1]:
                raise MeasureError(f"{column} is back within the band {wake:.6g} s after the "
                                   f"release at {release:.6g} s, inside the running level's window")
            print(f"{column} after {release * 1e9:.4f} ns: {wake * 1e9:.4f} ns")
            worst = wake if worst is None else max(worst, wake)
        figures.append((name, worst * 1e9))
    for name, value in figures:
        result(name, value)


if __name__ == "__main__":
    run(main)
