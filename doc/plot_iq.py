# Leesteer I/Q pair datasheet plots

import argparse
import contextlib
import io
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

from measure.iq import (CHANNELS, channel_record, held_gain, image, pairs,  # noqa: E402
                        tone_and_image)
from measure.waveform import MeasureError, read_table, run  # noqa: E402

COLUMNS = {"I": ("i(vsensep_i)", "i(vsensen_i)"), "Q": ("i(vsensep_q)", "i(vsensen_q)")}
FULL_SCALE = "1.8m,2.2m"
CORNERS = {"typ": "typical", "slow": "slow", "fast": "fast"}
COLOURS = {"typ": "#1f4e9c", "slow": "#c0392b", "fast": "#2e8b57", "sample": "#8fa8d6",
           "limit": "0.2"}

# Take the image record as the iq_image bench's post line does
IMAGE_BENCH = "iq_image"
IMAGE_START = 250e-9
IMAGE_PERIOD = 20e-9
IMAGE_SAMPLES = 64
IMAGE_CYCLES = 7
IMAGE_POINTS = 32
IMAGE_SHOWN = 25.0

# Judge the gain walks as the iq_gain benches' post lines do
GAIN_BENCH = "iq_gain"
GAIN_MISMATCH_BENCH = "iq_gain_mismatch"
GAIN_FILE = "iq_gain.dat"
GAIN_LOW = "110n,150n"
GAIN_HIGH = "260n,300n"
MISMATCH_SAMPLES = 8
GAIN_LIMIT = 0.3

SIZE = (6.4, 4.0)
DPI = 100


def log(text):
    print(f"plot_iq: {text}", flush=True)


def bench_folder(run_dir, bench, corner):
    return Path(run_dir) / "spec" / bench / corner


def needed_files(run_dir):
    files = [bench_folder(run_dir, IMAGE_BENCH, "typ") / f"{IMAGE_BENCH}.dat"]
    files += [bench_folder(run_dir, GAIN_BENCH, corner) / GAIN_FILE for corner in CORNERS]
    files += [bench_folder(run_dir, GAIN_MISMATCH_BENCH, f"typ_sample_{number}") / GAIN_FILE
              for number in range(1, MISMATCH_SAMPLES + 1)]
    return files


def read_bench(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing from the run")
    log(f"reading {path}")
    return read_table(str(path))


def post_figure(folder, name):
    """The figure that the bench's post line printed in the run, or None."""
    path = folder / "post.log"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    return None


def check_against_run(folder, name, value, digits=5):
    # Stop when the plot disagrees with the run's own figure, since the picture would then not
    # show the run it names.
    what = f"{folder.parent.name} {folder.name}"
    printed = post_figure(folder, name)
    if printed is None:
        log(f"{what}: {name} = {value:.8g} (the run printed none to compare)")
        return
    if not math.isclose(value, printed, rel_tol=10.0 ** -digits, abs_tol=1e-12):
        raise MeasureError(f"{what}: {name} comes out {value:.8g} here but the run printed "
                           f"{printed:.8g}, the waveform and the run's figures disagree")
    log(f"{what}: {name} = {value:.8g}, as the run printed")


def save(figure, out_dir, name):
    path = Path(out_dir) / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)

    # Reduce to a 64-colour palette, which keeps a plot near a third of its size
    with Image.open(path) as picture:
        palette = picture.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT,
                                                dither=Image.Dither.NONE)
    palette.save(path, optimize=True)
    log(f"wrote {path} ({path.stat().st_size / 1024:.1f} kB)")
    return path


def image_options():
    return argparse.Namespace(start=IMAGE_START, period=IMAGE_PERIOD, samples=IMAGE_SAMPLES,
                              cycles=IMAGE_CYCLES, points=IMAGE_POINTS, phase=None,
                              full_scale=pairs(FULL_SCALE, "full scale"))


