#!/usr/bin/env python3
"""Writes xschem text for the integrator leaves: devices placed on a grid, each pin labelled, each device with
a note giving its size and the reason for it. Used by pulsdm_integ.py."""
import sys

MOSFMT = ('nf={nf} mult={m} ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
          'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
          'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 model={model} spiceprefix=X')

class Sch:
    def __init__(self, title):
        self.lines = []
        self.n = 0
        self.col = 0
        self.row = 0
        self.title = title
        self.ports = []
        self.names = set()

    def lab(self, x, y, net, right):
        self.n += 1
        self.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, self.n, net))

    def pos(self):
        x = 600 * self.col
        y = 320 * self.row
        self.col += 1
        if self.col == 8:
            self.col = 0
            self.row += 1
        return x, y

    def note(self, x, y, text):
        text = text.replace('{', '(').replace('}', ')')
        self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (text, x - 60, y - 90))

    def mos(self, kind, name, d, g, s, b, W, L, nf=1, why='', m=1):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self.pos()
        model = kind
        sym = 'sky130_fd_pr/%s.sym' % kind
        self.note(x, y, '%s: W=%g L=%g%s. %s' % (name, W, L, (' mult=%d' % m) if m > 1 else '', why))
        self.lines.append('C {%s} %d %d 0 0 {name=%s L=%g W=%g %s}' % (sym, x, y, name, L, W, MOSFMT.format(nf=nf, model=model, m=m)))
        if kind.startswith('n'):
            top, bot = d, s
        else:
            top, bot = s, d
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)

    def nmos(self, *a, **k): self.mos('nfet_01v8', *a, **k)
    def pmos(self, *a, **k): self.mos('pfet_01v8', *a, **k)
    def nlvt(self, *a, **k): self.mos('nfet_01v8_lvt', *a, **k)
    def plvt(self, *a, **k): self.mos('pfet_01v8_lvt', *a, **k)

    def tg(self, name, a, b, gn, gp, Wn, Wp, why=''):
        """lvt transmission gate between a and b (nfet gate gn, pfet gate gp)."""
        self.nlvt(name + 'n', a, gn, b, 'VSS', Wn, 0.15, why=why)
        self.plvt(name + 'p', b, gp, a, 'VDD', Wp, 0.35, why='pfet half of %s' % name)

    def res(self, name, p, m, b, W, L, why=''):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self.pos()
        self.note(x, y, '%s: res_high_po W=%g L=%g. %s' % (name, W, L, why))
        self.lines.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1}' % (x, y, name, W, L))
        self.lab(x, y - 30, p, False)
        self.lab(x, y + 30, m, False)
        self.lab(x - 20, y, b, False)

    def mim(self, name, top, bot, W, L, why=''):
        assert name not in self.names, name
        self.names.add(name)
        x, y = self.pos()
        self.note(x, y, '%s: MIM %gx%g um. %s' % (name, W, L, why))
        self.lines.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}' % (x, y, name, W, L))
        self.lab(x, y - 30, top, False)
        self.lab(x, y + 30, bot, False)

    def cw(self, name, p, m, value, why):
        assert name.startswith('CW')
        x, y = self.pos()
        self.note(x, y, '%s = %s: ESTIMATE. %s' % (name, value, why))
        self.lines.append('C {capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice="ceramic capacitor"}' % (x, y, name, value))
        self.lab(x, y - 30, p, False)
        self.lab(x, y + 30, m, False)

    def port(self, kind, net):
        self.ports.append((kind, net))

    def text(self, t):
        self.lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (t.replace('{', '(').replace('}', ')'), -1600, -1400 + 40 * len([l for l in self.lines if l.startswith('T {#')])))

    def write(self, path):
        out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        hdr = self.title.strip().split('\n')
        for i, h in enumerate(hdr):
            out.append('T {%s} -1600 %d 0 0 0.3 0.3 {}' % (h.replace('{', '(').replace('}', ')'), -2400 + 30 * i))
        for i, (kind, net) in enumerate(self.ports):
            sym = {'i': 'ipin.sym', 'o': 'opin.sym', 'io': 'iopin.sym'}[kind]
            out.append('C {%s} -1000 %d 0 0 {name=p%d lab=%s}' % (sym, 40 * i, i + 1, net))
        out += self.lines
        open(path, 'w').write('\n'.join(out) + '\n')

PORTS = [('io', 'VDD'), ('io', 'VSS'), ('i', 'INP'), ('i', 'INN'), ('i', 'VREFP'), ('i', 'VREFN'), ('i', 'VCMI'),
         ('i', 'VOCM'), ('i', 'IB'), ('i', 'PD'), ('i', 'PDB'), ('i', 'RST'), ('i', 'RSTB'), ('i', 'P1'), ('i', 'P1B'),
         ('i', 'P1D'), ('i', 'P1DB'), ('i', 'P2'), ('i', 'P2B'), ('i', 'P2D'), ('i', 'P2DB'), ('i', 'DACP'),
         ('i', 'DACPB'), ('i', 'DACN'), ('i', 'DACNB'), ('o', 'OUTP'), ('o', 'OUTN')]
