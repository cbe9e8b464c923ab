# I/Q pair figures

import argparse
import math

import numpy as np

from measure.spectrum import check_record, record_phase, sine_codes
from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run)

CODES = 255
CHANNELS = ("I", "Q")


def cosine_codes(samples, cycles, phase=None):
    """Codes of the I channel's cosine, a quarter period ahead of the record's sine."""
    return sine_codes(samples, cycles, record_phase(samples, cycles, phase) + math.pi / 2)


def ideal_level(code, total):
    """Differential output of an offset-binary code, from the sum of both outputs."""
    return (2 * code - CODES) * total / CODES


def check_sum(total, full_scale, what):
    if not full_scale[0] <= total <= full_scale[1]:
        raise MeasureError(f"the outputs sum to {total * 1e3:.4g} mA {what}, outside "
                           f"{full_scale[0] * 1e3:.4g} to {full_scale[1] * 1e3:.4g} mA, so the "
                           "channel is not running at full scale there")


def check_level(difference, total, code, band, what):
    """Distance of a differential level from the code's ideal one, in LSB of the sum over 255."""
    error = (difference - ideal_level(code, total)) / (total / CODES)
    if abs(error) > band:
        raise MeasureError(f"the differential output is {difference * 1e3:.5g} mA {what}, "
                           f"{error:+.3f} LSB from the {ideal_level(code, total) * 1e3:.5g} mA of "
                           f"code {code}, more than {band:g} LSB")
    return error


def span_levels(time, plus, minus, start, end, what):
    """Average difference and sum of one channel's outputs between start and end."""
    check_density(time, start, end, 4, what)
    level_plus, level_minus = (interval_averages(time, values, [start, end], what)[0]
                               for values in (plus, minus))
    return level_plus - level_minus, level_plus + level_minus


def held_gain(time, plus, minus, low, high, full_scale, label):
    """Full scale of one channel from its code 0 and code 255 windows."""
    levels = {}
    for code, (start, end) in ((0, low), (CODES, high)):
        what = f"over the code {code} window of {label}"
        difference, total = span_levels(time, plus, minus, start, end, what)
        check_sum(total, full_scale, what)
        error = check_level(difference, total, code, 1.0, what)
        print(f"{label} code {code}: differential {difference * 1e3:.6f} mA, sum "
              f"{total * 1e3:.6f} mA, {error:+.4f} LSB from its ideal")
        levels[code] = difference
    return levels[CODES] - levels[0]


