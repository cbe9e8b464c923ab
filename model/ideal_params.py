# Ideal model parameters for the logic testbench

import argparse

LSB_CURRENT = 7.8125e-6
CELLS = 34


def weight(cell):
    return 1 << cell if cell < 3 else 8


def ideal_parameters(vdd=1.2, r_load=50.0):
    """Exact unit weights, no output conductance and no vhi droop, so every code's current is exact."""
    full_scale = 255 * LSB_CURRENT
    values = {
        "vdd": vdd,
        "r_load": r_load,
        "v0": vdd - r_load * full_scale / 2,
        "vhi_coupling": 0.0,
        "vhi_rate_coupling": 0.0,
        "vhi_droop_per_cell": 0.0,
        "tau_vhi": 20e-9,
        "f_vhi": 10e6,
        "t_delay": 0.5e-9,
        "t_delay_fall": 0.5e-9,
        "tau_out": 0.12e-9,
        "tau_out_fall": 0.12e-9,
    }
    for cell in range(CELLS):
        values[f"i_cell_{cell}"] = weight(cell) * LSB_CURRENT
        values[f"g_on_{cell}"] = 0.0
        values[f"g_off_{cell}"] = 0.0
    return values


def main():
    parser = argparse.ArgumentParser(description="Write ideal model parameters.")
    parser.add_argument("output")
    options = parser.parse_args()
    with open(options.output, "w") as handle:
        handle.write("# ideal cells for the logic testbench, written by model/ideal_params.py\n")
        for name, value in ideal_parameters().items():
            handle.write(f"{name} {value:.9g}\n")
    print(f"ideal_params: wrote {options.output}")


if __name__ == "__main__":
    main()
