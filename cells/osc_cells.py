#!/usr/bin/env python3
"""Oscillator leaf cells: arits_ramp, arits_comp, arits_latch."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'scripts'))
from xschem_cell import Cell

OUT = os.path.dirname(os.path.abspath(__file__))
GENERATOR = 'cells/osc_cells.py'
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'

# ---------------------------------------------------------------- ramp
CU_W = CU_L = 25.5   # MIM unit; C_R = 4 units
NCU = 4
r = Cell('arits_ramp', [('vdd', 'inout'), ('vss', 'inout'), ('pd', 'in'), ('ia', 'in'), ('ib', 'in'),
                        ('rst_a', 'in'), ('rst_b', 'in'), ('ramp_a', 'out'), ('ramp_b', 'out')],
         'arits_ramp: two ramp capacitors C_R (4 MIM units each), reset switches, power-down switches')
r.note('C_R = 4 x cap_mim_m3_1 25.5 x 25.5 um, 5.3 pF at tt (5.9 ss, 4.7 ff): P = 2 C_R V_EB / I_R + 2 t_d, about 7 to 8 us at tt 27 C')
r.note('Reset switch W 2 L 0.15: R_on about 0.5 kOhm, pedestal I_R R_on 0.46 mV at tt, 0.51 mV at ss; channel charge about 1.7 fC, 0.3 mV on C_R')
r.note('Series switch pfet_01v8_lvt, well tied to its source (ia) so no body effect: on while pd is low, passes I_R')
for side in 'ab':
    ramp, i, rst = 'ramp_' + side, 'i' + side, 'rst_' + side
    for k in range(NCU):
        r.cap('C%s%d' % (side.upper(), k + 1), ramp, 'vss', CU_W, CU_L,
              'C_R unit %d of %d, separate instances for matching' % (k + 1, NCU) if k == 0 else '')
    r.mos(N, 'MR' + side.upper(), ramp, rst, 'vss', 'vss', 2, 0.15,
          c='reset switch: R_on 0.5 kOhm, pedestal and injection under 1 mV; discharges C_R in about 3 ns')
    r.mos(PL, 'MS' + side.upper(), ramp, 'pd', i, i, 4, 0.35,
          c='series switch, off in power-down; well on ia: no body effect, ia stays near the ramp')
r.write(OUT, GENERATOR)

# ---------------------------------------------------------------- comparator
TW, TL, LW, LLD, NT = 24, 0.5, 2, 1, 3
M5W = round(LW * 2 / NT, 2)
c = Cell('arits_comp', [('vdd', 'inout'), ('vss', 'inout'), ('pd', 'in'), ('ibias', 'in'),
                        ('inp', 'in'), ('inn', 'in'), ('out', 'out')],
         'arits_comp: ramp comparator, lvt NMOS pair, lvt PMOS mirror, PMOS common source, asymmetric hysteresis')
c.note('ibias 2 uA PTAT in; tail 3 units = 6 uA; second stage 1 unit = 2 uA, drawn only near a decision: 8 uA at tt 27 C')
c.note('The ramp drives M2 on the mirror output side: while the ramp is low, M1 takes the whole tail and d2 rests at vdd,')
c.note('so no device starves; near the crossing d2 falls and M5 turns on: o2 high, out high')
c.note('Hysteresis: while out is high, MHS adds M3H beside the diode M3 (1/10): the mirror gives d2 less, the falling trip')
c.note('sits a few mV low and the rising trip keeps zero offset, so the hysteresis adds no delay to the ramp crossing')
c.note('Power-down: pd pulls the bias and o2 to vss, pdb pulls d1 and d2 to vdd, MS5 opens: no current, out low.')
c.note('Every gate and switch outside the signal path at L 0.5: a 0.15 um pfet leaks about 170 nA/um at ff, 125 C')
BW, BL = 2, 2
c.mos(N, 'MB0', 'ibias', 'ibias', 'vss', 'vss', BW, BL, c='bias diode, unit W 2 L 2, 2 uA PTAT from the core')
for k in range(NT):
    c.mos(N, 'MT%d' % (k + 1), 'tail', 'ibias', 'vss', 'vss', BW, BL, c=('tail unit 1 of %d: %d x 2 uA' % (NT, NT)) if k == 0 else '')
c.mos(NL, 'M1', 'd1', 'inn', 'tail', 'vss', TW, TL, c='input pair, lvt, W 24 L 0.5: deep weak inversion, low V_GS keeps the tail in saturation at V_EB 0.45 V, 125 C')
c.mos(NL, 'M2', 'd2', 'inp', 'tail', 'vss', TW, TL, c='input pair, lvt: ramp side (mirror output side, so nothing starves while the ramp is low)')
c.mos(PL, 'M3', 'd1', 'd1', 'vdd', 'vdd', LW, LLD, c='mirror load diode, lvt for headroom at 1.62 V, -40 C; L 1 so M5 copies it without DIBL offset')
c.mos(PL, 'M4', 'd2', 'd1', 'vdd', 'vdd', LW, LLD, c='mirror load output')
c.mos(PL, 'M3H', 'd1', 'd1', 'hs', 'vdd', 0.42, 2 * LLD, c='hysteresis unit beside M3: W/L 1/10 of M3, about 4 mV')
c.mos(P, 'MHS', 'hs', 'o2b', 'vdd', 'vdd', 0.42, 0.15, c='hysteresis switch, on while out is high')
c.mos(PL, 'M5', 'o2', 'd2', 's5', 'vdd', M5W, LLD, c='second stage: 2/3 of M3 at equal L, sources the 1-unit sink at balance: zero offset')
c.mos(P, 'MS5', 's5', 'pd', 'vdd', 'vdd', 2, 0.5, c='power-down switch stacked on M5: cuts its lvt leakage at 125 C')
c.mos(N, 'M6', 'o2', 'ibias', 'vss', 'vss', BW, BL, c='second-stage sink, 1 unit: 2 uA')
c.mos(P, 'MOP1', 'o2b', 'o2', 'vdd', 'vdd', 0.42, 0.15, c='first output inverter: small, light load on o2 for speed')
c.mos(N, 'MON1', 'o2b', 'o2', 'vss', 'vss', 0.42, 0.15)
c.mos(P, 'MOP2', 'out', 'o2b', 'vdd', 'vdd', 0.84, 0.35, c='second output inverter: drives the latch, L 0.35 for leakage')
c.mos(N, 'MON2', 'out', 'o2b', 'vss', 'vss', 0.42, 0.35)
c.mos(P, 'MIP', 'pdb', 'pd', 'vdd', 'vdd', 0.42, 0.5, c='pd inverter, long L for low leakage')
c.mos(N, 'MIN', 'pdb', 'pd', 'vss', 'vss', 0.42, 0.5, c='pd inverter')
c.mos(N, 'MPB', 'ibias', 'pd', 'vss', 'vss', 0.42, 0.5, c='power-down: bias gates to vss')
c.mos(P, 'MPL', 'd1', 'pdb', 'vdd', 'vdd', 0.42, 0.5, c='power-down: mirror gates to vdd')
c.mos(P, 'MPO', 'd2', 'pdb', 'vdd', 'vdd', 0.42, 0.5, c='power-down: d2 high, M5 off')
c.mos(N, 'MPN', 'o2', 'pd', 'vss', 'vss', 0.42, 0.5, c='power-down: o2 low, out low (a defined level, no crowbar)')
c.write(OUT, GENERATOR)

# ---------------------------------------------------------------- latch
l = Cell('arits_latch', [('vdd', 'inout'), ('vss', 'inout'), ('run', 'in'), ('pd', 'out'), ('set_a', 'in'),
                         ('set_b', 'in'), ('rdy', 'in'), ('rst_a', 'out'), ('rst_b', 'out'), ('osc', 'out')],
          'arits_latch: SR latch of NOR gates, ready gating, reset drivers, osc buffer, power-down buffer')
l.note('q high: ramp A runs (osc high). set_a clears q, set_b sets it. rdyb = NOT(rdy AND run) forces q high')
l.note('(A next) and holds both ramps in reset with osc low; rdy rising releases ramp A: the rising osc edge of period 1')
l.note('rst_a = NAND(q, rdyi), rst_b = NAND(qb, rdyi), osc = NOT rst_a. pd = NOT run, three stages for about 20 gate loads')
l.note('Logic at L 0.25 for low leakage at ff 125 C; gate delays stay under 1 ns')
LL = 0.25


def inv(name, a, y, wn=0.42, wp=0.84, L=LL, cmt=''):
    l.mos(P, 'MP' + name, y, a, 'vdd', 'vdd', wp, L, c=cmt)
    l.mos(N, 'MN' + name, y, a, 'vss', 'vss', wn, L, c=cmt and 'inverter')


def nand2(name, a, b, y, wn=0.84, wp=0.84, cmt=''):
    l.mos(P, 'MP%sA' % name, y, a, 'vdd', 'vdd', wp, LL, c=cmt)
    l.mos(P, 'MP%sB' % name, y, b, 'vdd', 'vdd', wp, LL)
    l.mos(N, 'MN%sA' % name, y, a, 'x' + name, 'vss', wn, LL)
    l.mos(N, 'MN%sB' % name, 'x' + name, b, 'vss', 'vss', wn, LL)


def nor(name, ins, y, wn=0.42, wp=1.26, cmt=''):
    node = 'vdd'
    for k, a in enumerate(ins):
        nxt = y if k == len(ins) - 1 else 'y%s%d' % (name, k)
        l.mos(P, 'MP%s%d' % (name, k), nxt, a, node, 'vdd', wp, LL, c=cmt if k == 0 else '')
        node = nxt
    for k, a in enumerate(ins):
        l.mos(N, 'MN%s%d' % (name, k), y, a, 'vss', 'vss', wn, LL)


inv('1', 'run', 'runb', cmt='run input, small: 1 kOhm source')
inv('2', 'runb', 'runi', wn=0.84, wp=1.68, cmt='run buffered')
inv('3', 'runi', 'pd', wn=2.0, wp=4.0, cmt='pd driver: about 20 gates, 100 fF, under 1 ns')
nand2('R', 'rdy', 'runi', 'rdyb', cmt='rdyb = NOT(rdy AND run)')
inv('4', 'rdyb', 'rdyi', cmt='rdyi')
nor('Q', ['set_a', 'qb'], 'q', cmt='q = NOR(set_a, qb)')
nor('B', ['set_b', 'rdyb', 'q'], 'qb', wp=1.68, cmt='qb = NOR(set_b, rdyb, q): rdyb forces A next')
nand2('A', 'q', 'rdyi', 'rst_a', wn=1.0, wp=1.0, cmt='rst_a driver: reset switch A and the osc buffer')
nand2('BB', 'qb', 'rdyi', 'rst_b', wn=1.0, wp=1.0, cmt='rst_b driver: reset switch B')
inv('5', 'rst_a', 'osc', wn=0.84, wp=1.68, cmt='osc buffer: 10 fF and wire')
l.write(OUT, GENERATOR)
