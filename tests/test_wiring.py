"""Stability decks against the top level, and the generated lv probes"""

import os
import re
import shutil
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

# each hold's driving side and held side, as the block ports on them once the probes are joined;
# None stands for every other port of the wire
HOLDS = {
    "xhold_vset": ({("top.xvset", "vset")}, None),
    "xhold_loop3": (None, {("top.xea1", "vouts")}),
    "xhold_loop4": ({("top.xea2", "vb")}, {("top.xea1", "vb")}),
}


def blocks(cells, top):
    """Block instances and holds below top, keyed by instance name without the core level."""
    found = netlist.flatten(cells, top, PINS, "top", stop=lambda cell: cell in BLOCKS or cell == "ac_hold")
    return {item["name"].replace(".xcore.", "."): item for item in found}


def merge_probes(items, holds_too=True):
    """Drop the probes, and the holds unless told otherwise, joining the two sides of each."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept, seen = {}, set()
    for name, item in items.items():
        leaf = name.split(".")[-1]
        if leaf.startswith("vprobe_") or (holds_too and item["cell"] == "ac_hold"):
            plus, minus = item["nodes"]
            parent[root(plus)] = root(minus)
            seen.add(leaf[len("vprobe_"):] if leaf.startswith("vprobe_") else leaf)
        elif not leaf.startswith("iprobe_"):
            kept[name] = item
    return {name: {**item, "nodes": [root(node) for node in item["nodes"]]} for name, item in kept.items()}, seen


def ports_on(items, cells, net):
    """Block ports on a net, as (instance, port name), with the top level's pins under 'top'."""
    found = {("top", net)} if net in PINS else set()
    for name, item in items.items():
        if item["cell"] in cells and item["cell"] != "ac_hold":
            found |= {(name, port) for port, node in zip(cells[item["cell"]]["ports"], item["nodes"]) if node == net}
    return found


def check_holds(cells, items):
    """Each hold sits on its wire with the driving block on its near side and the held input on its far side."""
    joined, _ = merge_probes(items, holds_too=False)
    holds = {name.split(".")[-1]: item for name, item in joined.items() if item["cell"] == "ac_hold"}
    assert set(holds) == set(HOLDS), f"holds {sorted(holds)}"
    for name, (near_expected, far_expected) in HOLDS.items():
        near, far = (ports_on(joined, cells, net) for net in holds[name]["nodes"])
        assert near and far, f"{name}: a side with no block"
        if near_expected is not None:
            assert near == near_expected, f"{name}: near side holds {sorted(near)}"
        if far_expected is not None:
            assert far == far_expected, f"{name}: held side holds {sorted(far)}"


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
    reference = blocks(netlist.read(os.path.join(ROOT, "spice", "sigrail.sp")), "sigrail_analog")
    cells = netlist.read(os.path.join(ROOT, "benches", deck))
    items = blocks(cells, "sigrail_open")
    opened, found = merge_probes(items)
    assert found == PROBES | set(HOLDS)
    same_wiring(reference, opened)
    check_holds(cells, items)


# an edit of one line of the opened top level: the line's first word, the text it replaces, the new text
MISWIRINGS = [
    ("xea1", " nb_ea1 ", " nb_ea2 "),
    ("xhold_loop4", " vb vb_held ", " vb_held vb "),
    ("xhold_vset", " vset_out vset ", " vset vset_out "),
    ("xea2", " VOUT ", " vouts_held "),
]


@pytest.mark.parametrize("first, old, new", MISWIRINGS)
def test_a_miswired_deck_is_caught(tmp_path, first, old, new):
    print(f"{first}: {old.strip()} becomes {new.strip()}, which must fail")
    text = open(os.path.join(ROOT, "benches", "stb_open.inc")).read()
    lines = text.split("\n")
    row = next(k for k, line in enumerate(lines) if line.startswith(first + " "))
    lines[row] = lines[row].replace(old, new)
    swapped = "\n".join(lines)
    assert swapped != text
    path = tmp_path / "stb_open.inc"
    path.write_text(swapped.replace('"../spice/', f'"{ROOT}/spice/').replace('"core_open.inc"', f'"{ROOT}/benches/core_open.inc"'))
    reference = blocks(netlist.read(os.path.join(ROOT, "spice", "sigrail.sp")), "sigrail_analog")
    cells = netlist.read(str(path))
    items = blocks(cells, "sigrail_open")
    opened, _ = merge_probes(items)
    with pytest.raises(AssertionError):
        same_wiring(reference, opened)
        check_holds(cells, items)


