# Model benches: the model's ramp at each corner, and its agreement with the transistors

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.linearity import ramp_figures
from measure.spectrum import sine_codes, transient_fitted_spur, transient_sfdr
from measure.waveform import MeasureError, check_density, read_table, result, sample
from model import characterise
from model.characterise import NUMBER
from model.parameters import ParameterError, read_parameters
from model.simulate import SimulationError, run_codes

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-9
RAMP_START = 109.8e-9
RECORD_START = 250e-9
RECORD_LEAD = 8
SAMPLES = 256
CYCLES = 25
CYCLES_10M = 51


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


def record_figures(table_path, label, cycles=CYCLES):
    table = read_table(table_path)
    values = table.signal("i(vsensep)", "i(vsensen)")
    sfdr = transient_sfdr(table.time, values, RECORD_START, PERIOD, SAMPLES, cycles)
    fitted = transient_fitted_spur(table.time, values, RECORD_START, PERIOD, SAMPLES, cycles)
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


def record_supply(log, vdd, deck):
    """The supply that a record printed as supply_v must be the corner's."""
    found = re.findall(rf"^\s*supply_v\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{deck} printed supply_v {len(found)} times, once is needed")
    supply = float(found[0])
    if abs(supply - vdd) > 1e-6:
        raise MeasureError(f"{deck} ran at {supply:.6g} V, the corner is at {vdd:.6g} V")
    return supply


def transistor_record(folder, deck, name):
    """Run one record deck on the corner's netlist in the bench's folder."""
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model agreement: running {deck.name} on the transistors", flush=True)
    text = characterise.build_deck(deck, [header, netlist, characterise.stdcell_library()])
    log, seconds = characterise.run_ngspice(text, folder, name)
    supply = record_supply(log, vdd, deck.name)
    print(f"model agreement: {deck.name} ran at {supply:g} V and took {seconds:.0f} s of CPU",
          flush=True)
    return folder / f"{name}.dat", seconds


def compare_record(folder, parameters, deck, name, cycles, label):
    """The same sine record on the transistors and on the model, the record's tail played first."""
    table, seconds = transistor_record(folder, deck, name)
    transistor = record_figures(table, f"transistors, {label}", cycles)
    codes = list(sine_codes(SAMPLES, cycles))
    table = run_codes(folder, parameters, codes[-RECORD_LEAD:] + codes, f"model_{name}")
    model = record_figures(table, f"model, {label}", cycles)
    return transistor, model, seconds


def agreement_results(transistor, model, suffix=""):
    (transistor_sfdr, transistor_fitted), (model_sfdr, model_fitted) = transistor, model
    result(f"transistor_sfdr{suffix}_dbc", transistor_sfdr["sfdr_dbc"])
    result(f"model_sfdr{suffix}_dbc", model_sfdr["sfdr_dbc"])
    result(f"sfdr_delta{suffix}_db", abs(model_sfdr["sfdr_dbc"] - transistor_sfdr["sfdr_dbc"]))
    result(f"transistor_fitted_spur{suffix}_dbc", transistor_fitted["fitted_spur_dbc"])
    result(f"model_fitted_spur{suffix}_dbc", model_fitted["fitted_spur_dbc"])
    result(f"fitted_spur_delta{suffix}_db",
           abs(model_fitted["fitted_spur_dbc"] - transistor_fitted["fitted_spur_dbc"]))


def agreement_bench(folder):
    """Characterise, then run the sfdr record near 4.88 MHz on the transistors and the model."""
    parameters = characterise_corner(folder)
    near_5m = compare_record(folder, parameters, ROOT / "benches" / "sfdr.sp", "sfdr", CYCLES, "4.88 MHz")
    agreement_results(*near_5m[:2])
    result("transistor_cpu_s", near_5m[2])


def agreement_10m_bench(folder):
    """Characterise, then run the record near 9.96 MHz on the transistors and the model."""
    parameters = characterise_corner(folder)
    near_10m = compare_record(folder, parameters, ROOT / "benches" / "model" / "sfdr_10m.sp", "sfdr_10m",
                              CYCLES_10M, "9.96 MHz")
    agreement_results(*near_10m[:2], suffix="_10m")
    result("transistor_10m_cpu_s", near_10m[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.add_argument("bench", choices=("cells", "agreement", "agreement_10m"))
    options = parser.parse_args(argv)
    folder = run_folder()
    benches = {"cells": cells_bench, "agreement": agreement_bench, "agreement_10m": agreement_10m_bench}
    try:
        benches[options.bench](folder)
    except (MeasureError, ParameterError, SimulationError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
