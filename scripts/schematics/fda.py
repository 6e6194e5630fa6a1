#!/usr/bin/env python3
"""Writes xschem/caetia_fda.sch and .sym from the device table below."""
import json
import sys

from xschem_writer import Schematic, write_symbol

NMOS, PMOS = 'nfet_01v8', 'pfet_01v8'

P = dict(
    wpair=220, nfpair=44, lpair=0.25,
    wunit_n=6, ln=0.5,          # NMOS mirror unit, 20 uA
    ntail=60, nsink=60, nea=15,
    wunit_p=4, lp=0.5,          # PMOS mirror unit, 20 uA
    nfix=0, ncm=42, ndiode_ea=8,
    w2=360, nf2=72, l2=0.35, k2='pfet_01v8_lvt',
    lrz=1.0, wcc=38, lcc=38,
    lrs=24.16, wcs=7,
    wea=20, nfea=4, lea=0.5, lcm=0.25,
)
if len(sys.argv) > 1:
    P.update(json.load(open(sys.argv[1])))

PORTS = 'avdd avss inp inn outp outn o1p o1n vocm ibias pd sensep sensen'.split()

s = Schematic(__file__, -400, -1700)
s.ports(-400, -1400, PORTS)

un, up = P['wunit_n'], P['wunit_p']
ln = P['ln']
DX, DY = 420, 220
y = -1200


def heading(x, y, title):
    s.text(x - 60, y - 120, title, 0.4)


# bias column
heading(0, y, 'Bias input')
s.mos(NMOS, 'MB0', 0, y, 'ibias', 'ibias', 'avss', un, ln, 1, 'mirror unit, 20 uA')

# first stage
x = DX
heading(x, y, 'First stage')
s.mos(NMOS, 'M1', x, y, 'o1p', 'inp', 'tail', P['wpair'], P['lpair'], P['nfpair'], 'gm1 9 mS, Cgg = APD')
s.mos(NMOS, 'M2', x, y + DY, 'o1n', 'inn', 'tail', P['wpair'], P['lpair'], P['nfpair'], 'twin of M1')
s.mos(NMOS, 'M3', x, y + 2 * DY, 'tail', 'ibias', 'avss', un * P['ntail'], ln, P['ntail'],
      f"tail {P['ntail']} units, 1.2 mA, low Vdsat")
x = 2 * DX
s.mos(PMOS, 'M5P', x, y, 'o1p', 'cmfb', 'avdd', up * P['ncm'], P['lcm'], P['ncm'], 'load, tail/2 + DAC')
s.mos(PMOS, 'M5N', x, y + DY, 'o1n', 'cmfb', 'avdd', up * P['ncm'], P['lcm'], P['ncm'], 'twin of M5P')

# second stage
x = 3 * DX
heading(x, y, 'Second stage')
s.mos(P['k2'], 'M6P', x, y, 'outp', 'o1p', 'avdd', P['w2'], P['l2'], P['nf2'], 'gm2 over 10 mS, lvt keeps o1 high')
s.mos(P['k2'], 'M6N', x, y + DY, 'outn', 'o1n', 'avdd', P['w2'], P['l2'], P['nf2'], 'twin of M6P')
s.mos(NMOS, 'M7P', x, y + 2 * DY, 'outp', 'ibias', 'avss', un * P['nsink'], ln, P['nsink'],
      f"sink {P['nsink']} units, 1.2 mA")
s.mos(NMOS, 'M7N', x, y + 3 * DY, 'outn', 'ibias', 'avss', un * P['nsink'], ln, P['nsink'], 'twin of M7P')

# compensation
x = 4 * DX
heading(x, y, 'Miller compensation')
s.res('RZP', x, y, 'o1p', 'zp', P['lrz'], 'nulling, about 1.5/gm2', model='res_high_po_5p73')
s.mim('CCP', x, y + DY, 'zp', 'outp', P['wcc'], P['lcc'], 'Cc = gm1 / (2 pi GBW)')
s.res('RZN', x, y + 2 * DY, 'o1n', 'zn', P['lrz'], 'twin of RZP', model='res_high_po_5p73')
s.mim('CCN', x, y + 3 * DY, 'zn', 'outn', P['wcc'], P['lcc'], 'twin of CCP')

# CM sense
x = 5 * DX
heading(x, y, 'CM sense, 4 x 25k per side')
# The sense taps are ports of their own, so that a loop probe can sit between
# the output stage and everything it drives. The core ties them to outp and outn.
chain_p = ['sensep', 'sp1', 'sp2', 'sp3', 'cms']
chain_n = ['sensen', 'sn1', 'sn2', 'sn3', 'cms']
for i in range(4):
    s.res(f'RSP{i + 1}', x, y + i * 160, chain_p[i], chain_p[i + 1], P['lrs'],
          '100k per side, light load' if i == 0 else '25k piece')
for i in range(4):
    s.res(f'RSN{i + 1}', x + 200, y + i * 160, chain_n[i], chain_n[i + 1], P['lrs'], f'twin of RSP{i + 1}')
s.mim('CSP', x, y + 4 * 160 + 40, 'cms', 'sensep', P['wcs'], P['wcs'], 'CM loop zero')
s.mim('CSN', x + 200, y + 4 * 160 + 40, 'cms', 'sensen', P['wcs'], P['wcs'], 'twin of CSP')