def midpoint_crossing(time, values, start, end, level, side):
    """First time after start at which the waveform crosses level from side, linear in between."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    error = np.interp(points, time, values) - level
    crossed = np.flatnonzero(error * side <= 0)
    if len(crossed) == 0:
        return None, None
    after = crossed[0]
    fraction = error[after - 1] / (error[after - 1] - error[after])
    spacing = points[after] - points[after - 1]
    return points[after - 1] + fraction * spacing, spacing


def step_crossing(time, plus, minus, edge, window, final, full_scale, label):
    """Midpoint crossing of a full-scale step that starts at edge, checked at both of its levels."""
    what = f"for the edge at {edge:.6g} s"
    ends = {}
    for name, start, end in (("before", edge - final, edge),
                             ("after", edge + window - final, edge + window)):
        difference, total = span_levels(time, plus, minus, start, end,
                                        f"{label}'s level {name} the edge at {edge:.6g} s")
        check_sum(total, full_scale, f"{name} the edge at {edge:.6g} s on {label}")
        ends[name] = (difference, total)

    # Each level must sit at full scale, and the step must change its sign.
    before, after = ends["before"], ends["after"]
    code = 0 if before[0] < 0 else CODES
    check_level(before[0], before[1], code, 2.0, f"before the edge at {edge:.6g} s on {label}")
    check_level(after[0], after[1], CODES - code, 2.0, f"after the edge at {edge:.6g} s on {label}")

    # find the first midpoint crossing
    check_density(time, edge, edge + window, 4, f"the window {what}")
    middle = (before[0] + after[0]) / 2
    side = np.sign(before[0] - middle)
    if (np.interp(edge, time, plus - minus) - middle) * side <= 0:
        raise MeasureError(f"{label} is already past its midpoint {middle * 1e3:.5g} mA at the "
                           f"edge at {edge:.6g} s, so its step came before the edge")
    crossing, spacing = midpoint_crossing(time, plus - minus, edge, edge + window, middle, side)
    if crossing is None:
        raise MeasureError(f"{label} never crosses its midpoint {middle * 1e3:.5g} mA within "
                           f"{window:.6g} s after the edge at {edge:.6g} s")
    return crossing, spacing, code


def resample(time, values, start, period, samples, points, what):
    """Averages over samples * points equal intervals from start, as the SFDR record takes them."""
    edges = start + np.arange(samples * points + 1) * (period / points)
    check_density(time, edges[0], edges[-1], samples, what)
    return interval_averages(time, values, edges, what)


def tone(record, cycles):
    """Complex amplitude of bin cycles of a real record (peak, phase of a cosine)."""
    record = np.asarray(record, dtype=float)
    return 2 * np.fft.fft(record)[cycles] / len(record)


def check_fundamental(record, total, codes, cycles, points, label):
    """The channel's fundamental against the one its ideal codes give, held over each update.

    The expected peak is the channel's mean sum scaled by the ideal codes' own fundamental over
    127.5, which carries the rounding's loss and the hold's sinc droop.
    """
    ideal = abs(tone(np.repeat(codes, points) - 127.5, cycles)) / 127.5
    expected = total * ideal
    measured = abs(tone(record, cycles))
    if measured == 0:
        raise MeasureError(f"{label} has no signal in bin {cycles}")
    error = 20 * math.log10(measured / expected)
    print(f"{label} fundamental {measured * 1e3:.6f} mA peak, {error:+.3f} dB from the "
          f"{expected * 1e3:.6f} mA that its codes and {total * 1e3:.4f} mA sum give")
    if abs(error) > 1.0:
        raise MeasureError(f"{label}'s fundamental is {error:+.3f} dB from the level of its codes, "
                           "more than 1 dB")
    return measured


def tone_and_image(first, second, cycles):
    """Magnitudes of bins +cycles and -cycles of first + j second."""
    combined = np.asarray(first, dtype=float) + 1j * np.asarray(second, dtype=float)
    spectrum = np.fft.fft(combined)
    wanted = abs(spectrum[cycles])
    image = abs(spectrum[-cycles])
    return wanted, image


def channel_record(table, columns, start, options, label):
    """One channel's differential record and the mean sum of its outputs over the record."""
    if options.period <= 0:
        raise MeasureError("--period must be positive")
    plus, minus = (table.column(column) for column in columns)
    what = f"{label}'s record from {start:.6g} s"
    difference = resample(table.time, plus - minus, start, options.period, options.samples,
                          options.points, what)
    total = resample(table.time, plus + minus, start, options.period, options.samples,
                     options.points, what).mean()
    check_sum(total, options.full_scale, f"over {what}")
    return difference, total


def pairs(text, what, count=2):
    try:
        values = [quantity(part) for part in text.split(",")]
    except ValueError as error:
        raise MeasureError(f"{what}: {error}") from None
    if len(values) != count or not all(low < high for low, high in zip(values, values[1:])):
        raise MeasureError(f"{what} takes {count} increasing values, not '{text}'")
    return values


def gain(options, table, columns):
    low = pairs(options.low, "--low")
    high = pairs(options.high, "--high")
    scales = {}
    for label in CHANNELS:
        plus, minus = (table.column(column) for column in columns[label])
        scales[label] = held_gain(table.time, plus, minus, low, high, options.full_scale, label)
    result("fs_i_ma", scales["I"] * 1e3)
    result("fs_q_ma", scales["Q"] * 1e3)
    result("gain_match_pct", 100 * abs(scales["I"] / scales["Q"] - 1))


