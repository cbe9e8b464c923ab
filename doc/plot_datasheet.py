# Leesteer datasheet plots

# Every plot is generated from one sign-off run, named by --label, and the label is printed in
# each figure's title so that the picture keeps its run.

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from measure.linearity import ramp_errors, ramp_figures  # noqa: E402
from measure.settling import code_levels, final_values, reference, settling_time  # noqa: E402
from measure.spectrum import check_record, record_sfdr, transient_sfdr  # noqa: E402
from measure.wakeup import running_level, wake_time  # noqa: E402
from measure.waveform import (MeasureError, check_density, interval_averages,  # noqa: E402
                              read_table, run, sample)

PLUS = "i(vsensep)"
MINUS = "i(vsensen)"
CORNERS = {"typ": "typical", "slow": "slow", "fast": "fast"}
COLOURS = {"typ": "#1f4e9c", "slow": "#c0392b", "fast": "#2e8b57"}

# Sample the ramp as the linearity bench's post line does
RAMP_START = 109.8e-9
RAMP_PERIOD = 20e-9
RAMP_CODES = 256

# Average the sine record as the sfdr bench's post line does
SFDR_START = 250e-9
SFDR_PERIOD = 20e-9
SFDR_SAMPLES = 256
SFDR_CYCLES = 25
SFDR_POINTS = 32

# Judge the steps as the steps bench's post line does, and plot the three full-scale edges
STEP_EDGES = [150e-9, 170e-9, 190e-9, 210e-9, 230e-9, 250e-9, 270e-9, 290e-9]
STEP_CODES = [255, 0, 255, 127, 128, 127, 128, 0]
STEP_BEFORE = 0
STEP_WINDOW = 20e-9
STEP_FINAL = 2e-9
STEP_BAND = 7.8125e-6
STEP_FULL_SCALE = (1.8e-3, 2.2e-3)
STEP_SHOWN = (145e-9, 215e-9)

# Judge the wake-up as the wakeup bench's post line does, both releases at code 128
WAKE_CODE = 128
WAKE_LEVEL = (460e-9, 540e-9)
WAKE_RELEASES = [(101e-9, 439e-9, "wake_ns"), (581e-9, 300e-9, "pulse_wake_ns")]
WAKE_PULSE = (541e-9, 581e-9)
WAKE_HOLD = 20e-9
WAKE_BAND = 7.8125e-6
WAKE_FULL_SCALE = (1.8e-3, 2.2e-3)
WAKE_DIFFERENCE = 0.5
WAKE_SHOWN = (81e-9, 881e-9)

# The specification's limits of the mismatch run, drawn on the yield histograms
INL_LIMIT = 1.0
DNL_LIMIT = 0.5

SIZE = (6.4, 4.0)
DPI = 100


def log(text):
    print(f"plot_datasheet: {text}", flush=True)


def bench_file(run_dir, bench, corner):
    path = Path(run_dir) / "spec" / bench / corner / f"{bench}.dat"
    if not path.is_file():
        raise MeasureError(f"no {bench} waveform at {corner} in {run_dir} (looked for {path})")
    return path


def read_bench(run_dir, bench, corner):
    path = bench_file(run_dir, bench, corner)
    log(f"reading {path}")
    return read_table(str(path))


def post_figure(run_dir, bench, corner, name):
    """The figure that the bench's post line printed in the run, or None."""
    path = Path(run_dir) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    return None


def check_against_run(run_dir, bench, corner, name, value, digits=5):
    # Stop when the plot disagrees with the run's own figure, since the picture would then not
    # show the run it names.
    printed = post_figure(run_dir, bench, corner, name)
    if printed is None:
        log(f"{bench} {corner}: {name} = {value:.6g} (the run printed none to compare)")
        return
    if not math.isclose(value, printed, rel_tol=10.0 ** -digits, abs_tol=1e-12):
        raise MeasureError(f"{bench} {corner}: {name} comes out {value:.8g} here but the run "
                           f"printed {printed:.8g}, the waveform and the run's figures disagree")
    log(f"{bench} {corner}: {name} = {value:.6g}, as the run printed")


