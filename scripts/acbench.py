#!/usr/bin/env python3
"""Run an AC testbench from a settled transient operating point"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

# The step limit is given, because ngspice would otherwise take (tstop - tstart) / 50, 2 ns here, over the whole run.
SETTLE = "tran 10n 25u 24.9u 10n uic"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


def split_deck(path):
    """The circuit lines of a deck, with its includes made absolute, and its control block."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such deck")
    folder = os.path.dirname(os.path.abspath(path))
    lines = open(path).read().split("\n")[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if word == ".end":
            break
        match = re.match(r"""(\.include\s+)['"]?([^'"\s]+)['"]?""", line.strip(), re.I)
        if match and not inside:
            line = f'{match[1]}"{os.path.join(folder, match[2])}"'
        (control if inside else circuit).append(line)
    if not control:
        raise BenchError(f"{path}: no control block")
    return circuit, control


def inline(circuit):
    """The circuit lines with every include read in, so that subcircuits can be swapped."""
    lines = []
    for line in circuit:
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line.strip(), re.I)
        try:
            lines.extend(netlist.logical_lines(match[1]) if match else [line])
        except netlist.NetlistError as error:
            raise BenchError(str(error))
    return lines


def drop_subcircuits(lines, names):
    """The lines without the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif not skipping:
            kept.append(line)
        elif first == ".ends":
            skipping = False
    return kept


def node_count(words, cells):
    """How many of an element line's words after its name are nodes."""
    bare = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    kind = words[0][0].lower()
    if kind == "x":
        return len(bare) - 1
    return {"m": 4, "q": 3}.get(kind, 2)


def opened_core(lines, path):
    """core_open from the core in a netlist: VD split into VD_O, the folding node's drains, and VD_I,
    everything that VD drives."""
    cells = netlist.parse(lines)
    if "core" not in cells:
        raise BenchError(f"{path}: no subcircuit core")
    body, inside, ports = [], False, None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and words[1].lower() == "core":
            inside, ports = True, words[2:]
        elif inside and first == ".ends":
            break
        elif inside:
            body.append(words)
    if {"vd_o", "vd_i"} & {port.lower() for port in ports}:
        raise BenchError(f"{path}: core already has a port VD_O or VD_I")
    split, sides = [], set()
    for words in body:
        if words[0][0] == "." or words[0][0].lower() not in "xmrcvibelgdq":
            split.append(" ".join(words))
            continue
        count = node_count(words, cells)
        cell = [word for word in words[1:] if "=" not in word][-1].lower()
        mos = words[0][0].lower() == "m" or netlist.KIT_MOS.match(cell)
        cell_ports = cells.get(cell, {}).get("ports", [])
        for place in range(1, count + 1):
            if words[place].lower() != "vd":
                continue
            if mos:
                side = "VD_O" if place in (1, 3) else "VD_I"
            elif place - 1 < len(cell_ports) and cell_ports[place - 1] == "vd_o":
                side = "VD_O"
            else:
                side = "VD_I"
            words = words[:place] + [side] + words[place + 1:]
            sides.add(side)
        split.append(" ".join(words))
    if sides != {"VD_O", "VD_I"}:
        raise BenchError(f"{path}: the core has no net VD with drains on one side and loads on the other")
    return [f".subckt core_open {' '.join(ports)} VD_O VD_I"] + split + [".ends core_open"]


def with_netlist(circuit, path):
    """The circuit with the core taken from a netlist, opened at VD where the deck asks for core_open."""
    try:
        lines = netlist.logical_lines(path)
    except netlist.NetlistError as error:
        raise BenchError(str(error))
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ")}
    deck = drop_subcircuits(inline(circuit), defined | {"core_open"})
    used = set()
    for line in deck:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x":
            used.add(words[-1].lower())
    if not used & (defined | {"core_open"}):
        raise BenchError(f"the deck uses no subcircuit of {path}")
    deck.append(f'.include "{os.path.abspath(path)}"')
    if "core_open" in used:
        deck.extend(opened_core(lines, path))
    return deck


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit code %d' % done.returncode])[0].strip()}; see {name}.log")
    return log


def nodesets(path):
    """Nodeset cards from the last row of a wrdata file written with vector names."""
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no settled point")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise BenchError(f"{path}: {len(names)} names for {len(last)} values")
    cards = []
    for name, value in zip(names[1:], last[1:]):
        match = re.fullmatch(r"v\(([^()#@]+)\)", name) or re.fullmatch(r"([^()#@]+)", name)
        if match and not name.startswith("time"):
            cards.append(f".nodeset v({match[1]})={float(value):.6g}")
    if not cards:
        raise BenchError(f"{path}: no node voltages")
    return cards


def main(argv):
    if not argv:
        print("usage: acbench.py DECK [POST ...]", file=sys.stderr)
        return 2
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    try:
        if not os.path.isfile(header):
            raise BenchError(f"no header file {header!r}")
        circuit, control = split_deck(argv[0])
        core = os.environ.get("SIGNOFF_NETLIST")
        if core:
            print(f"taking the core from {core}", file=sys.stderr)
            circuit = with_netlist(circuit, core)
        title = f"* {os.path.basename(argv[0])}\n.include \"{os.path.abspath(header)}\"\n"
        # The corner's parameters go last, because the last .param wins over a deck's defaults.
        params = [line for line in open(header).read().split("\n") if line.lower().startswith(".param")]
        body = "\n".join(circuit + params)

        print(f"settling {argv[0]}", file=sys.stderr)
        settle = [".control", SETTLE, "set wr_vecnames", "set wr_singlescale", "wrdata settled.txt all", ".endc", ".end"]
        run(folder, "settle", title + body + "\n" + "\n".join(settle) + "\n")
        cards = nodesets(os.path.join(folder, "settled.txt"))

        print("running the AC deck from the settled point", file=sys.stderr)
        log = run(folder, "ac", title + body + "\n" + "\n".join(cards) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
        if "Transient op" in log or "gmin stepping failed" in log:
            raise BenchError("the operating point did not converge from the settled point; see ac.log")
    except BenchError as error:
        print(f"acbench: {error}", file=sys.stderr)
        return 1
    for line in log.split("\n"):
        if FIGURE.match(line):
            print(line.strip())
    if len(argv) > 1:
        done = subprocess.run(argv[1:], capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            print(f"acbench: {' '.join(argv[1:])} failed", file=sys.stderr)
            return 1
        sys.stdout.write(done.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
