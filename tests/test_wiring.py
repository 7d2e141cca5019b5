"""Stability decks against the top level, and the generated lv probes"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import netlist  # noqa: E402

BLOCKS = {"lvl", "bias", "pass_fvf", "ffvf_buf", "rc_net", "ea1", "vset", "ea2", "cout"}
PINS = ["vin", "vout", "0", "vref", "vdd_ao", "en", "mode"]
DECKS = ["stb_fast.sp", "stb_eco.sp"]
PROBES = {"loop1", "loop2", "loop3", "loop4", "ea1", "buffer"}


def blocks(cells, top):
    """Block instances below top, keyed by instance name without the core level."""
    found = netlist.flatten(cells, top, PINS, "top", stop=lambda cell: cell in BLOCKS)
    return {item["name"].replace(".xcore.", "."): item for item in found}


def merge_probes(items):
    """Drop the probes and join the two sides of each one's series source."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept, seen = {}, set()
    for name, item in items.items():
        leaf = name.split(".")[-1]
        if leaf.startswith("vprobe_"):
            plus, minus = item["nodes"]
            parent[root(plus)] = root(minus)
            seen.add(leaf[len("vprobe_"):])
        elif not leaf.startswith("iprobe_"):
            kept[name] = item
    return {name: {**item, "nodes": [root(node) for node in item["nodes"]]} for name, item in kept.items()}, seen


def same_wiring(reference, opened):
    """Instance by instance, the nets of one map one-to-one onto the nets of the other."""
    assert sorted(reference) == sorted(opened), "the decks hold other block instances"
    forward, backward = {"0": "0"}, {"0": "0"}
    for name, item in reference.items():
        other = opened[name]
        assert item["cell"] == other["cell"], f"{name}: {item['cell']} against {other['cell']}"
        for port, (net, net_open) in enumerate(zip(item["nodes"], other["nodes"])):
            assert forward.setdefault(net, net_open) == net_open, f"{name} port {port}: {net} joins other nets here"
            assert backward.setdefault(net_open, net) == net, f"{name} port {port}: {net_open} joins other nets in sigrail.sp"


@pytest.mark.parametrize("deck", DECKS)
def test_stability_deck_wires_as_the_top_level(deck):
    print(f"comparing {deck} with spice/sigrail.sp")
    reference = blocks(netlist.read(os.path.join(ROOT, "spice", "sigrail.sp")), "sigrail")
    opened, probes = merge_probes(blocks(netlist.read(os.path.join(ROOT, "benches", deck)), "sigrail_open"))
    assert probes == PROBES
    same_wiring(reference, opened)


def test_a_miswired_deck_is_caught(tmp_path):
    print("swapping two nets of the opened top level must fail")
    text = open(os.path.join(ROOT, "benches", "stb_open.inc")).read()
    lines = text.split("\n")
    row = next(k for k, line in enumerate(lines) if line.startswith("xea1 "))
    lines[row] = lines[row].replace(" nb_ea1 ", " nb_ea2 ")
    swapped = "\n".join(lines)
    assert swapped != text
    path = tmp_path / "stb_open.inc"
    path.write_text(swapped.replace('"../spice/', f'"{ROOT}/spice/'))
    reference = blocks(netlist.read(os.path.join(ROOT, "spice", "sigrail.sp")), "sigrail")
    opened, _ = merge_probes(blocks(netlist.read(str(path)), "sigrail_open"))
    with pytest.raises(AssertionError):
        same_wiring(reference, opened)


def test_lv_probes_are_current():
    print("benches/lv_stress.inc against the netlists")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "lvnodes.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_netlist_reader_fails_on_a_missing_include(tmp_path):
    print("missing include")
    path = tmp_path / "top.sp"
    path.write_text("* top\n.include \"nothere.sp\"\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(path))
