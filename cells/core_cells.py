#!/usr/bin/env python3
"""Core leaf cells: arits_ptat, arits_opamp, arits_startup, arits_bias, arits_vbe."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'scripts'))
from xschem_cell import Cell

OUT = os.path.dirname(os.path.abspath(__file__))
GENERATOR = 'cells/core_cells.py'

# Sizes that the benches tuned (um, or counts of units in series)
RL_PTAT = 4.55   # length of each R1 unit
W_IN, L_IN = 20, 5   # op-amp input pair
RZ_L = 110       # Miller zero resistor length
CC_W = 16        # Miller capacitor side
W6, L6 = 2, 4    # op-amp second stage
WL3 = 2          # op-amp load width
CF7 = 6          # op-amp bias filter MOS capacitor side
NRF = 5          # op-amp bias filter: triode devices in series
NW, LW = 10, 8   # start-up weak pull-up: devices in series, their length
LK, NK = 8, 3    # start-up vg kick: length, devices in series
NS = 2           # start-up sense sinks
LKB = 4          # start-up bias kick length
VC_W = 4         # cascode bias diode width
CT_W = 28        # rdy timer capacitor side
RF_L = 20        # veb filter resistor length
CF_W = 30        # veb decoupling capacitor side


def dev(kind, name, size, nets, note=''):
    return (kind, name, size, nets, note)


def write(cell, ports, devices, title):
    """One cell from a device list: (kind, name, (W, L), {pin: net}, reason)."""
    sheet = Cell(cell, ports, title)
    for kind, name, size, nets, note in devices:
        if kind == 'res':
            sheet.res(name, nets['P'], nets['M'], nets['B'], *size, c=note)
        elif kind == 'cap':
            sheet.cap(name, nets['P'], nets['M'], *size, c=note)
        elif kind.startswith('pnp'):
            sheet.pnp(kind, name, nets['C'], nets['B'], nets['E'], c=note)
        else:
            sheet.mos(kind, name, nets['D'], nets['G'], nets['S'], nets['B'], *size, c=note)
    sheet.write(OUT, GENERATOR)


N='nfet_01v8'; NL='nfet_01v8_lvt'; P='pfet_01v8'; PL='pfet_01v8_lvt'; Q='pnp_05v5_W3p40L3p40'
def inv_pd():
    return [dev(P,'MI1',(0.42,0.5),dict(D='pdb',G='pd',S='vdd',B='vdd'),'pd inverter'),
            dev(N,'MI2',(0.42,0.5),dict(D='pdb',G='pd',S='vss',B='vss'),'pd inverter')]
def copy(nm, out, wm, lm, wc, lc, note):
    return [dev(PL,'MM'+nm,(wm,lm),dict(D='s'+nm,G='vg',S='vdd',B='vdd'),note+' (mirror, long L)'),
            dev(PL,'MC'+nm,(wc,lc),dict(D=out,G='vc',S='s'+nm,B='vdd'),'cascode on vc')]

# ---------------- arits_ptat
R1W, R1L, R1N = 0.35, RL_PTAT, 5
d = []
d += [dev(PL,'MA1',(1,2),dict(D='sa',G='vg',S='vdd',B='vdd'),'mirror A unit 1 of 2, 1 uA, lvt: V_SG 0.73 V (tt) to 0.9 V (ss, -40 C) leaves cascode headroom at 1.62 V'),
      dev(PL,'MA2',(1,2),dict(D='sa',G='vg',S='vdd',B='vdd'),'mirror A unit 2 of 2: the copies in arits_bias are this same unit, so their ratio holds as V_DS follows vdd'),
      dev(PL,'MB1',(1,2),dict(D='sb',G='vg',S='vdd',B='vdd'),'mirror B unit 1 of 2'),
      dev(PL,'MB2',(1,2),dict(D='sb',G='vg',S='vdd',B='vdd'),'mirror B unit 2 of 2'),
      dev(PL,'MCA1',(1,1),dict(D='va',G='vc',S='sa',B='vdd'),'cascode A unit 1 of 2: equal mirror V_DS in both branches'),
      dev(PL,'MCA2',(1,1),dict(D='va',G='vc',S='sa',B='vdd'),'cascode A unit 2 of 2, the copies\' cascode unit'),
      dev(PL,'MCB1',(1,1),dict(D='vb',G='vc',S='sb',B='vdd'),'cascode B unit 1 of 2'),
      dev(PL,'MCB2',(1,1),dict(D='vb',G='vc',S='sb',B='vdd'),'cascode B unit 2 of 2')]
d += [dev(Q,'Q1',None,dict(C='vss',B='vss',E='va'),'Q1 x1, 2 uA')]
for i in range(8):
    d += [dev(Q,'Q2%s'%'abcdefgh'[i],None,dict(C='vss',B='vss',E='qe'),'Q2 unit %d of 8'%(i+1))]
nets = ['vb'] + ['r%d'%i for i in range(1,R1N)] + ['qe']
for i in range(R1N):
    d += [dev('res','R1%s'%'abcdefgh'[i],(R1W,R1L),dict(P=nets[i],M=nets[i+1],B='vss'),'R1 unit %d of %d, R1 about 27 kOhm in all: 2 uA at tt, 27 C'%(i+1,R1N))]
d += [dev(N,'MPA',(0.42,1),dict(D='va',G='pd',S='vss',B='vss'),'va to vss in power-down'),
      dev(N,'MPB',(0.42,1),dict(D='vb',G='pd',S='vss',B='vss'),'vb to vss in power-down'),
      dev(N,'MPQ',(0.42,1),dict(D='qe',G='pd',S='vss',B='vss'),'Q2 emitter to vss in power-down')]
write('arits_ptat',[('vdd','inout'),('vss','inout'),('pd','in'),('vg','in'),('va','out'),('vb','out'),('vc','in')],d, 'arits_ptat: delta-V_EB PTAT core, Q1 x1 and Q2 x8 with R1, cascoded PMOS mirror on vg')

# ---------------- arits_opamp
d = inv_pd()
d += [dev(N,'MB1',(4,4),dict(D='ibias',G='ibias',S='vss',B='vss'),'bias diode, 1 uA from ibias'),
      dev(N,'MT',(4,4),dict(D='tail',G='ibias',S='vss',B='vss'),'tail 1 uA, low V_DSsat for 0.45 V common mode; unfiltered, so the first stage wakes at once'),
      dev(NL,'M1',(W_IN,L_IN),dict(D='n0',G='inn',S='tail',B='vss'),'input pair, lvt for 0.45 V common mode, large area for sigma(Vos)'),
      dev(NL,'M2',(W_IN,L_IN),dict(D='n1',G='inp',S='tail',B='vss'),'input pair'),
      dev(PL,'M3A',(WL3,8),dict(D='n0a',G='n0',S='vdd',B='vdd'),'lvt load, upper half of an L = 16 device: strong inversion, so its mismatch counts little at the input'),
      dev(PL,'M3B',(WL3,8),dict(D='n0',G='n0',S='n0a',B='vdd'),'lvt load, lower half'),
      dev(PL,'M4A',(WL3,8),dict(D='n1a',G='n0',S='vdd',B='vdd'),'lvt load, upper half'),
      dev(PL,'M4B',(WL3,8),dict(D='n1',G='n0',S='n1a',B='vdd'),'lvt load, lower half'),
      dev(PL,'M6',(W6,L6),dict(D='out',G='n1',S='vdd',B='vdd'),'second stage 2 uA: current density of M4 (small systematic offset), short L for a far second pole'),
      dev(N,'M7A',(4,4),dict(D='out',G='m7g',S='vss',B='vss'),'second-stage sink unit 1 of 2 (2 uA)'),
      dev(N,'M7B',(4,4),dict(D='out',G='m7g',S='vss',B='vss'),'second-stage sink unit 2 of 2'),
      ]
fn = ['ibias'] + ['mf%d'%i for i in range(1,NRF)] + ['m7g']
for i in range(NRF):
    d += [dev(N,'MRF%d'%(i+1),(0.42,8),dict(D=fn[i],G='pdb',S=fn[i+1],B='vss'),'filter R (triode), %d of %d: ibias follows vg, and a fast path from ibias to out is positive feedback'%(i+1,NRF))]
d += [
      dev(N,'MCF',(CF7,CF7),dict(D='vss',G='m7g',S='vss',B='vss'),'filter C (MOS): with the filter R keeps the ibias-to-M7 path (positive feedback) out of the crossover region'),
      dev(N,'MP6',(0.42,1),dict(D='m7g',G='pd',S='vss',B='vss'),'m7g to vss in power-down'),
      dev('res','RZ',(0.35,RZ_L),dict(P='out',M='nz',B='vss'),'Miller zero resistor, about 120 kOhm: PM 63 to 80 deg in the core loop (loop bench, ff to ss)'),
      dev('cap','CC',(CC_W,CC_W),dict(P='n1',M='nz'),'Miller capacitor, about 0.5 pF: loop crossover near 1 MHz, settling in 2.4 us at tt'),
      dev(P,'MP1',(0.42,0.5),dict(D='out',G='pdb',S='vdd',B='vdd'),'out (vg) to vdd in power-down'),
      dev(P,'MP2',(0.42,0.5),dict(D='n1',G='pdb',S='vdd',B='vdd'),'n1 to vdd in power-down (M6 off); n0 is left on its diode: precharged to vdd it held M4 off for microseconds at wake'),
      dev(N,'MP4',(0.42,1),dict(D='ibias',G='pd',S='vss',B='vss'),'ibias to vss in power-down'),
      dev(N,'MP5',(0.42,1),dict(D='tail',G='pd',S='vss',B='vss'),'tail to vss in power-down')]
write('arits_opamp',[('vdd','inout'),('vss','inout'),('pd','in'),('ibias','in'),('inp','in'),('inn','in'),('out','out')],d, 'arits_opamp: two-stage Miller op-amp of the core loop, lvt NMOS pair, biased from a core copy')

# ---------------- arits_startup
d = inv_pd()
d += [dev(N,'MD',(1,4),dict(D='icopy',G='icopy',S='vss',B='vss'),'diode on the core copy (0.25 uA)'),
      ]
for i in range(NS):
    d += [dev(N,'MS%d'%(i+1),(1,4),dict(D='sn',G='icopy',S='vss',B='vss'),'sense sink %d of %d: NS x icopy against the weak pull-up (about 0.12 uA)'%(i+1,NS))]
d += [

      ]
wn = ['vdd'] + ['w%d'%i for i in range(1,NW)] + ['wb']
for i in range(NW):
    d += [dev(P,'MW%d'%(i+1),(0.42,LW),dict(S=wn[i],D=wn[i+1],G='vss',B='vdd'),'weak pull-up, stack %d of %d: about 0.12 uA, gate on vss'%(i+1,NW))]
d += [dev(P,'MWC',(0.42,0.5),dict(S='wb',D='sn',G='vss',B='vdd'),'cascode: hides the stack capacitance from sn, so the kick lets go fast'),
      dev(P,'MKB',(0.42,LKB),dict(S='kbs',G='snb',D='kb',B='vdd'),'bias kick: about 2 uA into the op-amp bias (kb), so the op-amp itself pulls vg down'),
      dev(P,'MKB2',(0.42,1),dict(S='vdd',G='pd',D='kbs',B='vdd'),'bias kick off in power-down'),
      dev(N,'MPI',(0.42,1),dict(D='icopy',G='pd',S='vss',B='vss'),'icopy to vss in power-down'),
      dev(P,'MV1',(0.42,1),dict(D='snb',G='sn',S='vdd',B='vdd'),'inverter pair: a clean on/off kick'),
      dev(N,'MV2',(0.42,1),dict(D='snb',G='sn',S='vss',B='vss'),'inverter pair'),
      dev(P,'MV3',(0.42,1),dict(D='kg',G='snb',S='vdd',B='vdd'),'inverter pair'),
      dev(N,'MV4',(0.42,1),dict(D='kg',G='snb',S='vss',B='vss'),'inverter pair'),
      ]
kn = ['vg'] + ['k%d'%i for i in range(2,NK+1)] + ['k1']
for i in range(NK):
    d += [dev(N,'MK%s'%'abcdefgh'[i],(0.42,LK),dict(D=kn[i],G='kg',S=kn[i+1],B='vss'),'vg kick stack %d of %d: about 1.8 uA in all, gentle, so it does not wind the op-amp up'%(i+1,NK))]
d += [
      dev(N,'MK2',(0.42,LK),dict(D='k1',G='pdb',S='vss',B='vss'),'kick stack, off in power-down')]
write('arits_startup',[('vdd','inout'),('vss','inout'),('pd','in'),('vg','inout'),('icopy','in'),('kb','out')],d, 'arits_startup: pulls vg down and kicks the op-amp bias while the core copy is low')

# ---------------- arits_bias
d = inv_pd()
d += copy('th1','ith',1,2,1,1,'ith unit 1 of 2, 1 uA')
d += copy('th2','ith',1,2,1,1,'ith unit 2 of 2: two core units, so ith stays the core current at any vdd')
d += copy('a','ia',1,2,1,1,'ia 1 uA, one core unit: another width drifts in ratio as the mirror V_DS follows vdd')
d += copy('b','ib',1,2,1,1,'ib 1 uA, one core unit')
d += copy('op','iop',1,2,1,1,'iop 1 uA')
d += copy('ca','icmpa',2,2,2,1,'icmpa 2 uA')
d += copy('cb','icmpb',2,2,2,1,'icmpb 2 uA')
d += copy('cp','icopy',0.5,4,0.5,1,'icopy 0.25 uA')
d += copy('vc','vc',0.5,2,0.5,1,'cascode bias 0.5 uA')
d += [dev(NL,'MVC',(VC_W,1),dict(D='vc',G='vc',S='vcs',B='vss'),'vc = V_GS of a wide lvt diode, near V_T'),
      dev(N,'MVCS',(4,0.5),dict(D='vcs',G='pdb',S='vss',B='vss'),'diode foot, off in power-down (wide: a few mV drop)'),
      dev(P,'MPVC',(0.42,0.5),dict(D='vc',G='pdb',S='vdd',B='vdd'),'vc to vdd in power-down: every cascode off, so each off mirror is a stack of two (lvt leaks at 125 C)')]
d += copy('h','h',0.42,2,0.42,1,'veb detector pull-up about 0.4 uA, short L: a small gate on vg pays for the timer\'s copies')
d += [dev(NL,'MV',(1,2),dict(D='h',G='veb',S='vss',B='vss'),'veb detector: h low once veb is up'),
      dev(N,'MPH',(0.42,1),dict(D='h',G='pd',S='vss',B='vss'),'h to vss in power-down')]
# rdy timer: CT charges with I_t and is compared with I_r RT, so rdy comes after
# CT RT I_r / I_t: vdd drops out, and the PTAT current nearly so, as I_r and I_t are copies of
# one core current (an inverter on t switched near vdd/2 and fired early at 1.62 V, before the
# core had settled)
RT_N, RT_L = 4, 51   # timer reference resistor: units in series, length of each (um)
d += copy('t','t',0.42,8,0.42,1,'timer charge I_t 0.1 uA')
d += [dev('cap','CT',(CT_W,CT_W),dict(P='t',M='vss'),'timer capacitor, about 1.6 pF: rdy 4.5 us after run (tt), 5.0 us (ss), 3.8 us (ff), 3.9 us (ff at 1.62 V), after the 0.1 % settling at any supply'),
      dev(N,'MHT',(0.42,1),dict(D='t',G='h',S='vss',B='vss'),'holds the timer at 0 until veb is up'),
      dev(N,'MPT',(0.42,1),dict(D='t',G='pd',S='vss',B='vss'),'timer to vss in power-down')]
d += copy('r','tr',0.42,1,0.42,1,'timer reference I_r about 1 uA (tt), small gate: every copy loads vg, the core loop\'s output')
rn = ['tr'] + ['rt%d'%i for i in range(1,RT_N)] + ['vss']
for i in range(RT_N):
    d += [dev('res','RT%s'%'abcdefgh'[i],(0.35,RT_L),dict(P=rn[i],M=rn[i+1],B='vss'),'timer reference unit %d of %d, RT about 205 kOhm in all: tr 0.12 V (ss, -40 C), 0.21 V (tt) to 0.32 V (ff, 125 C), low enough for the PMOS pair'%(i+1,RT_N))]
d += copy('k','ks',0.42,2,0.42,1,'timer comparator tail about 0.4 uA, short L: a small gate on vg')
d += [dev(PL,'MK1',(1,2),dict(D='ka',G='t',S='ks',B='vdd'),'timer comparator pair, lvt PMOS: inputs at 0.12 to 0.33 V'),
      dev(PL,'MK2',(1,2),dict(D='kb',G='tr',S='ks',B='vdd'),'timer comparator pair'),
      dev(N,'MK3',(0.42,2),dict(D='ka',G='ka',S='vss',B='vss'),'comparator load diode'),
      dev(N,'MK4',(0.42,2),dict(D='kb',G='ka',S='vss',B='vss'),'comparator load mirror: kb high once t passes tr'),
      dev(N,'MPK',(0.42,1),dict(D='kb',G='pd',S='vss',B='vss'),'kb to vss in power-down')]
d += copy('r1','r1',0.42,2,0.42,1,'gain stage pull-up about 0.4 uA, short L: a small gate on vg')
d += [dev(N,'MR2',(1,0.5),dict(D='r1',G='kb',S='vss',B='vss'),'gain stage: kb swings only to the tail, so an NMOS against the 0.4 uA pull-up makes it full swing'),
      dev(P,'MPR',(0.42,0.5),dict(D='r1',G='pdb',S='vdd',B='vdd'),'r1 to vdd in power-down: rdy low'),
      dev(P,'MR3',(0.84,0.5),dict(D='rdy',G='r1',S='vdd',B='vdd'),'output inverter, L 0.5: low leakage at 125 C'),
      dev(N,'MR4',(0.42,0.5),dict(D='rdy',G='r1',S='vss',B='vss'),'output inverter, L 0.5: low leakage at 125 C')]
write('arits_bias',[('vdd','inout'),('vss','inout'),('pd','in'),('vg','in'),('veb','in'),('ith','out'),('ia','out'),('ib','out'),
      ('iop','out'),('icmpa','out'),('icmpb','out'),('icopy','out'),('rdy','out'),('vc','out')],d, 'arits_bias: cascoded PTAT copies, cascode bias vc, rdy timer')

# ---------------- arits_vbe
d = [dev(Q,'Q3',None,dict(C='vss',B='vss',E='ith'),'Q3, large emitter: lower V_EB at ss cold'),
     dev('res','RF',(0.35,RF_L),dict(P='ith',M='veb',B='vss'),'filter resistor, about 22 kOhm'),
     dev('cap','CF',(CF_W,CF_W),dict(P='veb',M='vss'),'veb decoupling against comparator kick-back, about 1.8 pF: tau about 40 ns'),
     dev(N,'MPE',(0.42,1),dict(D='ith',G='pd',S='vss',B='vss'),'ith to vss in power-down')]
write('arits_vbe',[('vdd','inout'),('vss','inout'),('pd','in'),('ith','in'),('veb','out')],d, 'arits_vbe: threshold V_EB(T) of Q3 on I_th, RC filtered')
