# writer for the typed-out xschem schematics
import os
FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'

def um(x):
    return ('%.4f' % x).rstrip('0').rstrip('.')

class Sheet:
    def __init__(self, generator):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                      'T {typed out by xschem/%s} -400 -1000 0 0 0.3 0.3 {}' % generator]
        self.nlab = 0
        self.npin = 0

    def pin(self, kind, x, y, net):
        self.npin += 1
        self.lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y, self.npin, net))

    def lab(self, x, y, net, right):
        self.nlab += 1
        flip = '0 1' if right else '0 0'
        self.lines.append('C {lab_pin.sym} %d %d %s {name=l%d lab=%s}' % (x, y, flip, self.nlab, net))

    def text(self, x, y, words):
        self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (words, x, y))

    def mos(self, kind, name, x, y, top, gate, bottom, bulk, w, l, note, ng=1):
        # top/bottom: drain/source for nmos, source/drain for pmos
        area, perim = junction(w, ng)
        self.lines.append('C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=sg13_lv_%s spiceprefix=X %s as=%sp ad=%sp ps=%su pd=%su}'
                          % (kind, x, y, name, um(l), um(w), ng, kind, FMT, area[0], area[1], perim[0], perim[1]))
        self.lab(x - 20, y, gate, False)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x + 20, y + 30, bottom, True)
        self.lab(x + 20, y, bulk, True)
        if note:
            self.text(x - 20, y + 45, note)

    def nmos(self, name, x, y, d, g, s, b, w, l, note='', ng=1):
        self.mos('nmos', name, x, y, d, g, s, b, w, l, note, ng)

    def pmos(self, name, x, y, s, g, d, b, w, l, note='', ng=1):
        self.mos('pmos', name, x, y, s, g, d, b, w, l, note, ng)

    def cmim(self, name, x, y, top, bottom, w, l, note=''):
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 spiceprefix=X}' % (x, y, name, um(w), um(l)))
        self.lab(x, y - 30, top, False)
        self.lab(x, y + 30, bottom, False)
        if note:
            self.text(x + 20, y + 45, note)

    def wire_cap(self, name, x, y, net, value, note=''):
        self.lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="wire load"}' % (x, y, name, value))
        self.lab(x, y - 30, net, False)
        self.lab(x, y + 30, 'vss', False)
        if note:
            self.text(x + 20, y + 45, note)

    def write(self, cell):
        path = os.path.join(os.path.dirname(os.path.abspath(__file__)), cell + '.sch')
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines) + '\n')

def junction(w, ng):
    d = 0.34
    if ng == 1:
        a = um(d * w)
        p = um(2 * (w + d))
        return (a, a), (p, p)
    wf = w / ng
    drains = ng // 2
    sources = ng // 2 + 1
    ad = um(drains * d * wf)
    asrc = um(sources * d * wf)
    pd = um(drains * 2 * (wf + d))
    psrc = um(sources * 2 * (wf + d) - 2 * wf)
    return (asrc, ad), (psrc, pd)
