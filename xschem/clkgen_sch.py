import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet

s = Sheet('clkgen_sch.py')
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'p1'), ('ipin', 'p2'), ('ipin', 'run'),
         ('opin', 'p1e'), ('opin', 'p1e_b'), ('opin', 'p1d'), ('opin', 'p1d_b'), ('opin', 'p2l'), ('opin', 'p2l_b'),
         ('opin', 'c1'), ('opin', 'c1_b'), ('opin', 'c2'), ('opin', 'c2_b')]
for k, (kind, net) in enumerate(ports):
    s.pin(kind, -400, -900 + 30 * k, net)

L = 0.13
cursor = {'x': 0, 'y': 0}

def place(count):
    x, y = cursor['x'], cursor['y']
    cursor['x'] += 300 * count
    return x, y

def row(y, title):
    cursor['x'], cursor['y'] = 0, y
    if title:
        s.text(-20, y - 90, title)

def inv(name, a, out, wn=1.0, wp=2.0, l=L, note=''):
    x, y = place(2)
    s.nmos('M%s_n' % name, x, y, out, a, 'vss', 'vss', wn, l, note)
    s.pmos('M%s_p' % name, x + 300, y, 'vdd', a, out, 'vdd', wp, l)

def tg(name, a, out, wn=1.0, wp=2.0, note=''):
    x, y = place(2)
    s.nmos('M%s_n' % name, x, y, a, 'vdd', out, 'vss', wn, L, note)
    s.pmos('M%s_p' % name, x + 300, y, a, 'vss', out, 'vdd', wp, L)

def nand(name, inputs, out, wn, wp, note=''):
    x, y = place(2 * len(inputs))
    chain = [out] + ['%s_stack%d' % (name, k) for k in range(1, len(inputs))] + ['vss']
    for k, a in enumerate(inputs):
        s.nmos('M%s_n%d' % (name, k + 1), x + 300 * k, y, chain[k], a, chain[k + 1], 'vss', wn, L,
               note if k == 0 else '')
    for k, a in enumerate(inputs):
        s.pmos('M%s_p%d' % (name, k + 1), x + 300 * (len(inputs) + k), y, 'vdd', a, out, 'vdd', wp, L)

def nor(name, inputs, out, wn, wp, note=''):
    x, y = place(2 * len(inputs))
    chain = ['vdd'] + ['%s_stack%d' % (name, k) for k in range(1, len(inputs))] + [out]
    for k, a in enumerate(inputs):
        s.nmos('M%s_n%d' % (name, k + 1), x + 300 * k, y, out, a, 'vss', 'vss', wn, L, note if k == 0 else '')
    for k, a in enumerate(inputs):
        s.pmos('M%s_p%d' % (name, k + 1), x + 300 * (len(inputs) + k), y, chain[k], a, chain[k + 1], 'vdd', wp, L)

def outputs(tag, drive_b, wn, wp, note):
    # the pass gate stands in for the extra inverter, so x and x_b cross together
    tg(tag + '_match', drive_b, tag + '_true', note='delay match for the one-inverter path' if tag == 'p1e' else '')
    inv(tag + '_out', tag + '_true', tag, wn, wp, note=note)
    inv(tag + '_split', drive_b, tag + '_comp')
    inv(tag + '_out_b', tag + '_comp', tag + '_b', wn, wp)

row(-600, 'run inversion')
inv('run', 'run', 'run_b')

row(-300, 'early phase, p1 or not run')
nor('p1e_gate', ['p1', 'run_b'], 'p1e_drive', 1.0, 3.0, 'p1 falling is the sampling instant')
outputs('p1e', 'p1e_drive', 2.0, 4.0, 'top-plate switches and the output short')

row(100, 'delayed phase, p1 delayed and run')
inv('delay1', 'p1', 'delay1', 0.5, 1.0, 0.5, 'long devices, p1d falls 200 ps after p1e at ff_cold')
inv('delay2', 'delay1', 'p1_late', 0.5, 1.0, 0.5)
nand('p1d_gate', ['p1_late', 'run'], 'p1d_drive', 2.0, 2.0)
outputs('p1d', 'p1d_drive', 2.0, 4.0, 'input gates')

row(500, 'hold phase, p2 and not p1d and run')
nand('p2l_gate', ['p2', 'p1d_b', 'run'], 'p2l_drive', 3.0, 2.0, 'p2 enters at the top of the stack')
outputs('p2l', 'p2l_drive', 2.0, 4.0, 'flip-around gates')

row(900, 'cmfb phases, never gated by run')
inv('c1_in', 'p1', 'c1_drive')
outputs('c1', 'c1_drive', 1.0, 2.0, 'four small cmfb switches')
row(1200, '')
inv('c2_in', 'p2', 'c2_drive')
outputs('c2', 'c2_drive', 1.0, 2.0, '')

row(1600, 'wire loads')
for k, net in enumerate(['p1e', 'p1e_b', 'p1d', 'p1d_b', 'p2l', 'p2l_b', 'c1', 'c1_b', 'c2', 'c2_b']):
    s.wire_cap('Cw_' + net, 150 * k, 1600, net, '10f', 'route to the switches' if k == 0 else '')

s.write('clkgen')
