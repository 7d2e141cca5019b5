#!/usr/bin/env python3
"""Tian loop gain of each stability probe"""

import math
import os
import sys

import numpy as np


class ProbeError(Exception):
    pass


def read_run(path):
    """Frequency and the complex node voltage and probe current of one wrdata file."""
    if not os.path.isfile(path):
        raise ProbeError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 6:
                raise ProbeError(f"{path}:{number}: {len(words)} columns, expected 6 (f re im f re im)")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ProbeError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise ProbeError(f"{path}: {len(rows)} points, need 2 or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path}: holds nan or inf")
    if np.any(data[:, 0] != data[:, 3]) or np.any(np.diff(data[:, 0]) <= 0):
        raise ProbeError(f"{path}: frequencies do not rise, or differ between columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def tian(v1, i1, v2, i2):
    """Return ratio from a voltage-injection run (1) and a current-injection run (2).

    v is the node on the driven side of the probe, where the current is injected, and i is the
    current through the series source, whose plus terminal faces the driven side.
    """
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def crossings(frequency, gain):
    """Each frequency where |T| passes 1, with the phase there, interpolated in log f."""
    level = np.log(np.abs(gain))
    found = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        if level[k] == 0 and k > 0:
            continue
        share = level[k] / (level[k] - level[k + 1]) if level[k] != level[k + 1] else 0.0
        low, high = np.angle(gain[k], deg=True), np.angle(gain[k + 1], deg=True)
        high = low + wrap(high - low)
        at = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
        found.append((at, low + share * (high - low)))
    return found


def margins(frequency, gain):
    """Phase margin (worst over every crossing), crossovers and DC return ratio of one loop.

    The DC return ratio keeps its sign. A loop nested in slower integrating loops can return with the
    opposite sign at DC, so the sign alone is not taken as positive feedback.
    """
    dc = gain[0]
    found = crossings(frequency, gain)
    result = {"dc_db": 20 * math.log10(abs(dc)), "rr": float(dc.real), "crossings": [at for at, _ in found]}
    if abs(gain[-1]) >= 1:
        # Gain left at the top of the sweep is no margin at all.
        result["pm_deg"] = -180.0
    elif not found:
        result["pm_deg"] = 180.0
    else:
        result["pm_deg"] = min(180.0 - abs(wrap(phase)) for _, phase in found)
    result["fc_mhz"] = max(result["crossings"], default=0.0) / 1e6
    return result


def probe(folder, name):
    f1, v1, i1 = read_run(os.path.join(folder, f"stb_{name}_1.txt"))
    f2, v2, i2 = read_run(os.path.join(folder, f"stb_{name}_2.txt"))
    if len(f1) != len(f2) or np.any(f1 != f2):
        raise ProbeError(f"probe {name}: the two runs have other frequencies")
    return margins(f1, tian(v1, i1, v2, i2))


def worse(closed, held):
    """The worse of a loop's two readings: every other loop closed, and its masking loops held.

    The margin and the crossover come from the reading with the lower margin, so that they stay a
    pair; the DC return ratio is the smaller of the two.
    """
    by_margin = min(closed, held, key=lambda result: result["pm_deg"])
    by_gain = min(closed, held, key=lambda result: result["dc_db"])
    return {"pm_deg": by_margin["pm_deg"], "fc_mhz": by_margin["fc_mhz"], "crossings": by_margin["crossings"],
            "dc_db": by_gain["dc_db"], "rr": by_gain["rr"]}


def report(name, result):
    print(f"pm_{name}_deg = {result['pm_deg']:.3f}")
    print(f"fc_{name}_mhz = {result['fc_mhz']:.6g}")
    print(f"dc_{name}_db = {result['dc_db']:.3f}")
    print(f"rr_{name} = {result['rr']:.6g}")
    print(f"ncross_{name} = {len(result['crossings'])}")
    for k, at in enumerate(result["crossings"], 1):
        print(f"fc{k}_{name}_mhz = {at / 1e6:.6g}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv and argv[0] == "--dir":
        folder, argv = argv[1], argv[2:]
    if not argv:
        print("error: name one probe or more (NAME, or NAME:held for a loop with a held reading)", file=sys.stderr)
        return 2
    results = []
    try:
        for word in argv:
            name, _, kind = word.partition(":")
            if kind not in ("", "held"):
                raise ProbeError(f"{word}: unknown reading {kind!r}")
            if kind:
                closed, held = probe(folder, name), probe(folder, f"{name}_held")
                results += [(f"{name}_closed", closed), (f"{name}_held", held), (name, worse(closed, held))]
            else:
                results.append((name, probe(folder, name)))
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, result in results:
        report(name, result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
