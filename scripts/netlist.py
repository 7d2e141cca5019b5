"""SPICE netlist reader for the project's own checks"""

import os
import re

KIT_MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


class NetlistError(Exception):
    pass


def logical_lines(path, seen=None):
    """Lines of a file and the files it includes, with continuations joined and comments dropped."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.sub(r"\s(\$|;).*", "", raw.rstrip("\n")).strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation with nothing before it")
                lines[-1] += " " + line[1:].strip()
                continue
            match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
            if match:
                lines.extend(logical_lines(os.path.join(os.path.dirname(path), match[1]), seen))
                continue
            lines.append(line)
    return lines


def parse(lines):
    """Subcircuits by lower-case name, each with its ports and its instances (name, nodes, cell, parameters),
    and the top-level instances under the name ''."""
    cells = {"": {"ports": [], "instances": []}}
    current = ""
    inside_control = False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".control":
            inside_control = True
        elif first == ".endc":
            inside_control = False
        if inside_control or first == ".endc":
            continue
        if first == ".subckt":
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[current] = {"ports": [port.lower() for port in ports], "instances": []}
        elif first == ".ends":
            current = ""
        elif first[0] in "xmrcvibelgdq":
            cells[current]["instances"].append(element(words))
    return cells


def element(words):
    name = words[0].lower()
    rest = [word for word in words[1:] if word.lower() != "params:"]
    bare = [word for word in rest if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in rest if "=" in word)
    if name[0] == "x":
        return {"name": name, "nodes": [node.lower() for node in bare[:-1]], "cell": bare[-1].lower(), "parameters": parameters}
    count = {"m": 4, "q": 3}.get(name[0], 2)
    return {"name": name, "nodes": [node.lower() for node in bare[:count]], "cell": name[0], "parameters": parameters,
            "value": " ".join(bare[count:])}


def read(path):
    return parse(logical_lines(path))


def flatten(cells, top, nodes, prefix, stop=lambda cell: False):
    """Every leaf element below an instance of top, with node names as ngspice gives them."""
    if top not in cells:
        raise NetlistError(f"subcircuit {top} is not defined")
    ports = cells[top]["ports"]
    if len(ports) != len(nodes):
        raise NetlistError(f"{prefix}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name in mapping:
            return mapping[name]
        return name if name == "0" else f"{prefix}.{name}"

    found = []
    for instance in cells[top]["instances"]:
        joined = [net(node) for node in instance["nodes"]]
        path = f"{prefix}.{instance['name']}"
        if instance["cell"] in cells and not stop(instance["cell"]):
            found += flatten(cells, instance["cell"], joined, path, stop)
        else:
            found.append({**instance, "name": path, "nodes": joined})
    return found
