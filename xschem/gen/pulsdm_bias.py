#!/usr/bin/env python3
"""Writes xschem/pulsdm_bias.sch from the device table below: each device with its size and the reason
for it. The schematic is committed with this generator; tests/test_schematics.py checks that they agree.
Usage: python3 xschem/gen/pulsdm_bias.py [OUTDIR]"""
import sys
import pathlib
OUTDIR = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parents[1]
OUT = str(OUTDIR / "pulsdm_bias.sch")

FET = ('{name=%s L=%s W=%s nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" '
       'sa=0 sb=0 sd=0 model=%s spiceprefix=X}')

# (name, kind, W, L, {pin: net}, reason)
D = []
def n(name, W, L, d, g, s, why, model="nfet_01v8", b="VSS"):
    D.append((name, model, W, L, dict(D=d, G=g, S=s, B=b), why))
def p(name, W, L, d, g, s, why, model="pfet_01v8", b="VDD"):
    D.append((name, model, W, L, dict(D=d, G=g, S=s, B=b), why))
def r(name, W, L, a, m, why):
    D.append((name, "res_high_po", W, L, dict(P=a, M=m, B="VSS"), why))
def c(name, W, L, top, bot, why):
    D.append((name, "cap_mim_m3_1", W, L, dict(c0=top, c1=bot), why))

# ---- power-down complement
p("MI1", 0.42, 0.5, "PDB", "PD", "VDD", "PD inverter: min W, L=0.5 for low off-leakage; drives gates only")
n("MI2", 0.42, 0.5, "PDB", "PD", "VSS", "PD inverter pull-down, as MI1")
# ---- beta multiplier core (1 uA a branch at tt)
n("MN1", 4, 4, "VNB", "VNB", "VSS", "unit NMOS of the beta multiplier: W/L=1 at 1 uA is near weak inversion (gm/Id high); L=4 for match and rout")
for k in "abcd":
    n("MN2" + k, 4, 4, "VPB", "VNB", "VR", "one of K=4 units (separate for mismatch): K=4 sets dVgs = I*RB")
r("RB", 0.35, 56, "VR", "VSS", "sets the current: about 57 kohm for 1.0 uA at tt (325 ohm/sq, W=0.35)")
p("MP3", 6, 8, "VPB", "VPB", "VDD", "PMOS mirror diode: L=8 keeps lambda small so IB holds within about 1 % over 0.3-0.9 V; W/L 0.75 (Vsg 1.18-1.27 V) still leaves >= 0.3 V across MN2 at ss_cold; a wider one lost output resistance")
p("MP4", 6, 8, "VNB", "VPB", "VDD", "mirror into MN1: same as MP3")
p("MPO1", 6, 8, "IB1", "VPB", "VDD", "IB1 source, 1:1 with MP3; long L for output resistance")
p("MPO2", 6, 8, "IB2", "VPB", "VDD", "IB2 source, 1:1 with MP3; long L for output resistance")
# ---- start-up: armed (X high) in power-down or by CX on a VDD ramp, fires when PDB high, cleared by the bias
n("MS1", 0.42, 4, "VPB", "X", "SN", "start-up pull on VPB: min W and L=4, a weak pull that starts the bias at every corner and limits the wake overshoot of IB")
n("MS2", 0.42, 1, "SN", "PDB", "VSS", "start-up disarm switch: off in power-down, so no current while X is armed")
n("MS3", 1, 1, "X", "VNB", "VSS", "clears X once VNB rises: W/L=1 sinks far more than CX*dVDD/dt")
p("MS4", 0.42, 1, "X", "PDB", "VDD", "re-arms X to VDD in power-down; off when running (no static current)")
c("CX", 10, 10, "X", "VDD", "0.2 pF from VDD: X follows a VDD ramp (arms start-up at power-up); top plate on X keeps X's parasitic small")
# ---- power-down pulls of the core
p("MPD1", 0.42, 0.5, "VPB", "PDB", "VDD", "PD: VPB to VDD, all PMOS sources off; min W for low leakage into VPB")
n("MPD2", 0.42, 0.5, "VNB", "PD", "VSS", "PD: VNB to VSS, NMOS off")
# ---- divider VDD -> VOCM_R (8/16) -> VCMI_R (5/16)
p("MPD3", 2, 0.5, "DT", "PD", "VDD", "divider switch: Ron about 5 kohm << 1.8 Mohm (VOCM_R low by about 0.3 % at ss_cold); off in power-down")
chain = ["DT"] + ["DV%d" % i for i in range(1, 8)] + ["VOCM_R", "DV9", "DV10", "VCMI_R", "DV12", "DV13", "DV14", "DV15", "VSS"]
for i in range(16):
    r("RD%d" % (i + 1), 0.35, 112, chain[i], chain[i + 1],
      "divider unit %d of 16 (separate for match): 112 kohm, 1.8 Mohm in all, 1 uA at tt" % (i + 1))
