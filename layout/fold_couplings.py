"""Fold the smallest couplings of an extracted leaf into ground: the netlist that pulsdm.toml's benches simulate.

    python3 layout/fold_couplings.py IN.spice OUT.spice [THRESHOLD_F]

IN is a leaf as signoff extracts it (`signoff extract signoff/<leaf>.toml <cell>`: Magic, capacitance only, flat,
the schematic's port order and net names). OUT is the same netlist with every capacitor under THRESHOLD_F
(default 0.1 fF) between two nets that are neither VDD nor VSS removed, and its value added to each of its two
nets' capacitance to VSS (to the net's existing capacitor to VSS, or to a new one, Cfold<n>). This is the
usual "decoupling to ground" of a coupling threshold in extraction: each net keeps its total capacitance, and
only the split of a sub-0.1 fF part of it between neighbours and ground changes. Capacitors to VDD or VSS are
kept as they are, whatever their size, so every path by which the supply ripple couples into a net stays.
Devices, ports, floating-net resistors and every other line are copied unchanged and in order.

Why: the four drawn leaves carry 2,075 extracted capacitors, 976 of them under 0.1 fF (31 fF of 5,877 fF);
the capacitors cost about a quarter of a whole-core clock cycle, and folding the sub-0.1 fF couplings cut a
24-cycle dc_track run by 7 % (design notes, "Cost of a clock cycle, fourth look: folded couplings").

Prints one line: the capacitors in and out, and the capacitance folded.
"""
import re
import sys

SUPPLIES = {"VDD", "VSS"}
CAP = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def fold(lines, threshold):
    """The lines of one netlist with its small signal-to-signal couplings folded; (lines, n_in, n_out, folded_F)."""
    out, n_in, n_out, folded = [], 0, 0, 0.0
    body = []          # the current subcircuit's lines, held until its .ends
    for line in lines:
        if line.lower().startswith(".subckt"):
            body = [line]
            continue
        if not body:
            out.append(line)
            continue
        body.append(line)
        if not line.lower().startswith(".ends"):
            continue
        caps = [(i, CAP.match(l)) for i, l in enumerate(body)]
        caps = [(i, m) for i, m in caps if m]
        n_in += len(caps)
        to_vss = {}      # net -> index in body of its capacitor to VSS
        extra = {}       # net -> capacitance to add to VSS
        drop = set()
        for i, m in caps:
            name, a, b, value = m.group(1), m.group(2), m.group(3), float(m.group(4))
            if a == "VSS" and b not in SUPPLIES:
                to_vss[b] = i
            elif b == "VSS" and a not in SUPPLIES:
                to_vss[a] = i
            if value < threshold and a not in SUPPLIES and b not in SUPPLIES:
                drop.add(i)
                for net in (a, b):
                    extra[net] = extra.get(net, 0.0) + value
                folded += value
        new = []
        for i, l in enumerate(body[:-1]):
            if i in drop:
                continue
            m = CAP.match(l)
            if m:
                a, b = m.group(2), m.group(3)
                net = b if a == "VSS" else a
                if i == to_vss.get(net) and net in extra:
                    l = f"{m.group(1)} {a} {b} {float(m.group(4)) + extra.pop(net):.6g}\n"
            new.append(l)
        k = 0
        for net, value in extra.items():     # nets with no capacitor to VSS before
            k += 1
            new.append(f"Cfold{k} {net} VSS {value:.6g}\n")
        n_out += len(caps) - len(drop) + k
        out.extend(new + [body[-1]])
        body = []
    if body:
        raise ValueError("a .subckt has no .ends")
    return out, n_in, n_out, folded


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    threshold = float(sys.argv[3]) if len(sys.argv) == 4 else 1e-16
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if not any(CAP.match(l) for l in lines):
        sys.exit(f"fold_couplings: {sys.argv[1]} holds no capacitor: not an extracted netlist")
    out, n_in, n_out, folded = fold(lines, threshold)
    with open(sys.argv[2], "w") as f:
        f.writelines(out)
    print(f"fold_couplings: {sys.argv[1]}: {n_in} capacitors in, {n_out} out, {folded * 1e15:.2f} fF of couplings "
          f"under {threshold * 1e15:g} fF folded to VSS")


if __name__ == "__main__":
    main()
