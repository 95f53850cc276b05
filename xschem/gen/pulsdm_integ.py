#!/usr/bin/env python3
"""Writes xschem/pulsdm_integ1.sch and xschem/pulsdm_integ2.sch: the two integrator leaves, each flat
(OTA, SC CMFB, switches, unit capacitors), from the sizes in P1 and P2 below, each device with the reason
for its size. The schematics are committed with this generator; tests/test_schematics.py checks that they
agree. Usage: python3 xschem/gen/pulsdm_integ.py [OUTDIR]"""
import sys
sys.path.insert(0, str(__import__('pathlib').Path(__file__).resolve().parent))
from schwriter import Sch, PORTS

def ota(s, p):
    """Folded cascode, pfet_01v8_lvt input pair, SC CMFB with reset boost; common to both integrators."""
    k = p['tag']
    n, pm, nl, pl = s.nmos, s.pmos, s.nlvt, s.plvt
    # --- bias from IB (1.0 uA sourced into the pin) ---
    n('MIB', 'IB', 'IB', 'VSS', 'VSS', p['wib'], p['lsink'], why='IB diode, 1.0 uA; same L and current density as the sinks, so V(IB) is the sinks\' nominal gate voltage and the CMFB reference')
    s.mim('CIBD', 'IB', 'VSS', p['cdec'], p['cdec'], why='decouples V(IB), the CMFB precharge reference, against the charge the CMFB capacitors draw each phase')
    n('MBP1', 'VBP', 'IB', 'VSS', 'VSS', p['wbp1'], p['lbp1'], why='mirror of IB into the pfet diode: %s uA' % p['ibp'])
    pm('MBP2', 'VBP', 'VBP', 'VDD', 'VDD', p['wpd'], p['lp'], m=p['mpd'], why='pfet diode setting VBP for tail and top sources; Vov about 0.15 V')
    if p.get('rbias'):
        nr = p['nrseg']
        pm('MBCN1', 'VCN', 'VBP', 'VDD', 'VDD', p['wpcn'], p['lpcn'], m=p['mpcn'], why='feeds the VCN branch, %s uA' % p['icn'])
        n('MBCN2', 'VCN', 'VCN', 'VCNR', 'VSS', p['wncr'], p['lnc'], why='replica of the nfet cascode at its current density: VCN = V(VCNR) + Vgs(casc), so the folding nodes sit at V(VCNR)')
        nodes = ['VCNR'] + ['VCNR%d' % i for i in range(1, nr)] + ['VSS']
        for i in range(nr):
            s.res('RCN%d' % i, nodes[i], nodes[i + 1], 'VSS', 0.35, p['lr'], why='VCNR = I R, about 0.23 V: the sinks\' Vds; I R tracks the sinks\' Vdsat since the bias is constant-gm (segment %d of %d)' % (i + 1, nr))
        n('MBCP1', 'VCP', 'IB', 'VSS', 'VSS', p['wncp'], p['lncp'], m=p['mncp'], why='pulls %s uA from the VCP branch (copy of the IB diode)' % p['icp'])
        pm('MBCP2', 'VCP', 'VCP', 'VCPR', 'VDD', p['wpcr'], p['lpc'], why='replica of the pfet cascode at its current density: the top sources sit at V(VCPR)')
        nodes = ['VDD'] + ['VCPR%d' % i for i in range(1, nr)] + ['VCPR']
        for i in range(nr):
            s.res('RCP%d' % i, nodes[i], nodes[i + 1], 'VSS', 0.35, p['lr'], why='VDD - VCPR = I R, about 0.21 V: the top sources\' Vsd (segment %d of %d)' % (i + 1, nr))
    else:
        pm('MBCN1', 'VCN', 'VBP', 'VDD', 'VDD', p['wpcn'], p['lpcn'], why='feeds the VCN diode, %s uA' % p['icn'])
        if p['lcnd'] <= 20:
            n('MBCN2', 'VCN', 'VCN', 'VSS', 'VSS', p['wcnd'], p['lcnd'], why='long-L diode: VCN = Vgs(casc) + about 0.3 V, so the sinks keep Vds above their Vdsat')
        else:
            n('MBCN2', 'VCN', 'VCN', 'VCNX', 'VSS', p['wcnd'], p['lcnd'] / 2, why='upper half of a long-L diode (two in series: the model bins stop at L=20): VCN = Vgs(casc) + about 0.3 V')
            n('MBCN3', 'VCNX', 'VCN', 'VSS', 'VSS', p['wcnd'], p['lcnd'] / 2, why='lower half of the VCN diode stack')
        n('MBCP1', 'VCP', 'IB', 'VSS', 'VSS', p['wncp'], p['lncp'], why='pulls %s uA from the VCP diode' % p['icp'])
        pm('MBCP2', 'VCP', 'VCP', 'VDD', 'VDD', p['wcpd'], p['lcpd'], why='long-L pfet diode: VCP = VDD - Vsg(casc) - about 0.25 V for the top sources\' Vds')
    # --- core ---
    pm('MTAIL', 'TAIL', 'VBP', 'VDD', 'VDD', p['wtail'], p['lp'], m=p['mtail'], why='tail, %s uA' % p['itail'])
    pl('MINP', 'FP', 'SP', 'TAIL', 'VDD', p['win'], p['lin'], m=p['min'], why='input device (gate = summing node SP); lvt for VCMI headroom; W*L %g um2 for 1/f, weak inversion for gm/Id' % (p['win'] * p['lin'] * p['min']))
    pl('MINN', 'FN', 'SN', 'TAIL', 'VDD', p['win'], p['lin'], m=p['min'], why='input device (gate = SN), matched to MINP')
    n('MSKP', 'FP', 'CMC', 'VSS', 'VSS', p['wsink'], p['lsink'], m=p['msink'], why='sink (CMFB part), %s uA, gate driven by the CMFB node; same unit and density as the IB diode, so V(IB) is its nominal gate voltage; long L for low gm and 1/f' % p['isink'])
    n('MSKN', 'FN', 'CMC', 'VSS', 'VSS', p['wsink'], p['lsink'], m=p['msink'], why='sink, matched to MSKP')
    if p.get('msinkf'):
        n('MSKPF', 'FP', 'IB', 'VSS', 'VSS', p['wsink'], p['lsink'], m=p['msinkf'], why='fixed part of the FP sink, %s uA, gate on V(IB) (decoupled): large area for 1/f without loading CMC' % p['isinkf'])
        n('MSKNF', 'FN', 'IB', 'VSS', 'VSS', p['wsink'], p['lsink'], m=p['msinkf'], why='fixed part of the FN sink, matched to MSKPF')
    n('MNCP', 'OUTP', 'VCN', 'FP', 'VSS', p['wnc'], p['lnc'], why='nfet cascode: output resistance, low-C folding node for a high second pole')
    n('MNCN', 'OUTN', 'VCN', 'FN', 'VSS', p['wnc'], p['lnc'], why='nfet cascode, matched')
    pm('MPSP', 'XP', 'VBP', 'VDD', 'VDD', p['wps'], p['lp'], m=p['mps'], why='top source %s uA' % p['iout'])
    pm('MPSN', 'XN', 'VBP', 'VDD', 'VDD', p['wps'], p['lp'], m=p['mps'], why='top source, matched')
    pm('MPCP', 'OUTP', 'VCP', 'XP', 'VDD', p['wpc'], p['lpc'], why='pfet cascode: output resistance')
    pm('MPCN', 'OUTN', 'VCP', 'XN', 'VDD', p['wpc'], p['lpc'], why='pfet cascode, matched')
    # --- power-down: every bias gate to a rail, outputs to VSS ---
    n('MPD1', 'IB', 'PD', 'VSS', 'VSS', 0.42, 0.15, why='PD: IB pin to VSS (mirrors off)')
    pm('MPD2', 'VBP', 'PDB', 'VDD', 'VDD', 0.42, 0.15, why='PD: VBP to VDD (tail, top sources off)')
    pm('MPD3', 'VCP', 'PDB', 'VDD', 'VDD', 0.42, 0.15, why='PD: VCP to VDD')
    n('MPD4', 'VCN', 'PD', 'VSS', 'VSS', 0.42, 0.15, why='PD: VCN to VSS')
    n('MPD5', 'CMC', 'PD', 'VSS', 'VSS', 0.42, 0.15, why='PD: CMFB node to VSS (sinks off)')
    n('MPD6', 'OUTP', 'PD', 'VSS', 'VSS', 0.42, 0.15, why='PD: OUTP to VSS')
    n('MPD7', 'OUTN', 'PD', 'VSS', 'VSS', 0.42, 0.15, why='PD: OUTN to VSS')
    # --- switched-capacitor CMFB: Cc senses, Cs refreshed (precharge P2, connect P1), Cb adds during RST ---
    cc, cs, cb = p['wcc'], p['wcs'], p['wcb']
    for sd, out in (('P', 'OUTP'), ('N', 'OUTN')):
        s.mim('CC' + sd, 'CMC', out, cc, cc, why='CMFB sense cap %s to CMC (about %s pF); about twice the sinks\' gate load' % (out, p['ccpf']))
        s.mim('CS' + sd, 'CB' + sd, 'CA' + sd, cs, cs, why='CMFB switched cap, about %s pF; refresh ratio ~0.1 a cycle in run' % p['cspf'])
        s.tg('SCA%s1' % sd, 'CA' + sd, 'VOCM', 'P2', 'P2B', 0.42, 0.42, why='P2: Cs%s plate to VOCM; minimum lvt TG (tens of fF, ns)' % sd)
        n('SCB%s1' % sd, 'CB' + sd, 'P2', 'IB', 'VSS', 0.42, 0.15, why='P2: Cs%s plate to V(IB) (about 0.6 V: nfet alone)' % sd)
        s.tg('SCA%s2' % sd, 'CA' + sd, out, 'P1', 'P1B', 0.42, 0.42, why='P1: Cs%s across Cc%s' % (sd, sd))
        n('SCB%s2' % sd, 'CB' + sd, 'P1', 'CMC', 'VSS', 0.42, 0.15, why='P1: Cs%s plate to CMC' % sd)
        s.mim('CR' + sd, 'RB' + sd, 'RA' + sd, cb, cb, why='CMFB reset boost cap (about %s pF): with Cs, moves Cc to its reference charge by about 0.5 a cycle during RST (DR-8)' % p['cbpf'])
        s.tg('SRA%s1' % sd, 'RA' + sd, 'VOCM', 'P2', 'P2B', 0.42, 0.42, why='P2: boost cap plate to VOCM')
        n('SRB%s1' % sd, 'RB' + sd, 'P2', 'IB', 'VSS', 0.42, 0.15, why='P2: boost cap plate to V(IB)')
        s.tg('SRA%s2' % sd, 'RA' + sd, 'RX' + sd, 'P1', 'P1B', 0.42, 0.42, why='P1 (in series with RST): boost cap to output')
        s.tg('SRA%s3' % sd, 'RX' + sd, out, 'RST', 'RSTB', 0.42, 0.42, why='RST: series gate of the boost connection')
        n('SRB%s2' % sd, 'RB' + sd, 'P1', 'RY' + sd, 'VSS', 0.42, 0.15, why='P1 (in series with RST): boost cap to CMC')
        n('SRB%s3' % sd, 'RY' + sd, 'RST', 'CMC', 'VSS', 0.42, 0.15, why='RST: series gate')
    # --- reset (DR-4): summing nodes to VCMI, OUTP to OUTN ---
    n('SRSP', 'SP', 'RST', 'VCMI', 'VSS', 0.42, 0.15, why='RST: SP to VCMI (about 0.55 V, nfet alone)')
    n('SRSN', 'SN', 'RST', 'VCMI', 'VSS', 0.42, 0.15, why='RST: SN to VCMI')
    s.tg('SRO', 'OUTP', 'OUTN', 'RST', 'RSTB', 1, 2, why='RST: OUTP to OUTN (near VOCM: lvt TG)')

