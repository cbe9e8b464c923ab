#!/usr/bin/env python3
"""Leesteer logic netlist to SPICE"""

import json
import re
import sys


def bus(name, width):
    return [f'{name}{index}' for index in range(width)]


# Subcircuit port order that the benches rely on
PORTS = {
    'leesteer_logic': ['clk', 'pd'] + bus('code', 8) + bus('sel', 34),
    'leesteer_iq_logic': ['clk', 'pd', 'twos'] + bus('code_i', 8) + bus('code_q', 8)
                         + bus('sel_i', 34) + bus('sel_q', 34),
}


def read_pin_orders(path):
    orders = {}
    with open(path) as cells:
        for line in cells:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == '.subckt':
                orders[fields[1]] = fields[2:]
    return orders


def net_names(module):
    names = {'0': 'vss', '1': 'vdd'}

    # Name port bits as the SPICE buses are written (code0, sel33)
    for port, info in module['ports'].items():
        bits = info['bits']
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f'{port}{index}'

    # Keep readable RTL names for internal nets, numbered names otherwise
    for name, info in sorted(module['netnames'].items()):
        if name.startswith('$') or info.get('hide_name'):
            continue
        bits = info['bits']
        for index, bit in enumerate(bits):
            if bit in names or isinstance(bit, str):
                continue
            label = name if len(bits) == 1 else f'{name}_{index}'
            names[bit] = re.sub(r'[^A-Za-z0-9_]', '_', label)
    return names


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit('usage: gates_to_spice.py NETLIST.json CELLS.spice OUT.sp [MODULE]')
    json_path, cells_path, out_path = sys.argv[1:4]
    top = sys.argv[4] if len(sys.argv) == 5 else 'leesteer_logic'
    if top not in PORTS:
        sys.exit(f'gates_to_spice: no port order for {top}')

    with open(json_path) as handle:
        design = json.load(handle)
    module = design['modules'][top]
    orders = read_pin_orders(cells_path)
    names = net_names(module)

    def net(bit):
        if bit not in names:
            names[bit] = f'n{bit}'
        return names[bit]

    ports = PORTS[top]
    missing = [port for port in ports if port not in names.values()]
    if missing:
        sys.exit(f'gates_to_spice: ports missing from the netlist: {missing}')

    lines = ['* Leesteer logic, kit-cell netlist',
             '* Written by rtl/gates_to_spice.py from the Yosys netlist. Do not edit.',
             '',
             f'.subckt {top}_gates ' + ' '.join(ports) + ' vdd vss']
    counts = {}
    for index, (name, cell) in enumerate(sorted(module['cells'].items())):
        kind = cell['type']
        if kind not in orders:
            sys.exit(f'gates_to_spice: {kind} ({name}) has no SPICE subcircuit in the kit')
        pins = []

        # Follow the kit's own pin order, supplies last
        for pin in orders[kind]:
            if pin == 'VDD':
                pins.append('vdd')
            elif pin == 'VSS':
                pins.append('vss')
            elif pin in cell['connections']:
                bits = cell['connections'][pin]
                if len(bits) != 1:
                    sys.exit(f'gates_to_spice: {name} pin {pin} is {len(bits)} bits wide')
                pins.append(net(bits[0]))
            else:
                # Leave an unused output on its own node
                pins.append(f'open{index}_{pin.lower()}')
        extra = set(cell['connections']) - set(orders[kind])
        if extra:
            sys.exit(f'gates_to_spice: {name} pins {sorted(extra)} not in the kit subcircuit')
        lines.append(f'x{index} ' + ' '.join(pins) + f' {kind}')
        counts[kind] = counts.get(kind, 0) + 1
    lines += [f'.ends {top}_gates', '']

    with open(out_path, 'w') as handle:
        handle.write('\n'.join(lines))

    total = sum(counts.values())
    summary = ', '.join(f'{count} {kind}' for kind, count in sorted(counts.items()))
    print(f'gates_to_spice: {total} cells ({summary})')


if __name__ == '__main__':
    main()
