# Leesteer cell characterisation

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, check_density, interval_averages, read_table

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CELLS = 34
NUDGE = 0.02
RISE_EDGE = 150e-9
FALL_EDGE = 250e-9
EDGE_SEARCH = 2e-9

SECTIONS = ("load", "mid", "outp_up", "outn_up", "gate_down")
POINT_NAMES = ("v(outp)", "v(outn)", "v(vhi)", "v(gatehigh)")
STEP_COLUMNS = ("i(vsensep)", "i(vsensen)", "v(xcore.vhi)", "v(clk)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|simulation\(s\) aborted",
                     re.IGNORECASE | re.MULTILINE)


def stdcell_library():
    # The harness buffers its inputs with kit cells, which a command bench's netlist leaves out.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def flatten(path, seen=()):
    """Inline every relative .include below path, with $ROOT set to the project's folder."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            lines.extend(flatten(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def build_deck(template, includes):
    """Title line of the template, then the includes, then its body flattened."""
    lines = flatten(template)
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{template} has no title line")
    for include in includes:
        if not Path(include).is_file():
            raise MeasureError(f"{template.name} needs {include}, which does not exist")
    return "\n".join([lines[0]] + [f".include {include}" for include in includes] + lines[1:]) + "\n"


def run_ngspice(deck, folder, name):
    """Run one deck in folder and return its log and the CPU seconds it took."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    errors_path = folder / f"{name}.err"
    deck_path.write_text(deck)

    # keep stderr apart, since ngspice's notes there land inside printed lines
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log, open(errors_path, "w") as errors:
        completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise MeasureError(f"ngspice exited with {completed.returncode} on {deck_path} (log {log_path})")
    for path, content in ((log_path, text), (errors_path, errors_path.read_text(errors="replace"))):
        failure = FAILURE.search(content)
        if failure:
            line = content[failure.start():].splitlines()[0].strip()
            raise MeasureError(f"{path}: {line}")
    return text, seconds


def parse_points(text):
    """Read the DC deck's sections of 'name = value' lines, every section and name exactly once."""
    points = {}
    current = None
    ended = False
    for line in text.splitlines():
        marker = re.fullmatch(r"charac (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name == "end":
                ended = True
                current = None
                continue
            if name not in SECTIONS:
                raise MeasureError(f"unknown operating point '{name}' in the DC log")
            if name in points:
                raise MeasureError(f"operating point '{name}' appears twice in the DC log")
            points[name] = current = {}
            continue
        if current is None:
            continue
        match = re.match(r"(\S+) = (.*)", line.strip())
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise MeasureError(f"cannot read '{line.strip()[:80]}' in the DC log")
        key, value = match.group(1), float(match.group(2))
        if key in current:
            raise MeasureError(f"{key} appears twice in operating point '{name}'")
        current[key] = value
    if not ended:
        raise MeasureError("the DC log has no end marker, so the deck did not finish")

    # check that every point holds every value
    needed = {"load": ("v(vdd)", "v(rtest)")}
    for name in SECTIONS[1:]:
        needed[name] = POINT_NAMES + tuple(f"i(vd{cell})" for cell in range(CELLS))
    for name, keys in needed.items():
        if name not in points:
            raise MeasureError(f"operating point '{name}' is missing from the DC log")
        missing = [key for key in keys if key not in points[name]]
        if missing:
            raise MeasureError(f"operating point '{name}' lacks {', '.join(missing[:4])}")
    return points


def cell_parameters(points, vdd):
    """Load resistance, mid-scale level and each cell's current and conductances."""
    load = points["load"]
    if abs(load["v(vdd)"] - vdd) > 1e-6:
        raise MeasureError(f"the DC deck ran at {load['v(vdd)']:.6g} V, the corner is at {vdd:.6g} V")
    r_load = (load["v(vdd)"] - load["v(rtest)"]) / 1e-3
    if not 20 < r_load < 200:
        raise MeasureError(f"the load resistor measures {r_load:.6g} ohm")

    # check the applied levels of each point
    mid = points["mid"]
    v0 = mid["v(outp)"]
    expected = {
        "mid": (v0, v0, 0.0),
        "outp_up": (v0 + NUDGE, v0, 0.0),
        "outn_up": (v0, v0 + NUDGE, 0.0),
        "gate_down": (v0, v0, NUDGE),
    }
    for name, (outp, outn, gate_drop) in expected.items():
        point = points[name]
        found = (point["v(outp)"], point["v(outn)"], point["v(vhi)"] - point["v(gatehigh)"])
        if any(abs(have - want) > 1e-9 for have, want in zip(found, (outp, outn, gate_drop))):
            raise MeasureError(f"operating point '{name}' has outp {found[0]:.9g} V, outn {found[1]:.9g} V "
                               f"and the gates {found[2]:.9g} V under vhi, not as set")

    # take the differences of each cell's current
    current = {name: np.array([points[name][f"i(vd{cell})"] for cell in range(CELLS)])
               for name in SECTIONS[1:]}
    i_cell = current["mid"]
    if np.any(i_cell <= 0):
        raise MeasureError(f"cell {int(np.argmin(i_cell))} carries {i_cell.min():.6g} A at mid-scale")
    g_on = (current["outp_up"] - i_cell) / NUDGE
    g_off = (current["outn_up"] - i_cell) / NUDGE
    sensitivity = float(np.mean((current["gate_down"] - i_cell) / (i_cell * -NUDGE)))
    return {"r_load": r_load, "v0": v0, "i_cell": i_cell, "g_on": g_on, "g_off": g_off,
            "vhi_sensitivity_dc": sensitivity}


def crossing(time, values, level, start, direction):
    """First time after start at which values pass level going up (+1) or down (-1)."""
    index = np.searchsorted(time, start, side="right")
    if index == 0 or index >= len(time):
        raise MeasureError(f"no data after {start:.6g} s")
    points = np.concatenate(([start], time[index:]))
    levels = np.concatenate(([np.interp(start, time, values)], values[index:]))
    offset = direction * (levels - level)
    passed = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if len(passed) == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.6g} "
                           f"after {start:.6g} s")
    first = passed[0]
    fraction = -offset[first] / (offset[first + 1] - offset[first])
    return points[first] + fraction * (points[first + 1] - points[first])