BASIS = ('bottom plate (met3) taken 1 um wider than the top plate each side, over substrate at 12.37 aF/um2 and '
         '40.99 aF/um of edge (sky130A Magic tech, metal3 defaults), plus about 30 percent for the wire to its switch')

def left_tg(s, name, a, b, gn, gp, why):
    s.tg(name, a, b, gn, gp, P['wtgn'], P['wtgp'], why=why)

def integ1(p):
    global P
    P = p
    s = Sch(TITLE1)
    for k_, n_ in PORTS:
        s.port(k_, n_)
    ota(s, p)
    u = p['wunit']
    for sd, inp, vrp, vrn, rp, sp, lp, out in (('P', 'INP', 'VREFP', 'VREFN', 'RP', 'SP', 'LP', 'OUTP'),
                                              ('N', 'INN', 'VREFN', 'VREFP', 'RN', 'SN', 'LN', 'OUTN')):
        s.mim('CS1' + sd, rp, lp, u, u, why='Cs1 %s, 1 unit (1 pF): a1 = Cs1/Ci1 = 0.2; kT/C 9 uV' % sd)
        for i in range(5):
            s.mim('CI1%s%d' % (sd, i), sp, out, u, u, why='Ci1 %s unit %d of 5 (5 pF)' % (sd, i + 1))
        s.cw('CW_bp_cs1' + sd.lower(), lp, 'VSS', '15f', 'Cs1 bottom plate: one 22.2 um unit, ' + BASIS)
        s.cw('CW_bp_ci1' + sd.lower(), out, 'VSS', '85f', 'Ci1 five units (75 fF) and CMFB Cc (10 fF) bottom plates on %s: ' % out + BASIS)
        s.cw('CW_bp_ccm' + sd.lower(), 'CA' + sd, 'VSS', '3f', 'CMFB Cs bottom plate (6.9 um): ' + BASIS)
        s.cw('CW_bp_cbm' + sd.lower(), 'RA' + sd, 'VSS', '10f', 'CMFB boost cap bottom plate (15.6 um): ' + BASIS)
        left_tg(s, 'SIN' + sd, lp, inp, 'P1D', 'P1DB', 'P1D: input %s onto Cs1 %s (bottom-plate sampling, delayed phase); lvt TG for Ron < 20 kohm at ss_cold (DR-5)' % (inp, sd))
        left_tg(s, 'SDP' + sd, lp, vrp, 'DACP', 'DACPB', 'DACP (y=+1): Cs1 %s to %s' % (sd, vrp))
        left_tg(s, 'SDN' + sd, lp, vrn, 'DACN', 'DACNB', 'DACN (y=-1): Cs1 %s to %s' % (sd, vrn))
        s.nmos('SR1' + sd, rp, 'P1', 'VCMI', 'VSS', p['wrs'], 0.15, why='P1: right plate to VCMI; opens first (bottom-plate sampling); nfet at about 0.55 V')
        s.nmos('SR2' + sd, rp, 'P2', sp, 'VSS', p['wrs'], 0.15, why='P2: right plate to summing node %s' % sp)
    return s

