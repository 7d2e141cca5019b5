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


CORE_PORTS = "VIN VOUT VSET VA_P VA_B NB PB EN_H VSS"


def opened(tmp_path, body, extra=""):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n{extra}.subckt core {CORE_PORTS}\n{body}.ends core\n")
    deck = ['.subckt sigrail_open VIN VSS', f'xcore VIN VIN VIN VIN VIN VIN VIN VIN VSS a b core_open', '.ends sigrail_open']
    lines = acbench.with_netlist(deck, str(path))
    start = lines.index(f".subckt core_open {CORE_PORTS} VD_O VD_I")
    return lines[start + 1:lines.index(".ends core_open")]


def test_extracted_core_opens_at_vd(tmp_path):
    print("flat core: drains and sources on VD_O, gates and parasitics on VD_I")
    body = ("X1 vd PFOLD VIN VIN sg13_hv_pmos w=2u l=1u\n"
            "X2 VG vd VIN VIN sg13_hv_pmos w=4u l=0.4u\n"
            "X3 MID vd VSS rppd w=1u l=100u\n"
            "Cw1 VIN vd 1e-15\n")
    lines = opened(tmp_path, body)
    assert lines == ["X1 VD_O PFOLD VIN VIN sg13_hv_pmos w=2u l=1u", "X2 VG VD_I VIN VIN sg13_hv_pmos w=4u l=0.4u",
                     "X3 MID VD_I VSS rppd w=1u l=100u", "Cw1 VIN VD_I 1e-15"]


def test_schematic_core_opens_at_the_buffer_ports(tmp_path):
    print("hierarchical core: the buffer's VD_O and VD_I ports, the network on VD_I")
    buffer = ".subckt ffvf_buf VG VD_O VD_I VSS\nX1 VD_O VG VSS VSS sg13_hv_nmos w=1u l=1u\n.ends ffvf_buf\n"
    body = "XBUF VG VD VD VSS ffvf_buf\nXZC VD VSS rc_net\n"
    lines = opened(tmp_path, body, buffer)
    assert lines == ["XBUF VG VD_O VD_I VSS ffvf_buf", "XZC VD_I VSS rc_net"]


@pytest.mark.parametrize("body", ["X1 VD2 G VSS VSS sg13_hv_nmos w=1u l=1u\n", "C1 vd VSS 1e-15\n"])
def test_core_without_a_split_vd_fails(tmp_path, body):
    print("no net VD, or VD with loads only")
    with pytest.raises(acbench.BenchError):
        opened(tmp_path, body)


def test_deck_that_uses_no_netlist_cell_fails(tmp_path):
    print("a deck that would simulate none of the given netlist")
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt core {CORE_PORTS}\n.ends core\n")
    with pytest.raises(acbench.BenchError):
        acbench.with_netlist(["r1 a 0 1k"], str(path))


def test_netlist_replaces_the_deck_cells(tmp_path):
    print("the deck's own core and its parts give way to the netlist's")
    part = tmp_path / "part.sp"
    part.write_text(".subckt core A B\nr1 A B 1\n.ends core\n.subckt other A\nr1 A 0 1\n.ends other\n")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core A B\nr1 A B 2\n.ends core\n")
    lines = acbench.with_netlist([f'.include "{part}"', "x1 a b core", "x2 a other"], str(path))
    assert lines == [".subckt other A", "r1 A 0 1", ".ends other", "x1 a b core", "x2 a other", f'.include "{path}"']