def save(figure, out_dir, name):
    path = Path(out_dir) / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)

    # Reduce to a 64-colour palette, which keeps a plot near a third of its size
    with Image.open(path) as image:
        palette = image.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT,
                                                dither=Image.Dither.NONE)
    palette.save(path, optimize=True)
    log(f"wrote {path} ({path.stat().st_size / 1024:.1f} kB)")
    return path


def plot_inl_dnl(run_dir, out_dir, label):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)

    # Sample each corner's ramp
    for corner, name in CORNERS.items():
        table = read_bench(run_dir, "linearity", corner)
        instants = RAMP_START + np.arange(RAMP_CODES) * RAMP_PERIOD
        check_density(table.time, instants[0], instants[-1], RAMP_CODES, "the ramp")
        current = sample(table.time, table.signal(PLUS, MINUS), instants, "the ramp")
        _, inl, dnl = ramp_errors(current)
        figures = ramp_figures(current)
        check_against_run(run_dir, "linearity", corner, "inl_lsb", figures["inl_lsb"])
        check_against_run(run_dir, "linearity", corner, "dnl_lsb", figures["dnl_lsb"])

        style = {"color": COLOURS[corner], "linewidth": 1.2 if corner == "typ" else 0.8,
                 "zorder": 3 if corner == "typ" else 2}
        inl_axes.plot(np.arange(RAMP_CODES), inl, label=f"{name}, {figures['inl_lsb']:.3f} LSB",
                      **style)
        dnl_axes.plot(np.arange(1, RAMP_CODES), dnl,
                      label=f"{name}, {figures['dnl_lsb']:.3f} LSB", **style)

    # Label the panels
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, RAMP_CODES - 1)
    for axes in (inl_axes, dnl_axes):
        axes.axhline(0, color="0.6", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="upper left", ncol=3, frameon=False)
    inl_axes.set_title(f"INL and DNL, endpoint fit, no mismatch\n{label}, "
                       "typical, slow and fast", fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "inl_dnl.png")


def plot_spectrum(run_dir, out_dir, label):
    table = read_bench(run_dir, "sfdr", "typ")
    values = table.signal(PLUS, MINUS)

    # Average the record and take its spectrum
    figures = transient_sfdr(table.time, values, SFDR_START, SFDR_PERIOD, SFDR_SAMPLES,
                             SFDR_CYCLES, SFDR_POINTS)
    check_against_run(run_dir, "sfdr", "typ", "sfdr_dbc", figures["sfdr_dbc"])
    check_record(SFDR_SAMPLES, SFDR_CYCLES, SFDR_POINTS)
    edges = SFDR_START + np.arange(SFDR_SAMPLES * SFDR_POINTS + 1) * (SFDR_PERIOD / SFDR_POINTS)
    record = interval_averages(table.time, values, edges, "the spectrum record")
    if record_sfdr(record, SFDR_SAMPLES, SFDR_CYCLES)["spur_bin"] != figures["spur_bin"]:
        raise MeasureError("the plotted record finds another spur than the measurement")
    power = np.abs(np.fft.rfft(record)) ** 2
    bins = np.arange(1, SFDR_SAMPLES // 2 + 1)
    level = 10 * np.log10(np.maximum(power[bins], 1e-30) / power[SFDR_CYCLES])
    frequency = bins / (SFDR_SAMPLES * SFDR_PERIOD) / 1e6

    # Draw the bins and mark the worst spur
    figure, axes = plt.subplots(figsize=SIZE)
    floor = -120
    axes.vlines(frequency, floor, level, color=COLOURS["typ"], linewidth=1.0)
    spur_level = -figures["sfdr_dbc"]
    axes.axhline(spur_level, color=COLOURS["slow"], linewidth=0.8, linestyle="--")
    axes.plot([figures["spur_mhz"]], [spur_level], "o", color=COLOURS["slow"], markersize=4)
    axes.annotate(f"SFDR {figures['sfdr_dbc']:.1f} dBc\n(spur at {figures['spur_mhz']:.2f} MHz)",
                  (figures["spur_mhz"], spur_level), xytext=(8, 10), textcoords="offset points",
                  fontsize=8, color=COLOURS["slow"])
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Output spectrum, {figures['fundamental_mhz']:.2f} MHz full-scale sine, "
                   f"50 MS/s, differential\n{label}, typical", fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "spectrum_5m.png")