def integ2(p):
    global P
    P = p
    s = Sch(TITLE2)
    for k_, n_ in PORTS:
        s.port(k_, n_)
    ota(s, p)
    u = p['wunit']
    for sd, inp, vrp, vrn, rp, sp, lp, dp, out in (('P', 'INP', 'VREFP', 'VREFN', 'RP', 'SP', 'LP', 'DP', 'OUTP'),
                                                  ('N', 'INN', 'VREFN', 'VREFP', 'RN', 'SN', 'LN', 'DN', 'OUTN')):
        for i in range(5):
            s.mim('CS2%s%d' % (sd, i), rp, lp, u, u, why='Cs2 %s unit %d of 5 (0.5 pF): a2 = Cs2/Ci2 = 0.5' % (sd, i + 1))
        for i in range(2):
            s.mim('CD2%s%d' % (sd, i), rp, dp, u, u, why='Cd2 %s unit %d of 2 (0.2 pF): a2 b = Cd2/Ci2 = 0.2' % (sd, i + 1))
        for i in range(10):
            s.mim('CI2%s%d' % (sd, i), sp, out, u, u, why='Ci2 %s unit %d of 10 (1 pF)' % (sd, i + 1))
        s.cw('CW_bp_cs2' + sd.lower(), lp, 'VSS', '15f', 'Cs2 five 6.9 um units, 3 fF each: ' + BASIS)
        s.cw('CW_bp_cd2' + sd.lower(), dp, 'VSS', '6f', 'Cd2 two 6.9 um units: ' + BASIS)
        s.cw('CW_bp_ci2' + sd.lower(), out, 'VSS', '35f', 'Ci2 ten units (30 fF) and CMFB Cc (5 fF) bottom plates on %s: ' % out + BASIS)
        s.cw('CW_bp_ccm' + sd.lower(), 'CA' + sd, 'VSS', '3f', 'CMFB Cs bottom plate (6.9 um): ' + BASIS)
        s.cw('CW_bp_cbm' + sd.lower(), 'RA' + sd, 'VSS', '5f', 'CMFB boost cap bottom plate: ' + BASIS)
        left_tg(s, 'SIN' + sd, lp, inp, 'P1D', 'P1DB', 'P1D: v1 (%s) onto Cs2 %s; lvt TG (swing 0.4 to 1.4 V)' % (inp, sd))
        left_tg(s, 'SDP' + sd, dp, vrp, 'DACP', 'DACPB', 'DACP (y=+1): Cd2 %s to %s' % (sd, vrp))
        left_tg(s, 'SDN' + sd, dp, vrn, 'DACN', 'DACNB', 'DACN (y=-1): Cd2 %s to %s' % (sd, vrn))
        s.nmos('SR1' + sd, rp, 'P1', 'VCMI', 'VSS', p['wrs'], 0.15, why='P1: right plate (Cs2, Cd2) to VCMI; opens first')
        s.nmos('SR2' + sd, rp, 'P2', sp, 'VSS', p['wrs'], 0.15, why='P2: right plate to summing node %s' % sp)
    left_tg(s, 'SSH', 'LP', 'LN', 'P2D', 'P2DB', 'P2D: Cs2 left plates shorted: each moves by -+v1/2 about the v1 CM, no reference charge')
    left_tg(s, 'SDSH', 'DP', 'DN', 'P1D', 'P1DB', 'P1D: Cd2 left plates shorted: they settle at (VREFP+VREFN)/2 by charge, so P2 draws +-Vref/2 exactly')
    return s

