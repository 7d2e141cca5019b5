"""Tests of the settled-point runner of the AC benches"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import acbench  # noqa: E402


def test_nodesets_take_the_last_row(tmp_path):
    print("nodesets from the last settled row, node voltages only")
    path = tmp_path / "settled.txt"
    path.write_text(" time vout xdut.vg i(vin) @n.x1[ids]\n 1e-6 0.5 1.7 -1e-3 1e-6\n 2e-6 1.2 1.3 -2e-3 2e-6\n")
    cards = acbench.nodesets(str(path))
    assert cards == [".nodeset v(vout)=1.2", ".nodeset v(xdut.vg)=1.3"]


@pytest.mark.parametrize("text", ["", " time vout\n", " time vout xdut.vg\n 1e-6 1.2\n"])
def test_unusable_settled_file_fails(tmp_path, text):
    print("an empty or ragged settled file")
    path = tmp_path / "settled.txt"
    path.write_text(text)
    with pytest.raises(acbench.BenchError):
        acbench.nodesets(str(path))


def test_includes_become_absolute(tmp_path):
    print("deck split into circuit and control, includes made absolute")
    deck = tmp_path / "bench.sp"
    deck.write_text('* title\n.include "part.sp"\nr1 a 0 1k\n.control\nop\n.endc\n.end\n')
    circuit, control = acbench.split_deck(str(deck))
    assert circuit[0] == f'.include "{tmp_path / "part.sp"}"'
    assert control == ["op"]


def test_missing_header_or_deck_fails(tmp_path):
    print("no header file, then no deck")
    script = os.path.join(ROOT, "scripts", "acbench.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"))
    done = subprocess.run([sys.executable, script, os.path.join(ROOT, "benches", "psrr.sp")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    env["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
    done = subprocess.run([sys.executable, script, str(tmp_path / "nodeck.sp")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and not done.stdout
