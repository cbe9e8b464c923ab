# Coherent SFDR of a DAC transient

import argparse
import math

import numpy as np

from measure.waveform import (MeasureError, check_density, interval_averages, quantity, read_table,
                              result, run)

# Sine phases in rad, searched on a 2.5e-7 rad grid over one repeat of the floor (2 pi / 256)
PHASE_5M = 0.01153  # middle of the span giving the best floor, 63.89 dBc (the worst phase gives 58.39)
PHASE_1M = 0.01153  # 5 cycles reorder the 25-cycle codes, so the same span and floor apply
PHASE_10M = 0.01153  # 51 cycles reorder them too
PHASE_IQ = 0.01412  # 7 in 64, over 2 pi / 64: middle of the best span, 60.15 dBc (the worst phase gives 52.55)
RECORD_PHASES = {(256, 25): PHASE_5M, (256, 5): PHASE_1M, (256, 51): PHASE_10M, (64, 7): PHASE_IQ}


def record_phase(samples, cycles, phase=None):
    if phase is not None:
        return phase
    if (samples, cycles) not in RECORD_PHASES:
        raise MeasureError(f"no stated phase for {samples} samples and {cycles} cycles, give --phase")
    return RECORD_PHASES[(samples, cycles)]


def sine_codes(samples=256, cycles=25, phase=None):
    """Codes of the bench's sine, rounded half up and clipped to 0..255."""
    phase = record_phase(samples, cycles, phase)
    level = 127.5 + 127.5 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)
    return np.clip(np.floor(level + 0.5), 0, 255).astype(int)


def check_record(samples, cycles, points):
    if samples < 4 or points < 1:
        raise MeasureError(f"a record needs at least 4 samples and 1 point each "
                           f"(got {samples} and {points})")
    if not 0 < cycles < samples // 2:
        raise MeasureError(f"--cycles must lie between 1 and {samples // 2 - 1}, got {cycles}")
    if math.gcd(samples, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {samples} samples repeat the same codes, "
                           "choose coprime values")