TITLE1 = """pulsdm_integ1: first integrator of the second-order 1-bit SC delta-sigma modulator (flat: OTA1, CMFB, switches, capacitors).
v1[n+1] = v1[n] + a1 (x[n] - y[n] Vref), a1 = Cs1/Ci1 = 1 pF / 5 pF. Non-inverting SC integrator: Ci from summing node SP to OUTP (SP is the inverting input for OUTP).
OTA1: folded cascode, pfet_01v8_lvt input pair, tail 6 uA, output branches 2 uA, sinks 5 uA driven by the CMFB node CMC; biases made here from IB (1.0 uA into a diode nfet).
Cascode biases: replica cascodes over res_high_po (1 uA each): folding nodes at I R (about 0.25 V), top-source drains at VDD - I R; with the constant-gm bias I R tracks the sinks' Vdsat. VDD current about 13 uA at tt.
CMFB: switched-capacitor against VOCM; sense caps Cc from each output to CMC; Cs precharged to VOCM - V(IB) in P2 and put across Cc in P1; boost caps Cb join Cs only during RST (precharge, DR-8).
Reset (RST): SP, SN to VCMI; OUTP to OUTN (DR-4). Power-down (PD): IB, VCN, CMC to VSS; VBP, VCP to VDD; OUTP and OUTN to VSS. Phase gates at rails then by the clock generator.
Bottom plates (c1) on the driven side, top plates (c0) on summing / CMC nodes. CW_* capacitors are marked estimates of MIM bottom-plate parasitics."""