def step_settling(table, values):
    """Settling time and level of every edge, each judged against its code's other windows."""
    held = [STEP_BEFORE] + STEP_CODES
    finals = final_values(table.time, values, STEP_EDGES, STEP_WINDOW, STEP_FINAL, True)
    code_levels(finals, held, STEP_FULL_SCALE, True)
    edges = []
    for number, (edge, start, code) in enumerate(zip(STEP_EDGES, held, STEP_CODES)):
        level = reference(finals, held, number + 1)
        settle = settling_time(table.time, values, edge, STEP_WINDOW, level, STEP_FINAL,
                               STEP_BAND)
        edges.append((edge, settle, level, {start, code} == {0, 255}))
        log(f"steps typ: edge at {edge * 1e9:.0f} ns (code {start} to {code}) settles in "
            f"{settle * 1e9:.3f} ns to {level * 1e3:.4f} mA")
    return edges


def plot_step(run_dir, out_dir, label):
    table = read_bench(run_dir, "steps", "typ")
    values = table.signal(PLUS, MINUS)
    first, last = STEP_SHOWN
    check_density(table.time, first, last, 20, "the step plot")
    shown = (table.time >= first) & (table.time <= last)

    # Settle every edge and compare with the run
    edges = step_settling(table, values)
    worst = max(settle for _, settle, _, full in edges if full)
    check_against_run(run_dir, "steps", "typ", "settle_ns",
                      max(settle for _, settle, _, _ in edges) * 1e9, digits=4)
    check_against_run(run_dir, "steps", "typ", "settle_fs_ns", worst * 1e9, digits=4)

    figure, (wave_axes, error_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 2]})
    wave_axes.plot(table.time[shown] * 1e9, values[shown] * 1e3, color=COLOURS["typ"],
                   linewidth=1.0)

    # Show each full-scale edge's error against its code's level
    for edge, settle, level, full in edges:
        if not full:
            continue
        inside = (table.time >= edge) & (table.time <= edge + STEP_WINDOW)
        error = np.clip((values[inside] - level) * 1e6, -60, 60)
        error_axes.plot(table.time[inside] * 1e9, error, color=COLOURS["typ"], linewidth=1.0)
        error_axes.axvline((edge + settle) * 1e9, color=COLOURS["slow"], linewidth=0.6,
                           linestyle="--")
    band = STEP_BAND * 1e6
    error_axes.axhspan(-band, band, color=COLOURS["fast"], alpha=0.25, linewidth=0,
                       label="0.5 LSB band")
    error_axes.set_ylim(-60, 60)
    error_axes.legend(fontsize=7, loc="upper right", frameon=False)

    # Label the panels
    wave_axes.set_ylabel("outp - outn (mA)")
    error_axes.set_ylabel("error (uA)")
    error_axes.set_xlabel("time (ns)")
    error_axes.set_xlim(first * 1e9, last * 1e9)
    for axes in (wave_axes, error_axes):
        axes.grid(True, linewidth=0.3)
    wave_axes.set_title(f"Full-scale steps (code 0 to 255 and back), settled to 0.5 LSB in "
                        f"{worst * 1e9:.2f} ns\n{label}, typical", fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "step.png")


def wake_times(table, outputs, levels):
    """Worst wake-up of the two outputs after each release, against the running level."""
    times = []
    for release, window, name in WAKE_RELEASES:
        worst = 0.0
        for (column, output), level in zip(outputs, levels):
            wake = wake_time(table.time, table.signal(column), level, release, window, WAKE_HOLD,
                             WAKE_BAND)
            if release + wake > WAKE_LEVEL[0] and release < WAKE_LEVEL[1]:
                raise MeasureError(f"{output} is back within the band {wake * 1e9:.2f} ns after "
                                   f"the release at {release * 1e9:.0f} ns, inside the running "
                                   "level's window")
            log(f"wakeup typ: {output} within 1 LSB {wake * 1e9:.2f} ns after the release at "
                f"{release * 1e9:.0f} ns")
            worst = max(worst, wake)
        times.append((release, name, worst))
    return times