def skew(options, table, columns):
    try:
        edges = [quantity(part) for part in options.edges.split(",")]
    except ValueError as error:
        raise MeasureError(f"--edges: {error}") from None
    if not 0 < options.final < options.window:
        raise MeasureError(f"--final ({options.final:.6g} s) must be positive and shorter than "
                           f"--window ({options.window:.6g} s)")
    if any(later - earlier < options.window * (1 - 1e-9)
           for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("the edges must increase by at least the window")

    worst = 0.0
    for edge in edges:
        crossings = {}
        for label in CHANNELS:
            plus, minus = (table.column(column) for column in columns[label])
            crossing, spacing, code = step_crossing(table.time, plus, minus, edge, options.window,
                                                    options.final, options.full_scale, label)
            print(f"{label} from code {code} after {edge * 1e9:.4f} ns: crosses its midpoint at "
                  f"{crossing * 1e9:.5f} ns (points {spacing * 1e12:.2f} ps apart)")
            crossings[label] = (crossing, code)

        # Both channels must step the same way, or one of them is wired backwards.
        if crossings["I"][1] != crossings["Q"][1]:
            raise MeasureError(f"I steps from code {crossings['I'][1]} and Q from code "
                               f"{crossings['Q'][1]} at the edge at {edge:.6g} s, where both "
                               "channels step together")
        difference = crossings["Q"][0] - crossings["I"][0]
        print(f"edge at {edge * 1e9:.4f} ns: Q crosses {difference * 1e12:+.3f} ps after I")
        worst = max(worst, abs(difference))
    result("skew_ps", worst * 1e12)


def image(options, table, columns):
    check_record(options.samples, options.cycles, options.points)
    codes = {"I": cosine_codes(options.samples, options.cycles, options.phase),
             "Q": sine_codes(options.samples, options.cycles, options.phase)}
    records, phases = {}, {}
    for label in CHANNELS:
        record, total = channel_record(table, columns[label], options.start, options, label)
        check_fundamental(record, total, codes[label], options.cycles, options.points, label)
        records[label] = record
        phases[label] = np.angle(tone(record, options.cycles), deg=True)

    # Q must lag I by a quarter period, or the channels are swapped or inverted.
    lag = (phases["I"] - phases["Q"] + 180) % 360 - 180
    print(f"Q lags I by {lag:.3f} degrees")
    if abs(lag - 90) > 5:
        raise MeasureError(f"Q lags I by {lag:.3f} degrees where the codes put 90, more than "
                           "5 degrees off (swapped or inverted channels)")

    # report the ideal codes' own image
    held = {label: np.repeat(codes[label], options.points) - 127.5 for label in CHANNELS}
    wanted, leftover = tone_and_image(held["I"], held["Q"], options.cycles)
    if leftover < 1e-9 * wanted:
        print(f"the ideal codes put no image in bin -{options.cycles} (below -180 dB), "
              "so the whole image is the circuit's")
    else:
        result("image_floor_db", 20 * math.log10(wanted / leftover))

    wanted, leftover = tone_and_image(records["I"], records["Q"], options.cycles)
    if leftover == 0:
        raise MeasureError(f"bin -{options.cycles} is exactly zero, no image to measure")
    print(f"I + jQ: {wanted / len(records['I']) * 1e3:.6f} mA in bin {options.cycles}, "
          f"{leftover / len(records['I']) * 1e9:.4f} nA in bin -{options.cycles}")
    result("image_rejection_db", 20 * math.log10(wanted / leftover))


def isolation(options, table, columns):
    check_record(options.samples, options.cycles, options.points)
    if not len(options.record) == len(options.name) == len(options.q_code):
        raise MeasureError(f"{len(options.record)} --record, {len(options.name)} --name and "
                           f"{len(options.q_code)} --q-code, give one of each per record")
    if not all(0 <= code <= CODES for code in options.q_code):
        raise MeasureError(f"every --q-code must lie in 0 to {CODES}")
    codes = sine_codes(options.samples, options.cycles, options.phase)

    figures = []
    for start, name, code in zip(options.record, options.name, options.q_code):
        print(f"record from {start * 1e9:.4f} ns, Q held at code {code}")
        record, total = channel_record(table, columns["I"], start, options, "I")
        wanted = check_fundamental(record, total, codes, options.cycles, options.points, "I")

        # Q's level is judged over the same record that gives its tone.
        held, held_total = channel_record(table, columns["Q"], start, options, "Q")
        error = check_level(held.mean(), held_total, code, 2.0,
                            f"over Q's record from {start:.6g} s")
        print(f"Q mean {held.mean() * 1e3:.6f} mA, {error:+.4f} LSB from code {code}")
        coupled = abs(tone(held, options.cycles))
        if coupled == 0:
            raise MeasureError(f"Q's bin {options.cycles} is exactly zero, no coupling to measure")
        print(f"Q at I's frequency: {coupled * 1e9:.4f} nA peak")
        figures.append((name, 20 * math.log10(wanted / coupled), coupled * 1e9))
    for name, ratio, coupled in figures:
        result(name, ratio)
        result(f"{name}_q_na", coupled)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.iq",
                                     description="Gain match, skew, image rejection and isolation "
                                                 "of the I/Q pair.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("file", help="wrdata file (wr_singlescale, wr_vecnames)")
    for label in ("i", "q"):
        common.add_argument(f"--{label}-plus", required=True,
                            help=f"{label.upper()} output column that carries the code's units")
        common.add_argument(f"--{label}-minus", required=True,
                            help=f"{label.upper()} output column that carries the rest")
    common.add_argument("--full-scale", default="1.8m,2.2m",
                        help="bounds on each channel's sum of outputs (A, 1.8m,2.2m)")
    record = argparse.ArgumentParser(add_help=False)
    record.add_argument("--samples", type=int, default=64, help="updates in the record (64)")
    record.add_argument("--cycles", type=int, default=7, help="cycles in the record (7)")
    record.add_argument("--period", type=quantity, default=20e-9, help="update period (20n)")
    record.add_argument("--points", type=int, default=32, help="averaged points per update (32)")
    record.add_argument("--phase", type=float, help="sine phase in rad (default: the stated one)")
    commands = parser.add_subparsers(dest="command", required=True)

    held = commands.add_parser("gain", parents=[common],
                               help="full-scale match from codes 0 and 255 held, clock stopped")
    held.add_argument("--low", required=True, help="START,END of the window holding code 0 (s)")
    held.add_argument("--high", required=True, help="START,END of the window holding code 255 (s)")

    steps = commands.add_parser("skew", parents=[common],
                                help="midpoint crossings of common full-scale steps")
    steps.add_argument("--edges", required=True,
                       help="switching edges, comma separated, each a step between 0 and 255 (s)")
    steps.add_argument("--window", type=quantity, required=True, help="window after each edge (s)")
    steps.add_argument("--final", type=quantity, default=2e-9,
                       help="span averaged for the level before each edge and at its window's end "
                            "(s, 2n)")

    pair = commands.add_parser("image", parents=[common, record],
                               help="image rejection of I (cosine) + jQ (sine) on one record")
    pair.add_argument("--start", type=quantity, required=True,
                      help="start of the record, a switching edge (s)")

    coupling = commands.add_parser("isolation", parents=[common, record],
                                   help="Q's tone at I's frequency, I a full-scale sine, Q held")
    coupling.add_argument("--record", action="append", required=True, type=quantity,
                          help="start of a record, a switching edge (s), repeat for more")
    coupling.add_argument("--name", action="append", required=True,
                          help="figure in dBc for each --record; NAME_q_na gives Q's tone in nA")
    coupling.add_argument("--q-code", action="append", required=True, type=int,
                          help="offset-binary code that Q holds over each --record (with twos "
                               "high, the pin code with its MSB inverted)")
    held.set_defaults(measure=gain)
    steps.set_defaults(measure=skew)
    pair.set_defaults(measure=image)
    coupling.set_defaults(measure=isolation)
    options = parser.parse_args(argv)

    options.full_scale = pairs(options.full_scale, "--full-scale")
    columns = {"I": (options.i_plus, options.i_minus), "Q": (options.q_plus, options.q_minus)}
    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    options.measure(options, table, columns)


if __name__ == "__main__":
    run(main)