TITLE2 = """pulsdm_integ2: second integrator (flat: OTA2, CMFB, switches, capacitors). v2[n+1] = v2[n] + a2 (v1[n] - b y[n] Vref); a2 = Cs2/Ci2 = 0.5, a2 b = Cd2/Ci2 = 0.2; unit 0.1 pF.
Cs2 samples v1 (INP/INN = integ1 OUTP/OUTN) in P1D and its left plates are shorted in P2D. Cd2 (separate DAC cap): left plates shorted in P1D, so they sit at (VREFP+VREFN)/2 by charge, and go to VREFP/VREFN by DACP/DACN in P2.
OTA2: same folded cascode as OTA1, scaled down: tail 2 uA, output branches 1 uA, sinks 2 uA; cascode biases from long-L diodes (gain 45-50 dB is ample here). Same CMFB, reset and power-down scheme as integ1 (outputs to VSS in PD). VDD current about 5 uA at tt."""

# Sizes, as tuned for the first cut (currents at tt from IB = 1.0 uA).
P1 = dict(tag='1', wib=4.2, lsink=8, cdec=22.2, wbp1=4.2, ibp=1.0, wpd=4.2, lp=4, wpcn=4.2, icn=1.0, wcnd=0.42,
          lcnd=9, wncp=4.2, icp=1.0, wcpd=0.55, lcpd=3, wtail=4.2, nftail=2, itail=6, win=10, lin=1, nfin=2,
          wsink=4.2, nfsink=1, isink=1, wnc=6.4, lnc=1, wps=4.2, iout=2, wpc=6.4, lpc=1, wcc=15.6, ccpf=0.5,
          wcs=6.9, cspf=0.1, wcb=15.6, cbpf=0.5, wunit=22.2, wtgn=2, wtgp=4, wrs=1, lbp1=8, mpd=2, rbias=1,
          nrseg=2, lr=125, lpcn=4, mpcn=2, wncr=3.2, lncp=8, mncp=1, wpcr=3.2, mtail=12, min=3, msink=1, mps=4,
          msinkf=4, isinkf=4)
P2 = dict(tag='2', wib=1.5, lsink=5, cdec=15.6, wbp1=1.5, ibp=0.5, wpd=1.5, lp=2, wpcn=1.5, icn=0.25,
          wcnd=0.42, lcnd=30, wncp=1.5, icp=0.33, wcpd=0.42, lcpd=7, wtail=1.5, nftail=1, itail=2, win=4,
          lin=1, nfin=1, wsink=1.5, nfsink=1, isink=2, wnc=1.6, lnc=0.5, wps=1.5, iout=1, wpc=1.6, lpc=0.5,
          wcc=9.7, ccpf=0.2, wcs=6.9, cspf=0.1, wcb=9.7, cbpf=0.2, wunit=6.9, wtgn=1, wtgp=2, wrs=0.6, lbp1=10,
          mpd=1, lpcn=4, lncp=15, mtail=4, min=1, msink=2, mps=2)

if __name__ == '__main__':
    import pathlib
    outdir = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parents[1]
    integ1(P1).write(str(outdir / 'pulsdm_integ1.sch'))
    integ2(P2).write(str(outdir / 'pulsdm_integ2.sch'))
