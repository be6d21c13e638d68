import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'in_p'), ('ipin', 'in_n'),
         ('opin', 'out_p'), ('opin', 'out_n'), ('ipin', 'sense_p'), ('ipin', 'sense_n'),
         ('ipin', 'vbn'), ('ipin', 'vbnc'), ('ipin', 'vbp'), ('ipin', 'vbpc')]

# name, type, drain, gate, source, bulk, w (um), l (um), fingers, note
BOOST_AN = [
 ('MT1','pmos','t1','vbp','vdd','vdd', 50, 0.5, 10, 'tail, 5 x P1, 50 uA'),
 ('MT2','pmos','tail','vbpc','t1','vdd', 80, 0.2, 10, 'tail cascode, 10 x PC width at half density, more room for MT1'),
 ('MIp','pmos','fp','in_p','tail','vdd', 24, 0.2, 4, '25 uA, gm/Id 18, 0.45 mS for 320 MHz on 0.17 pF. L 0.2 for fold-node gain, longer costs phase'),
 ('MIn','pmos','fn','in_n','tail','vdd', 24, 0.2, 4, 'as MIp'),
 ('MSp','nmos','fp','vbn','vss','vss', 14.8, 1, 4, 'fold sink, 3.7 x N1, 37 uA'),
 ('MSn','nmos','fn','vbn','vss','vss', 14.8, 1, 4, 'as MSp'),
 ('MCp','nmos','out_p','vbnc','fp','vss', 12, 0.25, 2, '12 uA at 1 uA/um. short for the fold pole, source lands where NC puts N1'),
 ('MCn','nmos','out_n','vbnc','fn','vss', 12, 0.25, 2, 'as MCp'),
 ('MLp','pmos','out_p','vbpc','up','vdd', 24, 0.2, 4, 'load cascode at 0.4 of PC density, lifts up for 50 mV on MFp, MAp'),
 ('MLn','pmos','out_n','vbpc','un','vdd', 24, 0.2, 4, 'as MLp'),
 ('MFp','pmos','up','vbp','vdd','vdd', 4, 0.5, 1, 'fixed part of the load, 0.4 x P1'),
 ('MFn','pmos','un','vbp','vdd','vdd', 4, 0.5, 1, 'as MFp'),
 ('MAp','pmos','up','cmb','vdd','vdd', 7.2, 0.5, 2, 'cmfb part, 0.72 x MDb, sized for zero cm error at tt'),
 ('MAn','pmos','un','cmb','vdd','vdd', 7.2, 0.5, 2, 'as MAp'),
 ('MKp','nmos','cmtp','vbn','vss','vss', 4, 1, 1, 'cmfb tail, N1, 10 uA'),
 ('MKn','nmos','cmtn','vbn','vss','vss', 4, 1, 1, 'as MKp'),
 ('MEp','nmos','cma','sense_p','cmtp','vss', 4, 0.5, 1, 'senses out_p. L 0.5 for a low threshold, MKp keeps 40 mV at ss_cold'),
 ('MRp','nmos','cmb','vbnc','cmtp','vss', 4, 0.5, 1, 'reference side'),
 ('MRn','nmos','cmb','vbnc','cmtn','vss', 4, 0.5, 1, 'reference side'),
 ('MEn','nmos','cma','sense_n','cmtn','vss', 4, 0.5, 1, 'senses out_n'),
 ('MDa','pmos','cma','cma','vdd','vdd', 10, 0.5, 2, 'dummy diode, keeps the sense pairs balanced'),
 ('MDb','pmos','cmb','cmb','vdd','vdd', 10, 0.5, 2, 'cmfb diode, 10 uA at balance'),
]