def hold_values(deck):
    """The inductance and capacitance that a stability deck gives a hold for its held readings."""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    inductance = re.search(r"^alter l\.xdut\.xhold_\w+\.lhold = (\S+)", text, re.M)
    capacitance = re.search(r"^alter c\.xdut\.xhold_\w+\.chold = (\S+)", text, re.M)
    assert inductance and capacitance, f"{deck}: no held reading"
    return inductance[1], capacitance[1]


@pytest.mark.parametrize("deck", DECKS)
def test_hold_keeps_dc_and_opens_ac(tmp_path, deck):
    print(f"the hold of {deck} in ngspice: a wire when closed, DC only when held")
    assert shutil.which("ngspice"), "ngspice is needed"
    text = open(os.path.join(ROOT, "benches", "stb_open.inc")).read()
    fixture = re.search(r"^\.subckt ac_hold .*?^\.ends ac_hold", text, re.M | re.S)
    assert fixture, "stb_open.inc defines no ac_hold"
    inductance, capacitance = hold_values(deck)
    (tmp_path / "hold.sp").write_text(f"""hold between a 1 kOhm source and a 1 MOhm input
{fixture[0]}
vdrive source 0 dc 0.7 ac 1
rdrive source near 1k
xhold near far ac_hold
rinput far 0 1meg
.control
op
print v(far)
ac dec 5 10 10g
let gain = mag(v(far))
print vecmax(gain) vecmin(gain)
alter l.xhold.lhold = {inductance}
alter c.xhold.chold = {capacitance}
op
print v(far)
ac dec 5 10 10g
let gain = mag(v(far))
print vecmax(gain)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    values = [float(value) for value in re.findall(r"^\S+ = (\S+)", done.stdout, re.M)]
    assert len(values) == 5, done.stdout[-2000:]
    dc_closed, ac_closed_high, ac_closed_low, dc_held, ac_held = values
    expected = 0.7 * 1e6 / (1e6 + 1e3)
    assert dc_closed == pytest.approx(expected, rel=1e-6)
    assert dc_held == pytest.approx(expected, rel=1e-6)
    assert ac_closed_high == pytest.approx(1e6 / (1e6 + 1e3), rel=1e-3)
    assert ac_closed_low == pytest.approx(1e6 / (1e6 + 1e3), rel=1e-3)
    assert ac_held < 1e-6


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


# the holds open during each reading of the stability decks
READINGS = {
    **{(probe, "closed"): set() for probe in PROBES},
    ("loop1", "held"): {"vset"},
    ("loop2", "held"): {"loop3", "loop4"},
    ("loop3", "held"): {"loop4"},
}


def readings(text):
    """Replay a deck's control block and give, for each reading it writes, the holds open at that time."""
    values, probes, found = {}, [], {}
    for line in text.split("\n"):
        words = line.split()
        match = re.fullmatch(r"alter ([lc])\.xdut\.xhold_(\w+)\.[lc]hold = (\S+)", line.strip())
        if match:
            values[(match[2], match[1])] = float(match[3])
        elif words[:2] == ["foreach", "probe"]:
            probes = words[2:]
        elif words[:1] == ["wrdata"]:
            match = re.fullmatch(r"stb_\{\$probe\}(_held)?_([12])\.txt", words[1])
            assert match, f"unexpected run file {words[1]}"
            opened = set()
            for name in {name for name, _ in values}:
                inductance, capacitance = values.get((name, "l"), 1e-12), values.get((name, "c"), 1e-18)
                assert (inductance >= 1) == (capacitance >= 1e-3), f"xhold_{name} is half open"
                if inductance >= 1:
                    opened.add(name)
            for probe in probes:
                key = (probe, "held" if match[1] else "closed")
                assert found.setdefault(key, opened) == opened, f"{key}: the two runs see other holds"
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_held_readings_open_the_masking_loops(deck):
    print(f"holds open in each reading of {deck}")
    assert readings(open(os.path.join(ROOT, "benches", deck)).read()) == READINGS


# an edit of a stability deck's control block: the text it replaces and the new text
CONTROL_SLIPS = [
    ("alter l.xdut.xhold_loop4.lhold = 1e6\n", ""),
    ("alter c.xdut.xhold_vset.chold = 1\n", ""),
    ("alter l.xdut.xhold_loop3.lhold = 1e-12\nalter c.xdut.xhold_loop3.chold = 1e-18\n", ""),
    ("foreach probe loop2\n", "foreach probe loop3\n"),
]


@pytest.mark.parametrize("old, new", CONTROL_SLIPS)
def test_a_slip_in_the_held_readings_is_caught(old, new):
    print(f"{old.strip()!r} becomes {new.strip()!r}, which must fail")
    text = open(os.path.join(ROOT, "benches", "stb_fast.sp")).read()
    assert text.count(old) == 1
    with pytest.raises(AssertionError):
        assert readings(text.replace(old, new)) == READINGS
