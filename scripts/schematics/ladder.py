#!/usr/bin/env python3
"""Writes xschem/caetia_ladder.sch and .sym from ladder.json."""
import json
import math
from pathlib import Path

from xschem_writer import Schematic, write_symbol

T = json.loads((Path(__file__).parent / 'ladder.json').read_text())
PORTS = ['avdd', 'avss', 'in', 'out', 's0', 's1', 's2', 's3', 's4', 's5']
RANGES = ['20k', '50k', '100k', '200k', '400k', '800k']


def poly_length(ohm):
    """res_high_po_0p35 length in um for one piece at tt and 27 C, heads included."""
    return round((ohm - 963.2) / 994.95, 2)


def mim_side(fF):
    """Side in um of a square cap_mim_m3_1, from 2 fF/um2 on (W + 0.15)^2."""
    return round(math.sqrt(fF / 2.0) - 0.15, 2)


s = Schematic(__file__, -400, -600)
s.text(-400, -500, 'ports', 0.3)
s.ports(-400, -420, PORTS)

# resistor segments, each bridged by a MIM from tap to tap
count = 0
for k, segment in enumerate(T['segments']):
    y = 100 + 300 * k
    start, end = ('in' if k == 0 else f't{k}'), f't{k + 1}'
    pieces = segment['pieces']
    s.text(0, y - 90, f'segment {k + 1}, {segment["ohm"] / 1e3:g}k in {len(pieces)} piece(s)', 0.25)
    node = start
    for j, ohm in enumerate(pieces):
        count += 1
        after = end if j == len(pieces) - 1 else f'r{k + 1}_{j + 1}'
        s.res(f'R{count}', 100 * j, y, node, after, poly_length(ohm), segment['note'] if j == 0 else None)
        node = after

    fF = T['mim_fF'][k]
    x = 100 * len(pieces) + 100
    s.mim(f'C{k + 1}', x, y, start, end, mim_side(fF), mim_side(fF), f'Cf range {RANGES[k]}, ladder solve')
    s.wire_loads(x + 180, y, [(f'Cb{k + 1}', end, f'{fF * 0.05:.1f}f', 'MIM bottom plate est.'),
                              (f'Cw{k + 1}', end, f'{T["wire_tap_fF"]}f', 'wire-load estimate')])

# tap gates and their drivers
for k, gate in enumerate(T['gates']):
    x, y = 2400, 100 + 300 * k
    s.text(x - 40, y - 90, f'tap {RANGES[k]} gate', 0.25)
    s.mos('nfet_01v8_lvt', f'MN{k + 1}', x, y, f't{k + 1}', f'on{k + 1}', 'out',
          gate['wn'], 0.15, gate['nfn'], gate['note'])
    s.mos('pfet_01v8_lvt', f'MP{k + 1}', x + 300, y, f't{k + 1}', f'onb{k + 1}', 'out',
          gate['wp'], 0.35, gate['nfp'], 'Wp/Wn 2.9, least width')
    s.driver(2 * k + 1, x + 650, y - 40, f's{k}', f'onb{k + 1}', f'on{k + 1}', 0.65)

s.wire_loads(-400, 200, [('Cwin', 'in', f'{T["wire_in_fF"]}f', 'wire-load estimate'),
                         ('Cwout', 'out', f'{T["wire_out_fF"]}f', 'wire-load estimate')])

s.write('caetia_ladder')
write_symbol('caetia_ladder', PORTS, left=['in', 's0', 's1', 's2', 's3', 's4', 's5'], right=['out'],
             top=['avdd'], bottom=['avss'], inputs=['s0', 's1', 's2', 's3', 's4', 's5'])
