# Cell characterisation tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, Table, read_table, write_table  # noqa: E402
from model import characterise  # noqa: E402
from model.characterise import (CELLS, NUDGE, cell_parameters, crossing, parse_points,  # noqa: E402
                                ring, step_parameters, step_timing, vhi_rate_coupling, vhi_response)

VDD = 1.2
FULL_SCALE = 2e-3
CLOCK_RISE = 150.05e-9
CLOCK_FALL = 250.05e-9
LEVEL = 0.013


def simulator_grid(stop=349.5e-9):
    """Non-uniform points, 2 to 8 ps apart near the edges and 0.5 ns apart elsewhere, fixed seed."""
    generator = np.random.default_rng(5)
    coarse = np.arange(0.0, stop, 0.5e-9)
    fine = [edge - 0.1e-9 + np.cumsum(generator.uniform(2e-12, 8e-12, 1500))
            for edge in (CLOCK_RISE, CLOCK_FALL)]
    time = np.unique(np.concatenate([coarse] + fine + [[stop]]))
    return time[time <= stop]


def first_order(time, start, height, begin, tau):
    return start + height * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))


def clock_pin(time):
    # falls through vdd/2 at CLOCK_RISE and CLOCK_FALL with 40 ps edges
    level = np.full_like(time, VDD)
    for edge in (CLOCK_RISE, CLOCK_FALL):
        ramp = np.clip((time - edge) / 40e-12 + 0.5, 0, 1)
        fall = VDD * (1 - ramp)
        level = np.where((time >= edge - 20e-12) & (time < edge + 9e-9), fall, level)
    return level


def ringing_vhi(time, droop, tau, frequency, edges=(CLOCK_RISE,), rest=0.94):
    """vhi dropping by droop 0.5 ns after each edge and ringing back, as the servo answers."""
    vhi = np.full_like(time, rest)
    for edge in edges:
        after = time >= edge + 0.5e-9
        vhi[after] -= droop * ring(time[after] - edge - 0.5e-9, tau, frequency)
    return vhi


def synthetic_steps(rise_start, rise_tau, fall_start, fall_tau, droop=18e-3, vhi_tau=20e-9,
                    vhi_frequency=10e6, rate_coupling=0.0):
    """Output steps of -FULL_SCALE to +FULL_SCALE and back, with vhi ringing 0.5 ns after both edges."""
    time = simulator_grid()
    output = first_order(time, -FULL_SCALE, 2 * FULL_SCALE, CLOCK_RISE + rise_start, rise_tau)
    falling = first_order(time, FULL_SCALE, -2 * FULL_SCALE, CLOCK_FALL + fall_start, fall_tau)
    output = np.where(time < CLOCK_FALL + fall_start, output, falling)
    vhi = ringing_vhi(time, droop, vhi_tau, vhi_frequency, (CLOCK_RISE, CLOCK_FALL))
    output *= 1 + LEVEL * (vhi - 0.94) + rate_coupling * np.gradient(vhi, time)
    plus = (FULL_SCALE + output) / 2
    minus = (FULL_SCALE - output) / 2
    table = Table("synthetic", ["time", "i(vsensep)", "i(vsensen)", "v(xcore.vhi)", "v(clk)"],
                  np.column_stack([time, plus, minus, vhi, clock_pin(time)]))
    return table


@pytest.mark.parametrize("start, tau", [(0.5e-9, 120e-12), (0.3e-9, 400e-12)])
def test_step_timing(start, tau):
    table = synthetic_steps(start, tau, start, tau)
    output = table.signal("i(vsensep)", "i(vsensen)")
    delay, fitted, height = step_timing(table.time, output, CLOCK_RISE, CLOCK_FALL)
    expected = start + tau * math.log(2)
    print(f"tau {tau * 1e12:.0f} ps: delay {delay * 1e12:.2f} ps (expected {expected * 1e12:.2f}), "
          f"tau {fitted * 1e12:.2f} ps")
    assert delay == pytest.approx(expected, rel=0.01)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert height == pytest.approx(2 * FULL_SCALE, rel=1e-3)


def test_rise_and_fall_kept_apart():
    table = synthetic_steps(0.6e-9, 100e-12, 0.4e-9, 300e-12, droop=24e-3, vhi_tau=15e-9, vhi_frequency=8e6)
    figures = step_parameters(table, VDD, LEVEL)
    print(figures)
    assert figures["t_delay"] == pytest.approx(0.6e-9 + 100e-12 * math.log(2), rel=0.01)
    assert figures["tau_out"] == pytest.approx(100e-12, rel=0.01)
    assert figures["t_delay_fall"] == pytest.approx(0.4e-9 + 300e-12 * math.log(2), rel=0.01)
    assert figures["tau_out_fall"] == pytest.approx(300e-12, rel=0.01)
    assert figures["vhi_droop_per_cell"] == pytest.approx(24e-3 / CELLS, rel=0.01)
    assert figures["tau_vhi"] == pytest.approx(15e-9, rel=0.01)
    assert figures["f_vhi"] == pytest.approx(8e6, rel=0.01)
    assert abs(figures["vhi_rate_coupling"]) < 2e-11