def clock_fall(time, clock, near, vdd):
    """The clock pin's fall through vdd/2 closest after near - EDGE_SEARCH."""
    found = crossing(time, clock, vdd / 2, near - EDGE_SEARCH, -1)
    if found > near + EDGE_SEARCH:
        raise MeasureError(f"the clock pin does not fall within {EDGE_SEARCH:.3g} s of {near:.6g} s")
    return found


def step_timing(time, values, edge, end, before=3e-9, settle=10e-9):
    """Delay to 50 % and the 10-90 % time constant of the step after the clock edge."""
    if end - edge <= settle:
        raise MeasureError(f"the step after {edge:.6g} s has under {settle:.3g} s to settle")
    check_density(time, edge, edge + 2e-9, 10, f"the step after {edge:.6g} s")
    start_level = interval_averages(time, values, [edge - before, edge])[0]
    final_level = interval_averages(time, values, [edge + settle, end])[0]
    height = final_level - start_level
    if abs(height) <= 1e-9 * max(abs(start_level), abs(final_level), 1e-12):
        raise MeasureError(f"no step after {edge:.6g} s")
    direction = 1 if height > 0 else -1
    t10 = crossing(time, values, start_level + 0.1 * height, edge, direction)
    t50 = crossing(time, values, start_level + 0.5 * height, t10, direction)
    t90 = crossing(time, values, start_level + 0.9 * height, t50, direction)
    if t90 > edge + settle:
        raise MeasureError(f"the step after {edge:.6g} s reaches 90 % only at {t90:.6g} s")
    return t50 - edge, (t90 - t10) / math.log(9), height


def ring(time, tau, frequency):
    """Unit droop of a damped pole pair that starts flat: e^(-t/tau) (cos wt + sin wt / (w tau))."""
    omega = 2 * math.pi * frequency
    return np.exp(-time / tau) * (np.cos(omega * time) + np.sin(omega * time) / (omega * tau))


