import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet

PASS_N = 6.0
PASS_P = 3.0
BOOT_CAP = 10.0
TOP_W = 2.0

s = Sheet('sampler_sch.py')
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vinp'), ('ipin', 'vinn'), ('iopin', 'xp'), ('iopin', 'xn'),
         ('iopin', 'voutp'), ('iopin', 'voutn'), ('ipin', 'vcm_in'), ('ipin', 'p1e'), ('ipin', 'p1e_b'),
         ('ipin', 'p1d'), ('ipin', 'p1d_b'), ('ipin', 'p2l'), ('ipin', 'p2l_b')]
for k, (kind, net) in enumerate(ports):
    s.pin(kind, -400, -900 + 30 * k, net)

s.text(-20, -700, 'sampling capacitors')
s.cmim('Cxn', 0, -600, 'xn', 'botp', 18.2, 18.2, '0.50 pF, vinp in p1d, voutp in p2l')
s.cmim('Cxp', 300, -600, 'xp', 'botn', 18.2, 18.2, '0.50 pF, vinn in p1d, voutn in p2l')

s.text(580, -700, 'top-plate switches')
s.nmos('Mtop_xn', 600, -600, 'xn', 'p1e', 'vcm_in', 'vss', TOP_W, 0.13,
       'passes vcm_in only, 1 kohm at ss_cold, tracking tau 0.7 ns')
s.nmos('Mtop_xp', 900, -600, 'xp', 'p1e', 'vcm_in', 'vss', TOP_W, 0.13)

s.text(1180, -700, 'wire loads')
for k, (net, value) in enumerate([('xp', '5f'), ('xn', '5f'), ('botp', '10f'), ('botn', '10f'),
                                  ('voutp', '10f'), ('voutn', '10f')]):
    s.wire_cap('Cw_' + net, 1200 + 150 * k, -600, net, value,
               'includes the MIM bottom-plate parasitic' if net == 'botp' else '')

def boosted_gate(tag, y, a, b, on, on_b, title):
    # a is the tracked side: the bootstrap capacitor bottom follows it
    gate = 'boot_' + tag
    top = 'cap_top_' + tag
    bottom = 'cap_bottom_' + tag
    pgate = 'pgate_' + tag
    mid = 'pulldown_' + tag
    first = tag == 'inp'
    s.text(-20, y - 90, title)
    s.nmos('Mnpass_' + tag, 0, y, a, gate, b, 'vss', PASS_N, 0.13,
           'gate held 0.87 vdd above the signal, so minimum length, 158 to 177 ohm at ss_cold' if first else '')
    s.pmos('Mppass_' + tag, 300, y, b, on_b, a, 'vdd', PASS_P, 0.13,
           'offsets the body effect at the top' if first else '')
    s.cmim('Cboot_' + tag, 600, y, top, bottom, BOOT_CAP, BOOT_CAP,
           '150 fF, about 7x the load on the boosted gate' if first else '')
    s.nmos('Mtrack_' + tag, 900, y, bottom, gate, a, 'vss', 1.0, 0.13)
    s.nmos('Mreset_' + tag, 1200, y, bottom, on_b, 'vss', 'vss', 1.0, 0.13)
    s.pmos('Mcharge_' + tag, 0, y + 200, top, gate, 'vdd', top, 1.0, 0.13,
           'well on the boosted node' if first else '')
    s.pmos('Mboost_' + tag, 300, y + 200, top, pgate, gate, top, 2.0, 0.13,
           'well on the boosted node' if first else '')
    s.nmos('Mcascode_' + tag, 600, y + 200, gate, 'vdd', mid, 'vss', 1.0, 0.13,
           'keeps the pull-down within vdd' if first else '')
    s.nmos('Mpulldown_' + tag, 900, y + 200, mid, on_b, 'vss', 'vss', 1.0, 0.13)
    s.nmos('Mfollow_' + tag, 1200, y + 200, pgate, gate, bottom, 'vss', 0.5, 0.13)
    s.nmos('Mstart_' + tag, 0, y + 400, pgate, on, bottom, 'vss', 0.5, 0.13,
           'turns Mboost on while the capacitor bottom is low' if first else '')
    s.pmos('Mrelease_' + tag, 300, y + 400, 'vdd', on, pgate, 'vdd', 0.5, 0.13)

boosted_gate('inp', -100, 'vinp', 'botp', 'p1d', 'p1d_b', 'input gate, vinp side, NMOS gate boosted')
boosted_gate('inn', 500, 'vinn', 'botn', 'p1d', 'p1d_b', 'input gate, vinn side')
boosted_gate('flipp', 1100, 'voutp', 'botp', 'p2l', 'p2l_b', 'flip-around gate, voutp side')
boosted_gate('flipn', 1700, 'voutn', 'botn', 'p2l', 'p2l_b', 'flip-around gate, voutn side')
boosted_gate('short', 2300, 'voutp', 'voutn', 'p1e', 'p1e_b', 'output short')

s.write('sampler')
