# Unit current spread from a mismatch run's per-cell currents

import argparse
import math
import sys

from model.parameters import CELLS, ParameterError, cell_currents, read_parameters, weight


def unit_sigma(nominal, samples):
    """Relative sigma of one unit, pooled over every cell of every sample.

    A cell of w units spreads by sigma / sqrt(w), so each cell's relative error is scaled by
    sqrt(w) before pooling. The nominal run's currents are taken out first, so gradients and
    output conductance, which every sample shares, do not count as spread. Each sample's gain
    (its full scale against the nominal one) is taken out too, because the bias generator's
    mismatch moves every cell together and an endpoint fit does not see it.
    """
    if len(samples) < 2:
        raise ParameterError(f"a spread needs at least 2 samples, got {len(samples)}")
    scaled = []
    for sample in samples:
        gain = sum(sample) / sum(nominal)
        for cell in range(CELLS):
            error = sample[cell] / (gain * nominal[cell]) - 1
            scaled.append(error * math.sqrt(weight(cell)))
    mean = sum(scaled) / len(scaled)
    return math.sqrt(sum((value - mean) ** 2 for value in scaled) / (len(scaled) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unit sigma from mismatch samples' parameter files.")
    parser.add_argument("nominal", help="parameter file of the run without mismatch")
    parser.add_argument("samples", nargs="+", help="parameter files of the mismatch samples")
    options = parser.parse_args(argv)
    try:
        nominal = cell_currents(read_parameters(options.nominal))
        samples = [cell_currents(read_parameters(path)) for path in options.samples]
        sigma = unit_sigma(nominal, samples)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unit_spread: {len(samples)} samples of {CELLS} cells")
    print(f"unit_sigma = {sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