def vhi_response(time, vhi, edge, end, start=0.2e-9, points=400):
    """Droop, envelope time constant and ring frequency of vhi after the cells switch at edge.

    The servo answers a step of load with a damped pole pair, so vhi drops as the cells switch,
    recovers, overshoots and settles. The shape is fitted from start after the edge up to end.
    """
    check_density(time, edge, end, 20, f"vhi after {edge:.6g} s")
    rest = float(np.interp(edge - 1e-9, time, vhi))
    after = np.linspace(start, end - edge, points)
    droop = np.interp(edge + after, time, vhi) - rest
    if -droop.min() < 1e-3:
        raise MeasureError(f"vhi falls by under 1 mV after {edge:.6g} s")
    if abs(droop[-1]) > 0.2 * -droop.min():
        raise MeasureError(f"vhi does not recover from its {-droop.min() * 1e3:.3g} mV droop before {end:.6g} s")

    # search log grids of tau and frequency, closing in around the best point
    log_tau = np.log(np.array([1e-9, 500e-9]))
    log_frequency = np.log(np.array([0.2e6, 100e6]))
    best = None
    for _ in range(5):
        taus = np.exp(np.linspace(*log_tau, 41))
        frequencies = np.exp(np.linspace(*log_frequency, 41))
        for tau in taus:
            shapes = np.array([ring(after, tau, frequency) for frequency in frequencies])
            heights = -(shapes @ droop) / np.einsum("ij,ij->i", shapes, shapes)
            errors = np.sqrt(np.mean((droop + heights[:, None] * shapes) ** 2, axis=1))
            index = int(np.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (errors[index], heights[index], tau, frequencies[index])
        tau_step = (log_tau[1] - log_tau[0]) / 40 * 3
        frequency_step = (log_frequency[1] - log_frequency[0]) / 40 * 3
        log_tau = np.log(best[2]) + np.array([-tau_step, tau_step])
        log_frequency = np.log(best[3]) + np.array([-frequency_step, frequency_step])
    error, height, tau, frequency = best
    if error > 0.05 * height:
        raise MeasureError(f"vhi after {edge:.6g} s is no damped ring: the fit is {error * 1e3:.3g} mV "
                           f"off a {height * 1e3:.3g} mV droop")
    return {"droop": height, "tau": tau, "frequency": frequency, "error": error, "rest": rest}


def vhi_rate_coupling(time, output, vhi, edges, ends, rest, level, settle=3e-9, margin=0.5e-9):
    """Relative output change per V/s of vhi's slope, fitted to the tail of each step.

    While vhi recovers, the switches' common-source nodes follow it, and charging them draws
    extra current through the switches. The level part of the coupling is the DC deck's, so only
    the rate is fitted here, to both tails at once.
    """
    slopes, offsets, tails = [], [], []
    for edge, end in zip(edges, ends):
        grid = np.linspace(edge + settle, end - margin, 400)
        check_density(time, grid[0], grid[-1], 20, f"the tail after {edge:.6g} s")
        droop = np.interp(grid, time, vhi) - rest
        rate = np.gradient(droop, grid)
        if np.ptp(droop) < 1e-3:
            raise MeasureError(f"vhi moves by under 1 mV in the tail after {edge:.6g} s")
        final = float(np.interp(end - margin, time, output))
        relative = np.interp(grid, time, output) / final - 1 - level * droop
        slopes.append(rate)
        offsets.append(relative)
        tails.append(float(rate @ relative / (rate @ rate)))
    rate = np.concatenate(slopes)
    relative = np.concatenate(offsets)
    return float(rate @ relative / (rate @ rate)), tails


def step_parameters(table, vdd, level_coupling):
    """Delay and output time constant of the full-scale rise and fall, and vhi's answer to them."""
    for name in STEP_COLUMNS:
        table.column(name)
    time = table.time
    output = table.signal("i(vsensep)", "i(vsensen)")
    vhi = table.column("v(xcore.vhi)")
    clock = table.column("v(clk)")

    rise = clock_fall(time, clock, RISE_EDGE, vdd)
    fall = clock_fall(time, clock, FALL_EDGE, vdd)
    t_delay, tau_out, rise_height = step_timing(time, output, rise, fall)
    t_delay_fall, tau_out_fall, fall_height = step_timing(time, output, fall, time[-1])
    if rise_height <= 0 or fall_height >= 0:
        raise MeasureError("the output steps the wrong way (code 255 must steer the current to outp)")

    # vhi's ring after the cells switch on the rise, every cell toggling
    response = vhi_response(time, vhi, rise + t_delay, fall)
    coupling, tails = vhi_rate_coupling(time, output, vhi, (rise, fall), (fall, time[-1]),
                                        response["rest"], level_coupling)
    return {"t_delay": t_delay, "tau_out": tau_out, "t_delay_fall": t_delay_fall,
            "tau_out_fall": tau_out_fall, "vhi_droop_per_cell": response["droop"] / CELLS,
            "tau_vhi": response["tau"], "f_vhi": response["frequency"],
            "vhi_rate_coupling": coupling, "vhi_rate_coupling_rise": tails[0],
            "vhi_rate_coupling_fall": tails[1], "step_ma": rise_height * 1e3,
            "droop_mv": response["droop"] * 1e3, "ring_error_mv": response["error"] * 1e3}


def parameter_lines(corner, vdd, temp, cells, steps):
    lines = ["# Leesteer cell parameters, from benches/model/cells_dc.sp and benches/model/steps.sp",
             f"vdd {vdd:.9g}", f"temp {temp:.9g}", f"corner {corner}",
             f"r_load {cells['r_load']:.9g}", f"v0 {cells['v0']:.9g}"]
    for name in ("i_cell", "g_on", "g_off"):
        lines += [f"{name}_{cell} {value:.9g}" for cell, value in enumerate(cells[name])]
    lines.append(f"vhi_coupling {cells['vhi_sensitivity_dc']:.9g}")
    for name in ("t_delay", "tau_out", "t_delay_fall", "tau_out_fall", "vhi_droop_per_cell", "tau_vhi",
                 "f_vhi", "vhi_rate_coupling"):
        lines.append(f"{name} {steps[name]:.9g}")
    return lines


def environment(name, given):
    value = given if given is not None else os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through a signoff command bench, "
                           "or give the option")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise",
                                     description="Cell currents, conductances and step timing for the model.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply (default $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="temperature (default $SIGNOFF_TEMP)")
    options = parser.parse_args(argv)

    header = Path(environment("SIGNOFF_HEADER", options.header)).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST", options.netlist)).resolve()
    corner = environment("SIGNOFF_CORNER", options.corner)
    vdd = float(environment("SIGNOFF_VDD", options.vdd))
    temp = float(environment("SIGNOFF_TEMP", options.temp))
    if not re.fullmatch(r"\w+", corner):
        raise MeasureError(f"corner name '{corner}' is not one word")
    out = Path(options.out).resolve()
    folder = out.parent
    folder.mkdir(parents=True, exist_ok=True)
    vvp = ROOT / "build/logic/leesteer_logic_cosim.vvp"
    if not vvp.is_file():
        raise MeasureError(f"{vvp} is missing; run make logic-cosim")

    # clear an earlier run's results, so that a failed run leaves none behind
    for stale in (out, folder / "steps.dat"):
        stale.unlink(missing_ok=True)

    # run the cell operating points
    print(f"characterise: corner {corner}, {vdd:g} V, {temp:g} C, in {folder}")
    deck = build_deck(DECKS / "cells_dc.sp", [header, netlist])
    text, dc_seconds = run_ngspice(deck, folder, "cells_dc")
    notes = text + (folder / "cells_dc.err").read_text(errors="replace")
    if "transient op" in notes.lower():
        raise MeasureError("an operating point of the DC deck fell back to a transient op, "
                           "which is too coarse for the conductances")
    cells = cell_parameters(parse_points(text), vdd)
    full_scale = float(cells["i_cell"].sum())
    print(f"characterise: DC deck took {dc_seconds:.1f} s of CPU, load {cells['r_load']:.3f} ohm, "
          f"mid-scale outputs at {cells['v0']:.4f} V")
    unary = cells["i_cell"][3:]
    print(f"characterise: unary cells {unary.min() * 1e6:.3f} to {unary.max() * 1e6:.3f} uA, binary "
          + ", ".join(f"{value * 1e6:.3f}" for value in cells["i_cell"][:3]) + " uA, output resistance "
          f"of a unary cell {1 / cells['g_on'][3:].max() / 1e6:.3g} Mohm or more")

    # run the first full-scale steps of the whole macro
    deck = build_deck(DECKS / "steps.sp", [header, netlist, stdcell_library()])
    _, step_seconds = run_ngspice(deck, folder, "steps")
    steps = step_parameters(read_table(folder / "steps.dat"), vdd, cells["vhi_sensitivity_dc"])
    print(f"characterise: step deck took {step_seconds:.1f} s of CPU, rise {steps['step_ma']:.4f} mA "
          f"in {steps['t_delay'] * 1e12:.1f} ps (tau {steps['tau_out'] * 1e12:.1f} ps), fall in "
          f"{steps['t_delay_fall'] * 1e12:.1f} ps (tau {steps['tau_out_fall'] * 1e12:.1f} ps)")
    print(f"characterise: vhi droop {steps['droop_mv']:.2f} mV ringing at {steps['f_vhi'] / 1e6:.2f} MHz "
          f"with tau {steps['tau_vhi'] * 1e9:.2f} ns ({steps['ring_error_mv']:.3f} mV rms off the fit), "
          f"rate coupling {steps['vhi_rate_coupling_rise'] * 1e9:.3f} and "
          f"{steps['vhi_rate_coupling_fall'] * 1e9:.3f} ns on rise and fall")

    # write the parameter file
    out.write_text("\n".join(parameter_lines(corner, vdd, temp, cells, steps)) + "\n")
    print(f"characterise: wrote {out}")
    print(f"char_full_scale_ma = {full_scale * 1e3:.6g}")
    print(f"char_cpu_s = {dc_seconds + step_seconds:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        sys.exit(1)
