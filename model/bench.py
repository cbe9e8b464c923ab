# Model benches: the model's ramp at each corner, and its agreement with the transistors

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.linearity import ramp_figures
from measure.spectrum import sine_codes, transient_fitted_spur, transient_sfdr
from measure.waveform import MeasureError, check_density, read_table, result, sample
from model import characterise
from model.parameters import ParameterError, read_parameters
from model.simulate import SimulationError, run_codes

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-9
RAMP_START = 109.8e-9
RECORD_START = 250e-9
RECORD_LEAD = 8
SAMPLES = 256
CYCLES = 25


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "model" / os.environ.get("SIGNOFF_CORNER", "typ"))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def characterise_corner(folder):
    parameters = folder / "model_params.txt"
    characterise.main(["--out", str(parameters)])
    read_parameters(parameters)
    return parameters


def ramp_linearity(table_path):
    table = read_table(table_path)
    instants = RAMP_START + np.arange(256) * PERIOD
    check_density(table.time, instants[0], instants[-1], 256, "the ramp")
    current = sample(table.time, table.signal("i(vsensep)", "i(vsensen)"), instants, "the ramp")
    return ramp_figures(current)


def record_figures(table_path, label):
    table = read_table(table_path)
    values = table.signal("i(vsensep)", "i(vsensen)")
    sfdr = transient_sfdr(table.time, values, RECORD_START, PERIOD, SAMPLES, CYCLES)
    fitted = transient_fitted_spur(table.time, values, RECORD_START, PERIOD, SAMPLES, CYCLES)
    print(f"{label}: sfdr {sfdr['sfdr_dbc']:.3f} dBc (bin {sfdr['spur_bin']}), fitted-out spur "
          f"{fitted['fitted_spur_dbc']:.3f} dBc (bin {fitted['fitted_spur_bin']}), delay "
          f"{fitted['fitted_delay_points'] * PERIOD / 32 * 1e12:.0f} ps", flush=True)
    return sfdr, fitted


def cells_bench(folder):
    """Characterise the corner, play the 256-code ramp into the model and report its linearity."""
    parameters = characterise_corner(folder)
    table = run_codes(folder, parameters, range(256), "model_ramp")
    figures = ramp_linearity(table)
    print(f"model ramp: worst INL at code {figures['inl_code']}, worst DNL at code {figures['dnl_code']}")
    for name in ("full_scale_ma", "step_min_lsb", "inl_lsb", "dnl_lsb"):
        result(name, figures[name])


def agreement_bench(folder):
    """Characterise, then run the sfdr record on the transistors and on the model."""
    parameters = characterise_corner(folder)

    # run the transistor record as the sfdr bench does
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    print("model agreement: running the sfdr record on the transistors", flush=True)
    deck = characterise.build_deck(ROOT / "benches" / "sfdr.sp",
                                   [header, netlist, characterise.stdcell_library()])
    _, seconds = characterise.run_ngspice(deck, folder, "sfdr")
    print(f"model agreement: transistor record took {seconds:.0f} s of CPU", flush=True)
    transistor_sfdr, transistor_fitted = record_figures(folder / "sfdr.dat", "transistors")

    # play the same codes into the model, the record's tail first
    codes = list(sine_codes(SAMPLES, CYCLES))
    table = run_codes(folder, parameters, codes[-RECORD_LEAD:] + codes, "model_sfdr")
    model_sfdr, model_fitted = record_figures(table, "model")

    result("transistor_sfdr_dbc", transistor_sfdr["sfdr_dbc"])
    result("model_sfdr_dbc", model_sfdr["sfdr_dbc"])
    result("sfdr_delta_db", abs(model_sfdr["sfdr_dbc"] - transistor_sfdr["sfdr_dbc"]))
    result("transistor_fitted_spur_dbc", transistor_fitted["fitted_spur_dbc"])
    result("model_fitted_spur_dbc", model_fitted["fitted_spur_dbc"])
    result("fitted_spur_delta_db", abs(model_fitted["fitted_spur_dbc"] - transistor_fitted["fitted_spur_dbc"]))
    result("transistor_cpu_s", seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("bench", choices=("cells", "agreement"))
    options = parser.parse_args(argv)
    folder = run_folder()
    try:
        if options.bench == "cells":
            cells_bench(folder)
        else:
            agreement_bench(folder)
    except (MeasureError, ParameterError, SimulationError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