def measured_rejection(table):
    """Image rejection as the image measure itself prints it for this table."""
    # Capture the measure's output to read its figure, and pass every line on even when it fails.
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            image(image_options(), table, COLUMNS)
    finally:
        sys.stdout.write(printed.getvalue())
    for line in printed.getvalue().splitlines():
        if line.startswith("image_rejection_db = "):
            return float(line.split(" = ")[1])
    raise MeasureError("the image measure printed no image_rejection_db")


def plot_spectrum(run_dir, out_dir, label):
    folder = bench_folder(run_dir, IMAGE_BENCH, "typ")
    table = read_bench(folder / f"{IMAGE_BENCH}.dat")
    rejection = measured_rejection(table)
    check_against_run(folder, "image_rejection_db", rejection)

    # Resample both channels as the measure does
    options = image_options()
    records = {channel: channel_record(table, COLUMNS[channel], IMAGE_START, options, channel)[0]
               for channel in CHANNELS}
    wanted, leftover = tone_and_image(records["I"], records["Q"], IMAGE_CYCLES)
    if not math.isclose(20 * math.log10(wanted / leftover), rejection, rel_tol=1e-7):
        raise MeasureError(f"the plotted records give {20 * math.log10(wanted / leftover):.8g} dB "
                           f"of image rejection where the measure printed {rejection:.8g} dB")

    # Take every bin within the Nyquist band against the wanted tone
    spectrum = np.fft.fft(records["I"] + 1j * records["Q"])
    bins = np.arange(-IMAGE_SAMPLES // 2, IMAGE_SAMPLES // 2 + 1)
    level = 20 * np.log10(np.maximum(np.abs(spectrum[bins]), 1e-30) / wanted)
    frequency = bins / (IMAGE_SAMPLES * IMAGE_PERIOD) / 1e6
    floor = -20 * math.ceil((max(-level.min(), rejection) + 5) / 20)

    # Draw the bins and mark the tone and its image
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, floor, level, color="0.45", linewidth=1.0)
    tone_mhz = IMAGE_CYCLES / (IMAGE_SAMPLES * IMAGE_PERIOD) / 1e6
    axes.plot([tone_mhz], [0], "o", color=COLOURS["typ"], markersize=5,
              label=f"wanted tone, +{tone_mhz:.2f} MHz")
    axes.vlines([tone_mhz], floor, 0, color=COLOURS["typ"], linewidth=1.6)
    axes.plot([-tone_mhz], [-rejection], "o", color=COLOURS["slow"], markersize=5,
              label=f"image, -{tone_mhz:.2f} MHz, rejection {rejection:.1f} dB")
    axes.vlines([-tone_mhz], floor, -rejection, color=COLOURS["slow"], linewidth=1.6)
    axes.set_xlim(-IMAGE_SHOWN, IMAGE_SHOWN)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dB to the wanted tone)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", frameon=True, framealpha=0.9)
    axes.set_title(f"Complex spectrum of I + jQ, {tone_mhz:.2f} MHz cosine on I and sine on Q\n"
                   f"50 MS/s, two's complement, typical\n{label}", fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "iq_spectrum.png")


def gain_match(folder):
    """Signed gain match in percent of one run folder, checked against the run's own figure."""
    table = read_bench(folder / GAIN_FILE)
    low = pairs(GAIN_LOW, "the code 0 window")
    high = pairs(GAIN_HIGH, "the code 255 window")
    full_scale = pairs(FULL_SCALE, "full scale")
    scales = {}
    for label in CHANNELS:
        plus, minus = (table.column(column) for column in COLUMNS[label])
        scales[label] = held_gain(table.time, plus, minus, low, high, full_scale, label)
    match = 100 * (scales["I"] / scales["Q"] - 1)
    check_against_run(folder, "gain_match_pct", abs(match))
    return match


