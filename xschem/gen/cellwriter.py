"""Writes xschem text for the comparator and clock-generator leaves from a device list: devices on a grid,
each pin labelled, each device with a note giving its size and the reason. Used by pulsdm_comp.py and
pulsdm_clkgen.py."""
NF = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
class Sch:
    def __init__(s, title):
        s.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        s.n = 0; s.k = 0; s.pins = []; s.col = 0; s.row = 0
        s.text(title, -600, -400, 0.3)
    def text(s, t, x, y, sz=0.2):
        t = t.replace('{', '(').replace('}', ')')
        s.lines.append('T {%s} %d %d 0 0 %g %g {}' % (t, x, y, sz, sz))
    def lab(s, x, y, net, flip):
        s.k += 1
        s.lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, s.k, net))
    def place(s):
        x = 600 * s.col; y = 260 * s.row
        s.row += 1
        if s.row == 12: s.row = 0; s.col += 1
        return x, y
    def fet(s, kind, name, d, g, src, b, W, L, nf=1, why=''):
        x, y = s.place()
        model = kind
        s.lines.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%g W=%g nf=%d mult=1 %s model=%s spiceprefix=X}'
                       % (kind, x, y, name, L, W, nf, NF, model))
        s.lab(x - 20, y, g, 0)
        if kind.startswith('n'):
            s.lab(x + 20, y - 30, d, 1); s.lab(x + 20, y + 30, src, 1)
        else:
            s.lab(x + 20, y - 30, src, 1); s.lab(x + 20, y + 30, d, 1)
        s.lab(x + 20, y, b, 1)
        s.text('%s: W=%g L=%g nf=%d. %s' % (name, W, L, nf, why), x + 90, y - 20, 0.17)
    def cw(s, name, a, b, val, why):
        x, y = s.place()
        s.lines.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device="ceramic capacitor"}' % (x, y, name, val))
        s.lab(x, y - 30, a, 0); s.lab(x, y + 30, b, 0)
        s.text('%s = %s: estimate. %s' % (name, val, why), x + 90, y - 20, 0.17)
    def pin(s, net, kind):
        y = -300 + 40 * len(s.pins)
        s.pins.append(net)
        s.lines.append('C {%s.sym} -500 %d 0 0 {name=p%d lab=%s}' % (kind, y, len(s.pins), net))
    def write(s, fn):
        open(fn, 'w').write('\n'.join(s.lines) + '\n')

# gate helpers (static CMOS from nfet_01v8 / pfet_01v8); w = (wn, wp)
N, P = 'nfet_01v8', 'pfet_01v8'
LP = 0.25   # pfet length: L=0.15 pfets leak ~32 nA/um at ff 70 C, L=0.25 ~3 pA/um
def inv(s, nm, a, y, wn, wp, why, L=0.15, Ln=None, Lp=None):
    s.fet(P, nm + 'p', y, a, 'VDD', 'VDD', wp, Lp or LP, 1, why)
    s.fet(N, nm + 'n', y, a, 'VSS', 'VSS', wn, Ln or L, 1, why)
def nand2(s, nm, a, b, y, wn, wp, why):
    s.fet(P, nm + 'pa', y, a, 'VDD', 'VDD', wp, LP, 1, why)
    s.fet(P, nm + 'pb', y, b, 'VDD', 'VDD', wp, LP, 1, why)
    s.fet(N, nm + 'na', y, a, nm + '_x', 'VSS', wn, 0.15, 1, why + ' (series pair)')
    s.fet(N, nm + 'nb', nm + '_x', b, 'VSS', 'VSS', wn, 0.15, 1, why + ' (series pair)')
def nand3(s, nm, a, b, c, y, wn, wp, why):
    for i, g in enumerate((a, b, c)):
        s.fet(P, nm + 'p' + 'abc'[i], y, g, 'VDD', 'VDD', wp, LP, 1, why)
    s.fet(N, nm + 'na', y, a, nm + '_x1', 'VSS', wn, 0.15, 1, why + ' (series of three)')
    s.fet(N, nm + 'nb', nm + '_x1', b, nm + '_x2', 'VSS', wn, 0.15, 1, why + ' (series of three)')
    s.fet(N, nm + 'nc', nm + '_x2', c, 'VSS', 'VSS', wn, 0.15, 1, why + ' (series of three)')
def nor2(s, nm, a, b, y, wn, wp, why):
    s.fet(P, nm + 'pa', nm + '_x', a, 'VDD', 'VDD', wp, LP, 1, why + ' (series pair)')
    s.fet(P, nm + 'pb', y, b, nm + '_x', 'VDD', wp, LP, 1, why + ' (series pair)')
    s.fet(N, nm + 'na', y, a, 'VSS', 'VSS', wn, 0.15, 1, why)
    s.fet(N, nm + 'nb', y, b, 'VSS', 'VSS', wn, 0.15, 1, why)
def aoi21(s, nm, a, b, c, y, wn, wp, why):
    # y = not(a.b + c)
    s.fet(P, nm + 'pa', nm + '_x', a, 'VDD', 'VDD', wp, LP, 1, why)
    s.fet(P, nm + 'pb', nm + '_x', b, 'VDD', 'VDD', wp, LP, 1, why)
    s.fet(P, nm + 'pc', y, c, nm + '_x', 'VDD', wp, LP, 1, why + ' (in series with the a||b pair)')
    s.fet(N, nm + 'na', y, a, nm + '_y', 'VSS', wn, 0.15, 1, why + ' (a.b series pair)')
    s.fet(N, nm + 'nb', nm + '_y', b, 'VSS', 'VSS', wn, 0.15, 1, why + ' (a.b series pair)')
    s.fet(N, nm + 'nc', y, c, 'VSS', 'VSS', wn / 2, 0.15, 1, why)
def tgate(s, nm, a, y, gn, gp, wn, wp, why):
    s.fet(N, nm + 'n', y, gn, a, 'VSS', wn, 0.15, 1, why)
    s.fet(P, nm + 'p', y, gp, a, 'VDD', wp, LP, 1, why)
