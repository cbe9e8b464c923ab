# Model runs in Icarus

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "leesteer_logic.sv", ROOT / "model" / "leesteer_model.sv"]
BENCH = ROOT / "model" / "tb" / "leesteer_model_tb.sv"
YIELD_BENCH = ROOT / "model" / "tb" / "leesteer_model_yield_tb.sv"


class SimulationError(Exception):
    pass


def compile_bench(bench, top, image):
    """Compile afresh, so a patched source is always the one simulated."""
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [str(source) for source in SOURCES] + [str(bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench.name}:\n{done.stderr}")
    return image


def run_image(image, log, *plusargs):
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], stdout=handle,
                              stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text()
    if done.returncode != 0 or "FATAL" in text or "VVP ERROR" in text:
        raise SimulationError(f"vvp {image} failed (status {done.returncode}), see {log}:\n{text[-2000:]}")
    return text


def run_codes(folder, parameters, codes, name):
    """Play a code sequence into the model, code i at 70 ns + i x 20 ns, and return its table."""
    folder = Path(folder)
    code_file = folder / f"{name}_codes.txt"
    code_file.write_text("".join(f"{int(code)}\n" for code in codes))
    image = compile_bench(BENCH, "leesteer_model_tb", folder / "leesteer_model_tb.vvp")
    table = folder / f"{name}.dat"
    print(f"model: playing {len(codes)} codes into the model ({table.name})", flush=True)
    run_image(image, folder / f"{name}.log", f"+params={parameters}", f"+codes={code_file}",
              f"+out={table}")
    return table


def run_yield(folder, parameters, sigma, seeds, output):
    folder = Path(folder)
    image = compile_bench(YIELD_BENCH, "leesteer_model_yield_tb", folder / "leesteer_model_yield_tb.vvp")
    print(f"model: {seeds} seeds at a unit sigma of {100 * sigma:.3f} %", flush=True)
    return run_image(image, folder / "yield.log", f"+params={parameters}", f"+sigma={sigma:.9g}",
                     f"+seeds={seeds}", f"+out={output}")
