# Model make targets: long spectra at several frequencies, and the INL and DNL yield

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure.spectrum import fitted_spur, quantiser_floor, record_sfdr, sine_codes
from measure.waveform import MeasureError, check_density, interval_averages, read_table
from model.parameters import ParameterError, cell_currents, read_parameters
from model.simulate import SimulationError, run_codes, run_yield
from model.unit_spread import unit_sigma

PERIOD = 20e-9
FIRST_CODE = 70e-9
LEAD = 8
POINTS = 32
LONG_SAMPLES = 4096
# Cycle counts coprime with 4096, near 1, 5, 10, 15, 20 and 24.4 MHz at 50 MS/s
LONG_CYCLES = (83, 409, 819, 1229, 1639, 1999)
LONG_PHASE = 0.3


def parameter_files(folder, corners, samples=0):
    """The characterised parameter files of a signoff sim run of model_cells."""
    files = {}
    for corner in corners:
        names = [corner] if samples == 0 else [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
        for name in names:
            path = Path(folder) / "spec" / "model_cells" / name / "model_params.txt"
            read_parameters(path)
            files[name] = path
    return files


def long_record(table_path, samples, cycles):
    table = read_table(table_path)
    values = table.signal("i(vsensep)", "i(vsensen)")
    start = FIRST_CODE + (LEAD + 1) * PERIOD
    edges = start + np.arange(samples * POINTS + 1) * (PERIOD / POINTS)
    check_density(table.time, edges[0], edges[-1], samples, "the long record")
    record = interval_averages(table.time, values, edges, "the long record")
    ideal = np.repeat(sine_codes(samples, cycles, LONG_PHASE), POINTS).astype(float)
    return record_sfdr(record, samples, cycles), fitted_spur(record, ideal, samples, cycles)


def spectra(options):
    files = parameter_files(options.characterised, options.corners)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner, parameters in files.items():
        for cycles in LONG_CYCLES:
            codes = list(sine_codes(LONG_SAMPLES, cycles, LONG_PHASE))
            name = f"{corner}_{cycles}"
            table = run_codes(folder, parameters, codes[-LEAD:] + codes, name)
            sfdr, fitted = long_record(table, LONG_SAMPLES, cycles)
            floor = quantiser_floor(LONG_SAMPLES, cycles, LONG_PHASE, POINTS)["held_floor_dbc"]
            frequency = cycles / (LONG_SAMPLES * PERIOD) / 1e6
            rows.append({"corner": corner, "cycles": cycles, "frequency_mhz": round(frequency, 4),
                         "sfdr_dbc": round(sfdr["sfdr_dbc"], 3), "spur_bin": sfdr["spur_bin"],
                         "held_floor_dbc": round(floor, 3),
                         "fitted_spur_dbc": round(fitted["fitted_spur_dbc"], 3),
                         "fitted_spur_bin": fitted["fitted_spur_bin"]})
            print(f"model spectra: {corner} {frequency:.3f} MHz: sfdr {sfdr['sfdr_dbc']:.2f} dBc "
                  f"(held floor {floor:.2f}), fitted-out spur {fitted['fitted_spur_dbc']:.2f} dBc",
                  flush=True)
            Path(table).unlink()
    with open(folder / "spectra.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    worst = min(row["sfdr_dbc"] for row in rows)
    print(f"model spectra: wrote {folder / 'spectra.csv'}, worst SFDR {worst:.2f} dBc")
    return 0 if worst >= options.limit else 1


def yield_run(options):
    nominal = parameter_files(options.characterised, ["typ"])["typ"]
    samples = parameter_files(options.samples_folder, ["typ"], options.samples)
    sigma = unit_sigma(cell_currents(read_parameters(nominal)),
                       [cell_currents(read_parameters(path)) for path in samples.values()])
    print(f"model yield: unit sigma {100 * sigma:.4f} % from {len(samples)} mismatch samples")
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "yield.csv"
    text = run_yield(folder, nominal, sigma, options.seeds, output)
    print("\n".join(line for line in text.splitlines() if "yield_pct" in line))
    print(f"unit_sigma_pct = {100 * sigma:.6g}")
    print(f"model yield: wrote {output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.targets", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    long = commands.add_parser("spectra")
    long.add_argument("characterised", help="signoff sim output folder of model_cells")
    long.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    long.add_argument("--out", required=True)
    long.add_argument("--limit", type=float, default=48.0, help="SFDR the run must hold (dBc)")
    seeds = commands.add_parser("yield")
    seeds.add_argument("characterised", help="signoff sim output folder of model_cells at typ")
    seeds.add_argument("samples_folder", help="signoff sim output folder of its mismatch samples")
    seeds.add_argument("--samples", type=int, default=8)
    seeds.add_argument("--seeds", type=int, default=10000)
    seeds.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        return spectra(options) if options.command == "spectra" else yield_run(options)
    except (MeasureError, ParameterError, SimulationError) as error:
        print(f"model targets: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