@pytest.mark.parametrize("droop, tau, frequency", [(18e-3, 22e-9, 10.4e6), (9e-3, 12e-9, 20e6)])
def test_vhi_ring_known(droop, tau, frequency):
    time = simulator_grid()
    vhi = ringing_vhi(time, droop, tau, frequency)
    response = vhi_response(time, vhi, CLOCK_RISE + 0.5e-9, CLOCK_FALL)
    print(f"ring: {response['droop'] * 1e3:.3f} mV, {response['tau'] * 1e9:.2f} ns, "
          f"{response['frequency'] / 1e6:.3f} MHz")
    assert response["droop"] == pytest.approx(droop, rel=0.01)
    assert response["tau"] == pytest.approx(tau, rel=0.01)
    assert response["frequency"] == pytest.approx(frequency, rel=0.01)
    assert response["rest"] == pytest.approx(0.94, abs=1e-9)


def test_vhi_that_never_recovers_fails():
    time = simulator_grid()
    vhi = np.where(time < CLOCK_RISE + 0.5e-9, 0.94, 0.92)
    with pytest.raises(MeasureError, match="does not recover"):
        vhi_response(time, vhi, CLOCK_RISE, CLOCK_FALL)


def test_vhi_that_does_not_ring_fails():
    time = simulator_grid()
    pulse = (time > CLOCK_RISE + 0.5e-9) & (time < CLOCK_RISE + 50e-9)
    with pytest.raises(MeasureError, match="no damped ring"):
        vhi_response(time, np.where(pulse, 0.92, 0.94), CLOCK_RISE, CLOCK_FALL)


def test_flat_vhi_fails():
    time = simulator_grid()
    with pytest.raises(MeasureError, match="under 1 mV"):
        vhi_response(time, np.full_like(time, 0.94), CLOCK_RISE, CLOCK_FALL)


def test_output_of_wrong_sign_fails():
    table = synthetic_steps(0.5e-9, 120e-12, 0.5e-9, 120e-12)
    swapped = Table("swapped", ["time", "i(vsensep)", "i(vsensen)", "v(xcore.vhi)", "v(clk)"],
                    table.data[:, [0, 2, 1, 3, 4]])
    with pytest.raises(MeasureError, match="wrong way"):
        step_parameters(swapped, VDD, LEVEL)


def test_missing_clock_edge_fails():
    table = synthetic_steps(0.5e-9, 120e-12, 0.5e-9, 120e-12)
    table.data[:, 4] = VDD
    with pytest.raises(MeasureError, match="crossing"):
        step_parameters(table, VDD, LEVEL)


def test_crossing_direction():
    time = np.linspace(0, 4, 401)
    values = np.sin(time * math.pi / 2)
    assert crossing(time, values, 0.5, 0.0, 1) == pytest.approx(1 / 3, abs=1e-3)
    assert crossing(time, values, 0.5, 0.0, -1) == pytest.approx(5 / 3, abs=1e-3)


def operating_point_log(currents, outp_shift=(NUDGE, 0.0), outn_shift=(0.0, NUDGE), gate_drop=NUDGE):
    """DC log text in the layout of the DC deck's prints."""
    v0 = 1.15
    levels = {"mid": (v0, v0, 0.0), "outp_up": (v0 + outp_shift[0], v0 + outp_shift[1], 0.0),
              "outn_up": (v0 + outn_shift[0], v0 + outn_shift[1], 0.0), "gate_down": (v0, v0, gate_drop)}
    lines = ["Circuit: * leesteer model characterisation", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "charac load", f"v(vdd) = {VDD:.10e}", f"v(rtest) = {VDD - 50e-3:.10e}"]
    for name, (outp, outn, drop) in levels.items():
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"charac {name}",
                  f"v(outp) = {outp:.10e}", f"v(outn) = {outn:.10e}", "v(vhi) = 9.4000000000e-01",
                  f"v(gatehigh) = {0.94 - drop:.10e}"]
        lines += [f"i(vd{cell}) = {value:.10e}" for cell, value in enumerate(currents[name])]
    lines += ["charac end", "Total analysis time (seconds) = 4.5"]
    return "\n".join(lines) + "\n"


def known_currents():
    units = np.array([1, 2, 4] + [8] * (CELLS - 3), dtype=float)
    base = 7.8e-6 * units
    return units, {"mid": base, "outp_up": base + 5e-9 * units * NUDGE,
                   "outn_up": base + 2e-11 * units * NUDGE, "gate_down": base * (1 - 0.013 * -NUDGE)}


def test_cell_parameters():
    units, currents = known_currents()
    cells = cell_parameters(parse_points(operating_point_log(currents)), VDD)
    assert cells["r_load"] == pytest.approx(50.0, rel=1e-6)
    assert cells["v0"] == pytest.approx(1.15, abs=1e-9)
    assert cells["i_cell"] == pytest.approx(7.8e-6 * units, rel=1e-9)
    assert cells["g_on"] == pytest.approx(5e-9 * units, rel=1e-4)
    assert cells["g_off"] == pytest.approx(2e-11 * units, rel=1e-2)
    assert cells["vhi_sensitivity_dc"] == pytest.approx(-0.013, rel=1e-4)