# ---- VOCM buffer: NMOS-input 5T OTA follower, tail from VNB (1 uA)
n("MA1", 8, 1, "MA", "VOCM_R", "TA", "VOCM buffer + input: lvt so the tail keeps headroom at 0.81 V in; W/L=8 runs near weak inversion for the most gm at 0.5 uA (low output resistance)", model="nfet_01v8_lvt")
n("MA2", 8, 1, "VOCM", "VOCM", "TA", "VOCM buffer - input (output fed back), matched to MA1", model="nfet_01v8_lvt")
p("MA3", 4, 4, "MA", "MA", "VDD", "VOCM buffer mirror diode: L=4 for match")
p("MA4", 4, 4, "VOCM", "MA", "VDD", "VOCM buffer mirror output, matched to MA3")
n("MN5", 4, 4, "TA", "VNB", "VSS", "VOCM buffer tail: copy of MN1, 1 uA")
p("MA5", 0.42, 0.5, "MA", "PDB", "VDD", "PD: mirror gate MA to VDD")
n("MA6", 0.42, 0.5, "VOCM", "PD", "VSS", "PD: VOCM to VSS")
c("COCM", 50, 50, "VOCM", "VSS", "5 pF decoupling of VOCM: switched 0.3 pF loads move it < 2 mV after a phase")
# ---- VCMI buffer: PMOS-lvt-input 5T OTA follower, tail from VPB (1 uA)
p("MB1", 10, 1, "MB", "VCMI_R", "TB", "VCMI buffer + input: lvt PMOS so a 0.5 V input leaves tail headroom at ss_cold; W/L=10 near weak inversion for the most gm at 0.5 uA", model="pfet_01v8_lvt")
p("MB2", 10, 1, "VCMI", "VCMI", "TB", "VCMI buffer - input (output fed back), matched to MB1", model="pfet_01v8_lvt")
n("MB3", 4, 4, "MB", "MB", "VSS", "VCMI buffer mirror diode: L=4 for match")
n("MB4", 4, 4, "VCMI", "MB", "VSS", "VCMI buffer mirror output, matched to MB3")
p("MP5", 6, 8, "TB", "VPB", "VDD", "VCMI buffer tail: copy of MP3, 1 uA")
n("MB5", 0.42, 0.5, "MB", "PD", "VSS", "PD: mirror gate MB to VSS")
n("MB6", 0.42, 0.5, "VCMI", "PD", "VSS", "PD: VCMI to VSS")
c("CCMI", 50, 50, "VCMI", "VSS", "5 pF decoupling of VCMI, as COCM")

OFF = {"nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
       "pfet": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
       "res": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
       "cap": dict(c0=(0, -30), c1=(0, 30))}

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {pulsdm_bias: constant-gm (beta-multiplier) bias on res_high_po with zero-static-current start-up, power-down (PD high = off),"
         " IB1/IB2 1 uA sources, VOCM = VDD/2 and VCMI = 5/16 VDD buffered and decoupled on MIM. Written by xschem/gen/pulsdm_bias.py from its device table} -200 -300 0 0 0.3 0.3 {}"]
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "PD"), ("opin", "IB1"), ("opin", "IB2"), ("opin", "VOCM"), ("opin", "VCMI")]
for i, (sym, lab) in enumerate(ports):
    lines.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (sym, -200 + 40 * i, i + 1, lab))
lid = 0
cols = 8
for i, (name, model, W, L, pins, why) in enumerate(D):
    x = 200 + (i % cols) * 420
    y = 100 + (i // cols) * 260
    kind = model.split("_")[0]
    if kind in ("nfet", "pfet"):
        lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 %s" % (model, x, y, FET % (name, L, W, model)))
        lines.append("T {%s: W=%s L=%s, %s} %d %d 0 0 0.15 0.15 {}" % (name, W, L, why, x - 60, y + 45))
        off = OFF[kind]
    elif model == "res_high_po":
        lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}" % (x, y, name, W, L))
        lines.append("T {%s: W=%s L=%s, %s} %d %d 0 0 0.15 0.15 {}" % (name, W, L, why, x - 60, y + 45))
        off = OFF["res"]
    else:
        lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}" % (x, y, name, W, L))
        lines.append("T {%s: W=%s L=%s, %s} %d %d 0 0 0.15 0.15 {}" % (name, W, L, why, x - 60, y + 45))
        off = OFF["cap"]
    for pin, net in pins.items():
        dx, dy = off[pin]
        lid += 1
        flip = 1 if dx > 0 else 0
        lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, lid, net))
lines.append("T {Bottom plates: COCM and CCMI sit on VSS and CX's on VDD, so no bottom-plate parasitic lands on a signal node (no CW estimate needed).} -200 %d 0 0 0.2 0.2 {}" % (100 + (len(D) // cols + 1) * 260))
open(OUT, "w").write("\n".join(lines) + "\n")
print("wrote", OUT, len(D), "devices")
