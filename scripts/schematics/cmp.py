#!/usr/bin/env python3
"""Writes xschem/caetia_cmp.sch and .sym from the device table below."""
from xschem_writer import Schematic, write_symbol

SIZES = dict(win=20, lin=2.5, nfin=4,
             wtail=4, ltail=0.15, nftail=2,
             wln=5, lln=1, nfln=2,
             wlp=4, llp=0.5, nflp=2,
             wpre=1, lpre=0.5)
PORTS = ['dvdd', 'dvss', 'clk', 'inp', 'inn', 'q']
NMOS, PMOS = 'nfet_01v8', 'pfet_01v8'


def devices(z):
    # model, name, x, y, drain, gate, source, W, L, nf, note
    return [
        (NMOS, 'M1', 200, 600, 'xp', 'inp', 'tail', z['win'], z['lin'], z['nfin'], '50 um2 for 0.7 mV sigma'),
        (NMOS, 'M2', 700, 600, 'xn', 'inn', 'tail', z['win'], z['lin'], z['nfin'], '50 um2 for 0.7 mV sigma'),
        (NMOS, 'M0', 450, 760, 'tail', 'clk', 'dvss', z['wtail'], z['ltail'], z['nftail'], 'tail switch, decides in 2 ns'),
        (NMOS, 'M3', 200, 440, 'lp', 'ln', 'xp', z['wln'], z['lln'], z['nfln'], '5 um2, adds 0.2 mV'),
        (NMOS, 'M4', 700, 440, 'ln', 'lp', 'xn', z['wln'], z['lln'], z['nfln'], '5 um2, adds 0.2 mV'),
        (PMOS, 'M5', 200, 280, 'lp', 'ln', 'dvdd', z['wlp'], z['llp'], z['nflp'], 'pmos latch, little offset'),
        (PMOS, 'M6', 700, 280, 'ln', 'lp', 'dvdd', z['wlp'], z['llp'], z['nflp'], 'pmos latch, little offset'),
        (PMOS, 'M7', 0, 280, 'lp', 'clk', 'dvdd', z['wpre'], z['lpre'], 1, 'precharge, L for matching'),
        (PMOS, 'M8', 900, 280, 'ln', 'clk', 'dvdd', z['wpre'], z['lpre'], 1, 'precharge, L for matching'),
        # Low trip point, so that the dip of the losing node does not reach the latch.
        (PMOS, 'M9', 1200, 280, 'set', 'lp', 'dvdd', 0.42, 0.15, 1, 'weak p, low trip point'),
        (NMOS, 'M10', 1200, 440, 'set', 'lp', 'dvss', 2, 0.15, 1, 'strong n, low trip point'),
        (PMOS, 'M11', 1500, 280, 'rst', 'ln', 'dvdd', 0.42, 0.15, 1, 'weak p, low trip point'),
        (NMOS, 'M12', 1500, 440, 'rst', 'ln', 'dvss', 2, 0.15, 1, 'strong n, low trip point'),
        # NOR latch: q = nor(rst, qb), qb = nor(set, q)
        (PMOS, 'M13', 1800, 200, 'qm', 'rst', 'dvdd', 2, 0.15, 1, 'nor latch, min length'),
        (PMOS, 'M14', 1800, 340, 'q', 'qb', 'qm', 2, 0.15, 1, 'nor latch, min length'),
        (NMOS, 'M15', 1740, 500, 'q', 'rst', 'dvss', 1, 0.15, 1, 'nor latch, min size'),
        (NMOS, 'M16', 1900, 500, 'q', 'qb', 'dvss', 1, 0.15, 1, 'nor latch, min size'),
        (PMOS, 'M17', 2200, 200, 'qbm', 'set', 'dvdd', 2, 0.15, 1, 'nor latch, min length'),
        (PMOS, 'M18', 2200, 340, 'qb', 'q', 'qbm', 2, 0.15, 1, 'nor latch, min length'),
        (NMOS, 'M19', 2140, 500, 'qb', 'set', 'dvss', 1, 0.15, 1, 'nor latch, min size'),
        (NMOS, 'M20', 2300, 500, 'qb', 'q', 'dvss', 1, 0.15, 1, 'nor latch, min size'),
    ]


s = Schematic(__file__, -300, -200, vdd='dvdd', vss='dvss')
s.text(0, -100, 'StrongARM latch, evaluates while clk is high', 0.5)
s.text(1200, -100, 'SR latch holds q through precharge', 0.5)
s.text(0, 880, 'xp and xn have no precharge switch of their own. They reset to dvdd - Vth through M3 and M4,\n'
       'because a minimum pfet there turned off unevenly and added about 1 mV of offset.', 0.3)
for device in devices(SIZES):
    s.mos(*device)
s.ports(-300, 100, PORTS)

s.text(-300, 1000, 'wire-load estimates', 0.3)
s.wire_loads(-300, 1100, [('C1', 'inp', '10f', 'from the amplifier'), ('C2', 'inn', '10f', 'from the amplifier'),
                          ('C3', 'clk', '10f', 'from the controller'), ('C4', 'q', '10f', 'to the controller')])

s.write('caetia_cmp')
write_symbol('caetia_cmp', PORTS, left=['inp', 'inn', 'clk'], right=['q'], top=['dvdd'], bottom=['dvss'],
             inputs=['clk', 'inp', 'inn'], outputs=['q'])