def plot_gain_match(run_dir, out_dir, label):
    samples = [gain_match(bench_folder(run_dir, GAIN_MISMATCH_BENCH, f"typ_sample_{number}"))
               for number in range(1, MISMATCH_SAMPLES + 1)]
    corners = {corner: gain_match(bench_folder(run_dir, GAIN_BENCH, corner))
               for corner in CORNERS}
    worst = max(abs(value) for value in samples)
    log(f"gain match: worst of {MISMATCH_SAMPLES} samples {worst:.4f} %, corners "
        + ", ".join(f"{corner} {value:+.4f} %" for corner, value in corners.items()))

    # Draw the samples as bars and the corners beside them
    figure, axes = plt.subplots(figsize=SIZE)
    sample_places = np.arange(1, MISMATCH_SAMPLES + 1)
    axes.bar(sample_places, samples, width=0.6, color=COLOURS["sample"],
             label=f"samples at typical, worst {worst:.3f} %")
    corner_places = MISMATCH_SAMPLES + 2 + np.arange(len(CORNERS))
    for place, (corner, value) in zip(corner_places, corners.items()):
        axes.bar([place], [value], width=0.6, color=COLOURS[corner],
                 label="corners, no mismatch" if corner == "typ" else None)
    for place, value in zip(list(sample_places) + list(corner_places),
                            samples + list(corners.values())):
        axes.annotate(f"{value:+.3f}", (place, value), xytext=(0, 3 if value >= 0 else -3),
                      textcoords="offset points", ha="center",
                      va="bottom" if value >= 0 else "top", fontsize=6)

    # Draw the limit and label the axes
    for sign in (1, -1):
        axes.axhline(sign * GAIN_LIMIT, color=COLOURS["limit"], linewidth=0.8, linestyle="--",
                     label=f"limit \u00b1{GAIN_LIMIT:g} %" if sign > 0 else None)
    axes.axhline(0, color="0.6", linewidth=0.5)
    reach = 1.35 * max(GAIN_LIMIT, worst, *(abs(value) for value in corners.values()))
    axes.set_ylim(-reach, 1.25 * reach)
    axes.set_xticks(list(sample_places) + list(corner_places),
                    [str(number) for number in sample_places] + list(CORNERS))
    axes.set_xlabel("mismatch sample, then corner")
    axes.set_ylabel("FS_I / FS_Q - 1 (%)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=3, frameon=True, framealpha=0.9)
    axes.set_title("Gain match of I to Q, untrimmed, full scale D(255) - D(0), offset binary\n"
                   f"{MISMATCH_SAMPLES} mismatch samples at typical and three corners\n{label}",
                   fontsize=9)
    figure.tight_layout()
    return save(figure, out_dir, "iq_gain_match.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the I/Q pair's datasheet plots from a "
                                                 "sign-off run.")
    parser.add_argument("--run", default="build/signoff/leesteer_iq",
                        help="signoff output folder of the pair (build/signoff/leesteer_iq)")
    parser.add_argument("--label", required=True,
                        help="run named in every title, e.g. 'CI run of 43812e6, extracted array'")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (doc/)")
    options = parser.parse_args(argv)

    if not options.label.strip():
        raise MeasureError("--label is empty, name the run that made the waveforms")
    if not (Path(options.run) / "spec").is_dir():
        raise MeasureError(f"{options.run} is not a signoff output folder (no spec/ inside)")

    # Find every waveform before drawing anything, so that an incomplete run writes no plot
    missing = [path for path in needed_files(options.run) if not path.is_file()]
    if missing:
        raise MeasureError(f"{len(missing)} waveform(s) missing from {options.run}: "
                           + ", ".join(str(path) for path in missing))

    out_dir = Path(options.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    log(f"plotting {options.run} as '{options.label}' into {out_dir}")

    plot_spectrum(options.run, out_dir, options.label)
    plot_gain_match(options.run, out_dir, options.label)
    log("done")


if __name__ == "__main__":
    run(main)