# error amplifier
x = int(6.5 * DX)
heading(x, y, 'CM error amplifier')
s.mos(NMOS, 'M8A', x, y, 'cmfb', 'cms', 'eatail', P['wea'], P['lea'], P['nfea'], 'EA pair, CM only')
s.mos(NMOS, 'M8B', x, y + DY, 'earef', 'vocm', 'eatail', P['wea'], P['lea'], P['nfea'], 'twin of M8A')
s.mos(NMOS, 'M9', x, y + 2 * DY, 'eatail', 'ibias', 'avss', un * P['nea'], ln, P['nea'],
      f"EA tail {P['nea']} units, 0.3 mA")
s.mos(PMOS, 'M10A', x, y + 3 * DY, 'cmfb', 'cmfb', 'avdd', up * P['ndiode_ea'], P['lcm'], P['ndiode_ea'],
      'diode, mirrors into M5')
s.mos(PMOS, 'M10B', x, y + 4 * DY, 'earef', 'earef', 'avdd', up * P['ndiode_ea'], P['lcm'], P['ndiode_ea'],
      'twin of M10A')

# start-up
x = int(7.5 * DX)
heading(x, y, 'CM start-up')
s.mos(PMOS, 'MS2', x, y, 'st', 'earef', 'avdd', 1, 4, 1, 'weak pull-up, under 1 uA')
s.mos(NMOS, 'MS1', x, y + DY, 'st', 'cms', 'avss', 1, 1, 1, 'trips near 0.5 V')
s.mos(NMOS, 'MS3', x, y + 2 * DY, 'o1p', 'st', 'avss', 4, 0.5, 1, 'outpulls the M5 load')
s.mos(NMOS, 'MS4', x, y + 3 * DY, 'o1n', 'st', 'avss', 4, 0.5, 1, 'twin of MS3')

# power-down
x = int(8.5 * DX)
heading(x, y, 'Power-down')
s.mos(PMOS, 'MI1', x, y, 'pdb', 'pd', 'avdd', 0.42, 1, 1, 'long, leaks little at pd = avdd - 0.36')
s.mos(NMOS, 'MI2', x, y + DY, 'pdb', 'pd', 'avss', 0.5, 0.15, 1, 'minimum size')
s.mos(NMOS, 'MC1', x, y + 2 * DY, 'ibias', 'pd', 'avss', 1, 0.15, 1, 'NMOS mirror clamp')
s.mos(NMOS, 'MC9', x, y + 3 * DY, 'st', 'pd', 'avss', 0.5, 0.15, 1, 'start-up off')
x = int(9.5 * DX)
s.mos(PMOS, 'MC2', x, y, 'earef', 'pdb', 'avdd', 1, 0.15, 1, 'EA diode clamp')
s.mos(PMOS, 'MC3', x, y + DY, 'cmfb', 'pdb', 'avdd', 1, 0.15, 1, 'CMFB gate clamp')
s.mos(PMOS, 'MC5', x, y + 2 * DY, 'o1p', 'pdb', 'avdd', 1, 0.15, 1, 'second stage off')
s.mos(PMOS, 'MC6', x, y + 3 * DY, 'o1n', 'pdb', 'avdd', 1, 0.15, 1, 'twin of MC5')
s.mos(PMOS, 'MC7', x, y + 4 * DY, 'outp', 'pdb', 'avdd', 2, 0.15, 1, 'park at avdd')
s.mos(PMOS, 'MC8', x, y + 5 * DY, 'outn', 'pdb', 'avdd', 2, 0.15, 1, 'twin of MC7')

# parasitic estimates
y = -1200 + 4 * DY
heading(0, y, 'Wire loads and MIM bottom plates (estimates)')
s.wire_loads(0, y + 20, [
    ('CW1', 'o1p', '15f', 'wire est.'), ('CW2', 'o1n', '15f', 'wire est.'),
    ('CW3', 'outp', '30f', 'wire est.'), ('CW4', 'outn', '30f', 'wire est.'),
    ('CW5', 'inp', '10f', 'wire est.'), ('CW6', 'inn', '10f', 'wire est.'),
    ('CW7', 'tail', '10f', 'wire est.'), ('CW8', 'ibias', '20f', 'wire est.'),
    ('CW9', 'cmfb', '10f', 'wire est.'), ('CW10', 'cms', '5f', 'wire est.'),
    ('CBP1', 'outp', '150f', 'CCP bottom plate est.'), ('CBP2', 'outn', '150f', 'CCN bottom plate est.'),
    ('CBP3', 'sensep', '5f', 'CSP bottom plate est.'), ('CBP4', 'sensen', '5f', 'CSN bottom plate est.'),
], per_row=7)

s.write('caetia_fda')
write_symbol('caetia_fda', PORTS,
             left=['inp', 'inn', 'vocm', 'ibias', 'pd'],
             right=['sensen', 'sensep', 'outp', 'outn', 'o1p', 'o1n'],
             top=['avdd'], bottom=['avss'],
             inputs=['inp', 'inn', 'vocm', 'ibias', 'pd', 'sensep', 'sensen'], outputs=['outp', 'outn'])