def plot_wakeup(run_dir, out_dir, label):
    table = read_bench(run_dir, "wakeup", "typ")
    first, last = WAKE_SHOWN
    check_density(table.time, first, last, 20, "the wake-up plot")
    shown = (table.time >= first) & (table.time <= last)

    # Take the code-128 level and time both releases against it
    outputs = [(PLUS, "outp"), (MINUS, "outn")]
    level_plus, level_minus, lsb = running_level(table.time, table.signal(PLUS),
                                                 table.signal(MINUS), WAKE_LEVEL, WAKE_CODE,
                                                 WAKE_FULL_SCALE, WAKE_DIFFERENCE)
    levels = (level_plus, level_minus)
    log(f"wakeup typ: running level {level_plus * 1e3:.4f} and {level_minus * 1e3:.4f} mA, "
        f"LSB {lsb * 1e6:.3f} uA")
    times = wake_times(table, outputs, levels)
    for _, name, wake in times:
        check_against_run(run_dir, "wakeup", "typ", name, wake * 1e9, digits=4)

    figure, (wave_axes, zoom_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)

    # Draw both outputs with their level bands
    for (column, output), level, colour in zip(outputs, levels, (COLOURS["typ"], COLOURS["slow"])):
        values = table.signal(column)
        for axes in (wave_axes, zoom_axes):
            axes.plot(table.time[shown] * 1e9, values[shown] * 1e3, color=colour, linewidth=1.0,
                      label=output)
        zoom_axes.axhspan((level - WAKE_BAND) * 1e3, (level + WAKE_BAND) * 1e3, color=colour,
                          alpha=0.15, linewidth=0)
    middle = (level_plus + level_minus) / 2
    zoom_axes.set_ylim((middle - 6 * WAKE_BAND) * 1e3, (middle + 6 * WAKE_BAND) * 1e3)

    # Shade power-down and the level's window, and mark each release and wake-up
    for axes in (wave_axes, zoom_axes):
        for start, end in ((first, WAKE_RELEASES[0][0]), WAKE_PULSE):
            asserted = axes.axvspan(start * 1e9, end * 1e9, color="0.85", linewidth=0,
                                    label="pd high")
        for release, _, wake in times:
            axes.axvline(release * 1e9, color="0.4", linewidth=0.6, linestyle=":")
            axes.axvline((release + wake) * 1e9, color=COLOURS["fast"], linewidth=0.8,
                         linestyle="--")
        axes.grid(True, linewidth=0.3)
    window = zoom_axes.axvspan(WAKE_LEVEL[0] * 1e9, WAKE_LEVEL[1] * 1e9, facecolor="none",
                               edgecolor="0.5", hatch="//", linewidth=0, label="level window")
    for (release, _, wake), text in zip(times, ("a long power-down", "a 40 ns pd pulse")):
        wave_axes.annotate(f"{wake * 1e9:.1f} ns after\n{text}", ((release + wake) * 1e9, 0.6),
                           xytext=(4, 0), textcoords="offset points", fontsize=7, va="center")

    # Label the panels
    lines = wave_axes.get_lines()[:2]
    wave_axes.legend(handles=lines + [asserted], fontsize=7, loc="lower right", frameon=False)
    zoom_axes.legend(handles=[window], fontsize=7, loc="lower right", frameon=False)
    wave_axes.set_ylabel("current (mA)")
    zoom_axes.set_ylabel("near mid-scale (mA)")
    zoom_axes.set_xlabel("time (ns)")
    zoom_axes.set_xlim(first * 1e9, last * 1e9)
    wave_axes.set_title(f"Wake-up at code 128, both outputs within 1 LSB of the running level "
                        f"(bands)\n{times[0][2] * 1e9:.1f} ns after a long power-down, "
                        f"{times[1][2] * 1e9:.1f} ns after a 40 ns pd pulse\n{label}, typical",
                        fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "wakeup.png")


