# Real-number model tests

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import ramp_linearity  # noqa: E402
from model.ideal_params import LSB_CURRENT, ideal_parameters  # noqa: E402
from model.parameters import ParameterError, read_parameters, weight  # noqa: E402
from model.simulate import SimulationError, run_codes  # noqa: E402
from model.unit_spread import unit_sigma  # noqa: E402
from measure.waveform import read_table  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))
    return path


@needs_icarus
def test_ideal_ramp(tmp_path):
    parameters = write_parameters(tmp_path / "ideal.txt", ideal_parameters())
    figures = ramp_linearity(run_codes(tmp_path, parameters, range(256), "ramp"))
    print(f"ideal ramp: inl {figures['inl_lsb']:.2e}, dnl {figures['dnl_lsb']:.2e} LSB")
    assert figures["full_scale_ma"] == pytest.approx(255 * LSB_CURRENT * 1e3, rel=1e-6)
    assert figures["inl_lsb"] < 1e-4
    assert figures["dnl_lsb"] < 1e-4


@needs_icarus
@pytest.mark.parametrize("cell, code", [(3, 8), (33, 248)])
def test_unit_missing(tmp_path, cell, code):
    values = ideal_parameters()
    values[f"i_cell_{cell}"] *= 7 / 8
    parameters = write_parameters(tmp_path / "missing.txt", values)
    figures = ramp_linearity(run_codes(tmp_path, parameters, range(256), "ramp"))

    # One LSB lost from code 8 up, or at code 248 alone, against a gain 1/255 lower
    expected = 1 - (code / 255 if cell == 3 else (255 - code) / 255)
    print(f"cell {cell} short of a unit: inl {figures['inl_lsb']:.4f} LSB at code {figures['inl_code']}")
    assert figures["inl_lsb"] == pytest.approx(expected, abs=0.01)
    assert figures["inl_code"] == (code if cell == 3 else code - 1)


@needs_icarus
def test_output_conductance_bends_the_transfer(tmp_path):
    values = ideal_parameters()
    g_unit = 1e-5
    for cell in range(34):
        values[f"g_on_{cell}"] = weight(cell) * g_unit
    parameters = write_parameters(tmp_path / "bent.txt", values)
    figures = ramp_linearity(run_codes(tmp_path, parameters, range(256), "ramp"))

    # Each output draws (I + G (vdd - v0)) / (1 + G R), with G growing with its own share of the code
    r_load = values["r_load"]
    drop = values["vdd"] - values["v0"]
    units = np.arange(256)
    plus = (units * LSB_CURRENT + units * g_unit * drop) / (1 + units * g_unit * r_load)
    minus = ((255 - units) * LSB_CURRENT + (255 - units) * g_unit * drop) / (1 + (255 - units) * g_unit * r_load)
    currents = plus - minus
    lsb = (currents[-1] - currents[0]) / 255
    expected = np.abs((currents - currents[0] - units * lsb) / lsb).max()
    print(f"bent: inl {figures['inl_lsb']:.4f} LSB, expected {expected:.4f}")
    assert expected > 0.05
    assert figures["inl_lsb"] == pytest.approx(expected, rel=0.01)


def ring(time, tau, frequency):
    omega = 2 * math.pi * frequency
    return np.exp(-time / tau) * (np.cos(omega * time) + np.sin(omega * time) / (omega * tau))


def ring_slope(time, tau, frequency):
    omega = 2 * math.pi * frequency
    return -np.exp(-time / tau) * (omega + 1 / (omega * tau ** 2)) * np.sin(omega * time)


def total_scale(tmp_path, values, code, name):
    """The model's total output over its final value, after the code steps up from 0 at SWITCH."""
    parameters = write_parameters(tmp_path / f"{name}.txt", values)
    table = read_table(run_codes(tmp_path, parameters, [0] * 6 + [code] * 10, name))
    total = table.column("i(vsensep)") + table.column("i(vsensen)")
    return table.time, total / total[-1]


# Code 6 of the sequence reaches the pins at 190 ns and the cells at the clock fall at 210 ns.
SWITCH = 210e-9 + 0.5e-9


