#!/usr/bin/env python3
"""Run an AC testbench from a settled transient operating point"""

import os
import re
import subprocess
import sys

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
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    try:
        if not os.path.isfile(header):
            raise BenchError(f"no header file {header!r}")
        circuit, control = split_deck(argv[0])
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