def test_outputs_nudged_the_wrong_way_fail():
    _, currents = known_currents()
    text = operating_point_log(currents, outp_shift=(0.0, NUDGE), outn_shift=(NUDGE, 0.0))
    with pytest.raises(MeasureError, match="not as set"):
        cell_parameters(parse_points(text), VDD)


def test_wrong_supply_fails():
    _, currents = known_currents()
    with pytest.raises(MeasureError, match="corner is at"):
        cell_parameters(parse_points(operating_point_log(currents)), 1.08)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("charac end\n", ""), "end marker"),
    (lambda text: text.replace("i(vd17) = ", "i(vd17) = Note: Starting dynamic gmin stepping\n", 1), "cannot read"),
    (lambda text: re.sub(r"i\(vd5\) = .*\n", "", text, count=1), "lacks i\\(vd5\\)"),
    (lambda text: text.replace("charac outn_up", "charac outp_up"), "twice"),
    (lambda text: text.split("charac gate_down")[0], "end marker"),
    (lambda text: text.replace("i(vd9) = 6.2400000000e-05", "i(vd9) = nan", 1), "cannot read"),
    (lambda text: "", "end marker"),
])
def test_damaged_log_fails(damage, message):
    _, currents = known_currents()
    text = operating_point_log(currents)
    damaged = damage(text)
    assert damaged != text
    with pytest.raises(MeasureError, match=message):
        parse_points(damaged)


def test_garbled_step_table_fails(tmp_path):
    table = synthetic_steps(0.5e-9, 120e-12, 0.5e-9, 120e-12)
    path = tmp_path / "steps.dat"
    write_table(path, table.names, [table.data[:, column] for column in range(5)])
    read_table(path)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cannot parse"):
        read_table(path)


def test_step_table_cut_short_fails():
    table = synthetic_steps(0.5e-9, 120e-12, 0.5e-9, 120e-12)
    short = Table("short", table.names, table.data[table.time < 255e-9])
    with pytest.raises(MeasureError):
        step_parameters(short, VDD, LEVEL)


def test_command_without_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, "-m", "model.characterise", "--out", str(tmp_path / "p.txt")],
                               cwd=ROOT, env=environment, capture_output=True, text=True)
    print(completed.stdout + completed.stderr)
    assert completed.returncode != 0
    assert "SIGNOFF_HEADER is not set" in completed.stderr
    assert not (tmp_path / "p.txt").exists()


@pytest.mark.parametrize("rise_rate, fall_rate", [(1.2e-9, 0.6e-9), (0.6e-9, 1.2e-9)])
def test_vhi_rate_coupling_known(rise_rate, fall_rate):
    time = simulator_grid()
    vhi = ringing_vhi(time, 18e-3, 22e-9, 10e6, (CLOCK_RISE, CLOCK_FALL))
    rate = np.gradient(vhi, time)
    coupling = np.where(time < CLOCK_FALL, rise_rate, fall_rate)
    level = np.where(time < CLOCK_FALL, FULL_SCALE, -FULL_SCALE)
    output = level * (1 + LEVEL * (vhi - 0.94) + coupling * rate)
    joint, tails = vhi_rate_coupling(time, output, vhi, (CLOCK_RISE, CLOCK_FALL), (CLOCK_FALL, time[-1]),
                                     0.94, LEVEL)
    print(f"rate coupling {tails[0] * 1e9:.4f} and {tails[1] * 1e9:.4f} ns, joint {joint * 1e9:.4f} ns")
    assert tails[0] == pytest.approx(rise_rate, rel=0.01)
    assert tails[1] == pytest.approx(fall_rate, rel=0.01)
    assert min(rise_rate, fall_rate) < joint < max(rise_rate, fall_rate)


def test_rate_coupling_through_the_step_parameters():
    table = synthetic_steps(0.5e-9, 120e-12, 0.5e-9, 120e-12, rate_coupling=1.1e-9)
    figures = step_parameters(table, VDD, LEVEL)
    assert figures["vhi_rate_coupling"] == pytest.approx(1.1e-9, rel=0.01)
    assert figures["vhi_rate_coupling_rise"] == pytest.approx(1.1e-9, rel=0.01)
    assert figures["vhi_rate_coupling_fall"] == pytest.approx(1.1e-9, rel=0.01)


def test_vhi_rate_coupling_needs_a_droop():
    time = simulator_grid()
    with pytest.raises(MeasureError, match="under 1 mV"):
        vhi_rate_coupling(time, np.full_like(time, 2e-3), np.full_like(time, 0.94),
                          (CLOCK_RISE, CLOCK_FALL), (CLOCK_FALL, time[-1]), 0.94, LEVEL)