@needs_icarus
def test_droop_counts_toggled_cells(tmp_path):
    values = ideal_parameters()
    values.update(vhi_droop_per_cell=1e-3, tau_vhi=20e-9, f_vhi=10e6, vhi_coupling=1.0)
    instants = SWITCH + np.array([10e-9, 25e-9, 45e-9])
    scales = {}
    for code, cells in ((7, 3), (8, 1)):
        time, scale = total_scale(tmp_path, values, code, f"code{code}")
        scales[code] = np.interp(instants, time, scale) - 1
        expected = -1e-3 * cells * ring(instants - SWITCH, 20e-9, 10e6)
        print(f"code {code}: droop {scales[code] * 1e3} mV, expected {expected * 1e3} mV")
        assert scales[code] == pytest.approx(expected, rel=0.01)

    # Three binary cells of 7 units draw three times the droop of one unary cell of 8 units
    assert scales[7] / scales[8] == pytest.approx(3, rel=0.01)


@needs_icarus
def test_rate_coupling_follows_the_slope(tmp_path):
    values = ideal_parameters()
    values.update(vhi_droop_per_cell=0.5e-3, tau_vhi=20e-9, f_vhi=10e6, vhi_rate_coupling=1e-9)
    time, scale = total_scale(tmp_path, values, 255, "rate")
    droop = 34 * 0.5e-3
    instants = SWITCH + np.array([8e-9, 20e-9, 40e-9])
    expected = -1e-9 * droop * ring_slope(instants - SWITCH, 20e-9, 10e6)
    found = np.interp(instants, time, scale) - 1
    print(f"rate coupling: {found} against {expected}")
    assert found == pytest.approx(expected, rel=0.02)

    # The drop at the edge takes back the charge that the recovery gives, so the sum is near zero
    inside = (time > SWITCH - 2e-9) & (time < SWITCH + 150e-9)
    charge = np.sum(scale[inside] - 1) * (time[1] - time[0])
    print(f"net charge {charge:.3e} s against {1e-9 * droop:.3e} s for the drop alone")
    assert abs(charge) < 0.02 * 1e-9 * droop


@needs_icarus
def test_parameters_without_a_ring_fail(tmp_path):
    values = ideal_parameters()
    values["f_vhi"] = 0.0
    parameters = write_parameters(tmp_path / "flat.txt", values)
    with pytest.raises(SimulationError):
        run_codes(tmp_path, parameters, range(4), "ramp")


@needs_icarus
def test_short_parameter_file_fails(tmp_path):
    values = ideal_parameters()
    del values["g_on_7"]
    parameters = write_parameters(tmp_path / "short.txt", values)
    with pytest.raises(SimulationError):
        run_codes(tmp_path, parameters, range(4), "ramp")


def test_read_parameters(tmp_path):
    values = ideal_parameters()
    path = write_parameters(tmp_path / "good.txt", values)
    assert read_parameters(path)["i_cell_3"] == pytest.approx(8 * LSB_CURRENT)

    (tmp_path / "garbled.txt").write_text(path.read_text().replace("tau_out ", "tau_out= ", 1))
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "garbled.txt")
    (tmp_path / "twice.txt").write_text(path.read_text() + "vdd 1.2\n")
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "twice.txt")
    (tmp_path / "nan.txt").write_text(path.read_text().replace("v0 ", "v0 nan #", 1).replace("#", ""))
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "nan.txt")
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "absent.txt")


def test_unit_sigma_known_spread():
    generator = np.random.default_rng(11)
    nominal = [weight(cell) * LSB_CURRENT for cell in range(34)]
    sigma = 0.01
    gains = 1 + 0.01 * generator.standard_normal(200)
    samples = [[gain * current * (1 + sigma / math.sqrt(weight(cell)) * generator.standard_normal())
                for cell, current in enumerate(nominal)] for gain in gains]
    estimate = unit_sigma(nominal, samples)
    print(f"unit sigma {estimate:.5f} against {sigma}, with a 1 % gain spread between samples")
    assert estimate == pytest.approx(sigma, rel=0.05)
    with pytest.raises(ParameterError):
        unit_sigma(nominal, samples[:1])