BOOST_AP = [
 ('MT1','nmos','t1','vbn','vss','vss', 16, 1, 4, 'tail, 4 x N1, 40 uA'),
 ('MT2','nmos','tail','vbnc','t1','vss', 32, 0.5, 4, 'tail cascode, 8 x NC at half density for room on MT1'),
 ('MIp','nmos','fp','in_p','tail','vss', 16, 0.2, 4, '20 uA, gm/Id 17, 0.34 mS for 330 MHz on 0.12 pF'),
 ('MIn','nmos','fn','in_n','tail','vss', 16, 0.2, 4, 'as MIp'),
 ('MSp','pmos','fp','vbp','vdd','vdd', 32, 0.5, 4, 'fold source, 3.2 x P1, 32 uA'),
 ('MSn','pmos','fn','vbp','vdd','vdd', 32, 0.5, 4, 'as MSp'),
 ('MCp','pmos','out_p','vbpc','fp','vdd', 9.6, 0.2, 2, 'fold cascode, 1.2 x PC, 12 uA'),
 ('MCn','pmos','out_n','vbpc','fn','vdd', 9.6, 0.2, 2, 'as MCp'),
 ('MLp','nmos','out_p','vbnc','up','vss', 9.6, 0.5, 2, 'output cascode at half NC density. out sits near 0.44 V at ss, this splits the room between MLp and MFp'),
 ('MLn','nmos','out_n','vbnc','un','vss', 9.6, 0.5, 2, 'as MLp'),
 ('MFp','nmos','up','vbn','vss','vss', 1.6, 1, 1, 'fixed part of the sink, 0.4 x N1'),
 ('MFn','nmos','un','vbn','vss','vss', 1.6, 1, 1, 'as MFp'),
 ('MAp','nmos','up','cmb','vss','vss', 4.16, 1, 2, 'cmfb part, 1.04 x MDb. oversized because its Vds is low against the diode'),
 ('MAn','nmos','un','cmb','vss','vss', 4.16, 1, 2, 'as MAp'),
 ('MKp','pmos','cmtp','vbp','vdd','vdd', 10, 0.5, 2, 'cmfb tail, P1, 10 uA'),
 ('MKn','pmos','cmtn','vbp','vdd','vdd', 10, 0.5, 2, 'as MKp'),
 ('MEp','pmos','cma','sense_p','cmtp','vdd', 16, 0.5, 2, 'senses out_p. wide for a small Vsg, MKp keeps 60 mV at ff_cold'),
 ('MRp','pmos','cmb','vbpc','cmtp','vdd', 16, 0.5, 2, 'reference side'),
 ('MRn','pmos','cmb','vbpc','cmtn','vdd', 16, 0.5, 2, 'reference side'),
 ('MEn','pmos','cma','sense_n','cmtn','vdd', 16, 0.5, 2, 'senses out_n'),
 ('MDa','nmos','cma','cma','vss','vss', 4, 1, 1, 'dummy diode, keeps the sense pairs balanced'),
 ('MDb','nmos','cmb','cmb','vss','vss', 4, 1, 1, 'cmfb diode, 10 uA at balance'),
]

WIRE_LOADS = [('out_p', '5f', 'estimate, runs to the cascode gate'), ('out_n', '5f', ''),
              ('fp', '2f', ''), ('fn', '2f', '')]

for cell, devices in (('boost_an', BOOST_AN), ('boost_ap', BOOST_AP)):
    s = Sheet('boost_sch.py')
    for i, (kind, net) in enumerate(PORTS):
        s.pin(kind, -400, -900 + 30 * i, net)
    for i, (name, kind, drain, gate, source, bulk, w, l, ng, note) in enumerate(devices):
        x, y = (i % 4) * 400, -900 + (i // 4) * 250
        top, bottom = (drain, source) if kind == 'nmos' else (source, drain)
        s.mos(kind, name, x, y, top, gate, bottom, bulk, w, l, note, ng)
    y = -900 + ((len(devices) + 3) // 4) * 250
    for i, (net, value, note) in enumerate(WIRE_LOADS):
        s.wire_cap('Cw_' + net, i * 300, y, net, value, note)
    s.write(cell)
