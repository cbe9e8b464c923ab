# Model parameter files

import math

CELLS = 34
SCALARS = ("vdd", "r_load", "v0", "vhi_coupling", "vhi_rate_coupling", "vhi_droop_per_cell",
           "tau_vhi", "f_vhi", "t_delay", "t_delay_fall", "tau_out", "tau_out_fall")
NAMES = SCALARS + tuple(f"{kind}_{cell}" for kind in ("i_cell", "g_on", "g_off")
                        for cell in range(CELLS))


class ParameterError(Exception):
    pass


def weight(cell):
    return 1 << cell if cell < 3 else 8


def read_parameters(path):
    """Read a 'name value' file and require every parameter the model takes, once."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected 'name value', got '{line}'")
        name, text = fields
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = text
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing[:5])}"
                             + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    for name in NAMES:
        if not isinstance(values[name], float) or not math.isfinite(values[name]):
            raise ParameterError(f"{path}: {name} is not a finite number")
    return values


def cell_currents(values):
    return [values[f"i_cell_{cell}"] for cell in range(CELLS)]
