"""The hand-SPICE top instantiates each leaf with the leaf's own port order.

Each instance's nets are compared with the leaf's ports position by position: a net must carry the
port's own name, or be one of the renamings listed here (the only places where the top wires a port to
a net of another name). A swapped pair of nets, a missing or an extra net fails."""
import pytest

from conftest import LEAVES, TOP, subckts

# instance -> {leaf port: top net} where the names differ
RENAMED = {
    "XBIAS": {},
    "XINT1": {"IB": "IB1", "OUTP": "OUTP1", "OUTN": "OUTN1"},
    "XINT2": {"INP": "OUTP1", "INN": "OUTN1", "IB": "IB2", "OUTP": "OUTP2", "OUTN": "OUTN2"},
    "XCOMP": {"INP": "OUTP2", "INN": "OUTN2"},
    "XCLK": {"EN": "CLK_EN"},
}


def top_instances():
    ports, body = subckts(TOP)["pulsdm_top"]
    inst = {}
    for line in body:
        words = line.split()
        if words[0].upper().startswith("X"):
            inst[words[0].upper()] = ([w for w in words[1:-1] if "=" not in w], words[-1])
    return inst


@pytest.mark.parametrize("name", sorted(RENAMED))
def test_instance_matches_leaf_ports(name, leaf_netlists):
    inst = top_instances()
    assert name in inst, f"{name} is not instantiated in pulsdm_top"
    nets, cell = inst[name]
    assert cell in LEAVES
    ports = subckts(leaf_netlists[cell])[cell][0]
    assert len(nets) == len(ports), f"{name}: {len(nets)} nets for {len(ports)} ports of {cell}"
    for port, net in zip(ports, nets):
        want = RENAMED[name].get(port.upper(), port.upper())
        assert net.upper() == want, f"{name}: port {port} of {cell} wired to {net}, expected {want}"


def test_every_leaf_is_instantiated_once():
    cells = [cell for _, cell in top_instances().values()]
    for leaf in LEAVES:
        assert cells.count(leaf) == 1, f"{leaf} instantiated {cells.count(leaf)} times"