def record_sfdr(record, samples, cycles):
    """SFDR of a coherent record of samples * points values, DC excluded, up to samples / 2."""
    record = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(record)) ** 2
    fundamental = power[cycles]
    bins = np.arange(1, samples // 2 + 1)
    bins = bins[bins != cycles]
    spur = bins[power[bins].argmax()]
    if fundamental == 0:
        raise MeasureError(f"no signal in bin {cycles}")
    if power[spur] == 0:
        raise MeasureError("every bin but the fundamental is exactly zero, no spur to measure")
    amplitude = 2 * math.sqrt(fundamental) / len(record)
    return {
        "sfdr_dbc": 10 * math.log10(fundamental / power[spur]),
        "amplitude": amplitude,
        "spur_bin": int(spur),
    }


def quantiser_floor(samples=256, cycles=25, phase=None, points=32):
    """SFDR of the ideal codes, sampled and held (held as the transient measurement sees it)."""
    check_record(samples, cycles, points)
    codes = sine_codes(samples, cycles, phase)
    sampled = record_sfdr(codes, samples, cycles)
    held = record_sfdr(np.repeat(codes, points), samples, cycles)
    return {
        "floor_dbc": sampled["sfdr_dbc"],
        "floor_spur_bin": sampled["spur_bin"],
        "held_floor_dbc": held["sfdr_dbc"],
        "held_floor_spur_bin": held["spur_bin"],
    }


def transient_sfdr(time, values, start, period, samples=256, cycles=25, points=32):
    """SFDR of a waveform averaged over samples * points equal intervals from start."""
    check_record(samples, cycles, points)
    if period <= 0:
        raise MeasureError("--period must be positive")
    edges = start + np.arange(samples * points + 1) * (period / points)
    check_density(time, edges[0], edges[-1], samples, "the spectrum record")
    record = interval_averages(time, values, edges, "the spectrum record")
    figures = record_sfdr(record, samples, cycles)
    figures["spur_mhz"] = figures["spur_bin"] / (samples * period) / 1e6
    figures["fundamental_mhz"] = cycles / (samples * period) / 1e6
    return figures


def fitted_spur(record, ideal, samples, cycles):
    """Largest spur left once the ideal record, scaled and delayed, is fitted out.

    The gain and the delay are fitted at the fundamental, so the quantiser's own spurs cancel
    and what is left is the circuit's. The delay is taken within half an update either way.
    """
    record = np.asarray(record, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if record.shape != ideal.shape:
        raise MeasureError(f"the record holds {record.size} values and the ideal one {ideal.size}")
    spectrum = np.fft.rfft(record)
    reference = np.fft.rfft(ideal)
    if abs(reference[cycles]) == 0 or abs(spectrum[cycles]) == 0:
        raise MeasureError(f"no signal in bin {cycles}")

    # fit gain and delay at the fundamental
    ratio = spectrum[cycles] / reference[cycles]
    record_length = len(record)
    shift = -np.angle(ratio) / (2 * np.pi * cycles / record_length)
    half = record_length / samples / 2
    if abs(shift) > half:
        raise MeasureError(f"the record lags the ideal codes by {shift:.3g} of "
                           f"{record_length // samples} points an update, more than half an update")
    bins = np.arange(record_length // 2 + 1)
    fitted = abs(ratio) * np.exp(-2j * np.pi * bins * shift / record_length) * reference
    residual = np.abs(spectrum - fitted) ** 2

    # search DC to the update-rate Nyquist, fundamental excluded
    search = np.arange(1, samples // 2 + 1)
    search = search[search != cycles]
    spur = search[residual[search].argmax()]
    if residual[spur] == 0:
        raise MeasureError("the record equals the fitted ideal one exactly, no spur to measure")
    return {
        "fitted_spur_dbc": 10 * math.log10(abs(spectrum[cycles]) ** 2 / residual[spur]),
        "fitted_spur_bin": int(spur),
        "fitted_delay_points": shift,
    }


def transient_fitted_spur(time, values, start, period, samples=256, cycles=25, points=32,
                          phase=None):
    """Fitted-out spur of a waveform against the bench's own sine codes, held over each update."""
    check_record(samples, cycles, points)
    edges = start + np.arange(samples * points + 1) * (period / points)
    check_density(time, edges[0], edges[-1], samples, "the spectrum record")
    record = interval_averages(time, values, edges, "the spectrum record")
    ideal = np.repeat(sine_codes(samples, cycles, phase), points).astype(float)
    return fitted_spur(record, ideal, samples, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum",
                                     description="Coherent SFDR from DC to the update-rate Nyquist.")
    parser.add_argument("file", nargs="?", help="wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--column", help="signal column, or the plus side with --minus")
    parser.add_argument("--minus", help="column subtracted from --column")
    parser.add_argument("--start", type=quantity, help="start of the record, a switching edge (s)")
    parser.add_argument("--period", type=quantity, default=20e-9, help="update period (20n)")
    parser.add_argument("--samples", type=int, default=256, help="updates in the record (256)")
    parser.add_argument("--cycles", type=int, default=25, help="sine cycles in the record (25)")
    parser.add_argument("--points", type=int, default=32, help="averaged points per update (32)")
    parser.add_argument("--full-scale", type=quantity, help="peak full-scale amplitude, for dBFS")
    parser.add_argument("--phase", type=float, help="sine phase in rad (default: the stated one)")
    parser.add_argument("--codes", action="store_true", help="print the record's codes and stop")
    parser.add_argument("--floor", action="store_true", help="print the ideal 8-bit floor and stop")
    parser.add_argument("--fitted", action="store_true",
                        help="also print the largest spur with the ideal codes fitted out")
    options = parser.parse_args(argv)

    # Print nothing but the codes, because the benches are generated from this output.
    if options.codes:
        check_record(options.samples, options.cycles, 1)
        for code in sine_codes(options.samples, options.cycles, options.phase):
            print(code)
        return

    if options.floor:
        phase = record_phase(options.samples, options.cycles, options.phase)
        print(f"ideal 8-bit codes, {options.samples} samples, {options.cycles} cycles, "
              f"phase {phase:.5f} rad")
        floor = quantiser_floor(options.samples, options.cycles, phase, options.points)
        print(f"worst spur in bin {floor['floor_spur_bin']} sampled, "
              f"bin {floor['held_floor_spur_bin']} held")
        result("floor_dbc", floor["floor_dbc"])
        result("held_floor_dbc", floor["held_floor_dbc"])
        return

    for needed in ("file", "column", "start"):
        if getattr(options, needed) is None:
            parser.error(f"a spectrum needs FILE, --column and --start ({needed} is missing)")

    table = read_table(options.file)
    print(f"read {len(table.time)} points from {options.file}")
    values = table.signal(options.column, options.minus)
    figures = transient_sfdr(table.time, values, options.start, options.period,
                             options.samples, options.cycles, options.points)
    print(f"{table.label(options.column, options.minus)}: fundamental at "
          f"{figures['fundamental_mhz']:.4f} MHz, worst spur in bin {figures['spur_bin']}")
    result("sfdr_dbc", figures["sfdr_dbc"])
    result("fundamental_amplitude", figures["amplitude"])
    if options.full_scale is not None:
        if options.full_scale <= 0:
            raise MeasureError("--full-scale must be positive")
        result("fundamental_dbfs", 20 * math.log10(figures["amplitude"] / options.full_scale))
    result("spur_mhz", figures["spur_mhz"])

    if options.fitted:
        fitted = transient_fitted_spur(table.time, values, options.start, options.period,
                                       options.samples, options.cycles, options.points,
                                       options.phase)
        print(f"with the ideal codes fitted out: delay {fitted['fitted_delay_points']:.3f} points, "
              f"worst spur in bin {fitted['fitted_spur_bin']}")
        result("fitted_spur_dbc", fitted["fitted_spur_dbc"])


if __name__ == "__main__":
    run(main)