def read_yield(path):
    """Seeds, INL and DNL from the model's yield CSV (seed,inl_lsb,dnl_lsb)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    rows = [(number, row) for number, row in enumerate(rows, 1) if any(f.strip() for f in row)]
    if not rows or [field.strip() for field in rows[0][1]] != ["seed", "inl_lsb", "dnl_lsb"]:
        raise MeasureError(f"{path}: the header must read seed,inl_lsb,dnl_lsb")

    # Parse each seed's row
    seeds, inl, dnl = [], [], []
    for number, row in rows[1:]:
        if len(row) != 3:
            raise MeasureError(f"{path} line {number}: {len(row)} fields, 3 expected")
        try:
            seed, inl_value, dnl_value = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot parse '{','.join(row)}'") from None
        if not (math.isfinite(inl_value) and math.isfinite(dnl_value)) or \
                inl_value < 0 or dnl_value < 0:
            raise MeasureError(f"{path} line {number}: INL and DNL must be finite magnitudes")
        seeds.append(seed)
        inl.append(inl_value)
        dnl.append(dnl_value)
    if len(seeds) < 2:
        raise MeasureError(f"{path}: {len(seeds)} seeds, a histogram needs at least 2")
    if len(set(seeds)) != len(seeds):
        raise MeasureError(f"{path}: a seed appears twice")
    return np.array(seeds), np.array(inl), np.array(dnl)


def plot_yield(seeds, inl, dnl, out_dir, label):
    figure, axes_pair = plt.subplots(1, 2, figsize=SIZE)
    for axes, values, limit, name in ((axes_pair[0], inl, INL_LIMIT, "INL"),
                                      (axes_pair[1], dnl, DNL_LIMIT, "DNL")):
        passing = np.count_nonzero(values <= limit)
        axes.hist(values, bins=min(40, max(10, len(values) // 10)), color=COLOURS["typ"])
        axes.set_xlim(0, 1.1 * max(limit, values.max()))
        axes.axvline(limit, color=COLOURS["slow"], linewidth=0.8, linestyle="--",
                     label=f"limit {limit:g} LSB")
        axes.set_xlabel(f"worst |{name}| of a seed (LSB)")
        axes.set_title(f"{name}, {passing} of {len(values)} within limit", fontsize=8)
        axes.legend(fontsize=7, frameon=False)
        axes.grid(True, linewidth=0.3)
    axes_pair[0].set_ylabel("seeds")
    figure.suptitle(f"Model mismatch yield over {len(seeds)} seeds, untrimmed\n{label}",
                    fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "model_yield.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/leesteer",
                        help="signoff output folder of the macro (build/signoff/leesteer)")
    parser.add_argument("--label", required=True,
                        help="run named in every title, e.g. 'CI run of 43812e6, extracted array'")
    parser.add_argument("--yield", dest="yield_file",
                        help="the model's yield CSV (seed,inl_lsb,dnl_lsb), one row per seed")
    parser.add_argument("--yield-label",
                        help="run named on the yield plot (the model's run, not the sign-off's)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (doc/)")
    options = parser.parse_args(argv)

    if not options.label.strip():
        raise MeasureError("--label is empty, name the run that made the waveforms")
    if not (Path(options.run) / "spec").is_dir():
        raise MeasureError(f"{options.run} is not a signoff output folder (no spec/ inside)")

    # Read the model's yield before drawing anything, so that a bad file writes no plot
    if options.yield_file is not None:
        if not (options.yield_label or "").strip():
            raise MeasureError("--yield needs --yield-label naming the model run that wrote it")
        log(f"reading {options.yield_file}")
        seeds, inl, dnl = read_yield(options.yield_file)
        log(f"{len(seeds)} seeds, worst INL {inl.max():.3f} LSB, worst DNL {dnl.max():.3f} LSB")

    out_dir = Path(options.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    log(f"plotting {options.run} as '{options.label}' into {out_dir}")

    plot_inl_dnl(options.run, out_dir, options.label)
    plot_spectrum(options.run, out_dir, options.label)
    plot_step(options.run, out_dir, options.label)
    plot_wakeup(options.run, out_dir, options.label)

    # Plot the model's yield only from a real CSV
    if options.yield_file is None:
        log("no --yield given, model_yield.png not drawn")
    else:
        plot_yield(seeds, inl, dnl, out_dir, options.yield_label)
    log("done")


if __name__ == "__main__":
    run(main)
