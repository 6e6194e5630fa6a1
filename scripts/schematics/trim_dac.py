#!/usr/bin/env python3
"""Writes xschem/caetia_trim_dac.sch and .sym from trim_dac.json."""
import json
from pathlib import Path

from xschem_writer import Schematic, write_symbol

T = json.loads((Path(__file__).parent / 'trim_dac.json').read_text())
PORTS = ['avdd', 'avss', 'o1p', 'o1n', 'ibias', 'c0', 'c1', 'c2', 'c3', 'c4', 'half', 'pd']
UNIT = T['unit']

s = Schematic(__file__, -600, -600)
s.text(-600, -500, 'ports', 0.3)
s.ports(-600, -420, PORTS)

# reference diode and power-down clamp
s.text(-300, -110, 'reference and pd clamp', 0.25)
s.mos('nfet_01v8', 'MREF', -200, 0, 'ibias', 'ibias', 'avss', UNIT['w'], UNIT['l'], 1, UNIT['note'])
s.mos('nfet_01v8', 'MPD', -200, 200, 'ibias', 'pd', 'avss', 0.42, 0.15, 1, 'pd clamps mirror gate')

# binary cells, each steering its sink to o1p or o1n
for k in range(5):
    units, width, c = 2 ** k, T['switch_w'][k], f'c{k}'
    x = 300 + 900 * k
    s.text(x - 40, -110, f'bit {k}, {units} unit(s)', 0.25)
    s.mos('nfet_01v8', f'MS{k}', x, 200, f'd{k}', 'ibias', 'avss', UNIT['w'] * units, UNIT['l'], units,
          f'{units} x Iunit, fingers match unit' if k else 'Iunit, Vov ~0.2 V, 4 um2')
    s.mos('nfet_01v8', f'MSWP{k}', x - 60, 60, 'o1p', f'{c}b', f'd{k}', width, 0.15, 1, f'{units * 5} uA, small drain')
    s.mos('nfet_01v8', f'MSWN{k}', x + 140, 60, 'o1n', f'{c}a', f'd{k}', width, 0.15, 1, 'twin of o1p switch')
    s.driver(2 * k, x + 440, 0, c, f'{c}b', f'{c}a', 0.42)

# The half-LSB cell sinks from o1p only, and only while half is high.
x = 300 + 900 * 5
s.text(x - 40, -110, 'half cell, test mode only', 0.25)
s.mos('nfet_01v8', 'MSH', x, 200, 'dh', 'ibias', 'avss', UNIT['w'], UNIT['l'], 1, 'Iunit, same as unit')
s.mos('nfet_01v8', 'MSWH', x - 60, 60, 'o1p', 'halfa', 'dh', T['switch_w'][0], 0.15, 1, 'as bit 0 switch')
s.driver(10, x + 440, 0, 'half', 'halfb', 'halfa', 0.42)

s.wire_loads(-600, 400, [('Cwg', 'ibias', f'{T["wire_gate_fF"]}f', 'wire-load estimate'),
                         ('Cwp', 'o1p', f'{T["wire_out_fF"]}f', 'wire-load estimate'),
                         ('Cwn', 'o1n', f'{T["wire_out_fF"]}f', 'wire-load estimate')])

s.write('caetia_trim_dac')
write_symbol('caetia_trim_dac', PORTS, left=['ibias', 'c0', 'c1', 'c2', 'c3', 'c4', 'half', 'pd'],
             right=['o1p', 'o1n'], top=['avdd'], bottom=['avss'],
             inputs=['ibias', 'c0', 'c1', 'c2', 'c3', 'c4', 'half', 'pd'])
