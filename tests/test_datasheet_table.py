"""Datasheet table from a run's figures"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_worst_and_typical(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nstep,tt,131.4,mV,c\nstep,ss_cold,240.2,mV,c\n"
                 "step,ff_hot,127.2,mV,c\nmargin,ff_hot,38.9,deg,c\nmargin,tt,46.1,deg,c\n")
    limits = {"step": {"name": "step", "figure": "step_fast.undershoot_mv", "max": 120, "unit": "mV", "about": "Step"},
              "margin": {"name": "margin", "figure": "stb_fast.pm", "min": 35, "unit": "deg", "about": "Margin"}}
    lines = datasheet_table.table(limits, datasheet_table.figures(path), "run A").split("\n")
    assert lines[2] == "| Step | at most 120 mV | 131.4 | 240.2 | ss_cold | extracted core | missed |"
    assert lines[3] == "| Margin | at least 35 deg | 46.1 | 38.9 | ff_hot | extracted core | met |"


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_in_both_orders(order):
    entries = [("tt", order[0], "x"), ("ff_hot", order[1], "x")]
    assert datasheet_table.worst({"name": "a", "max": 2}, entries)[1] == 3.0
    assert datasheet_table.worst({"name": "a", "min": 2}, entries)[1] == 1.0


def test_sources_follow_the_bench(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nctrl_bench,tt,0,,c\nagreement,tt,12,%,c\n")
    limits = {"ctrl_bench": {"name": "ctrl_bench", "figure": "ctrl.failures", "max": 0, "about": "Bench"},
              "agreement": {"name": "agreement", "figure": "model.undershoot_err_pct", "max": 20, "unit": "%",
                            "about": "Agreement"}}
    text = datasheet_table.table(limits, datasheet_table.figures(path), "run A")
    assert "| RTL in Icarus | met |" in text
    assert "| model and extracted core | met |" in text


def test_unmeasured_row_is_written_down(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nother,tt,1,mV,c\n")
    limits = {"step": {"name": "step", "figure": "step_fast.undershoot_mv", "max": 120, "about": "Step"}}
    assert "no figure in the run A, so not met" in datasheet_table.table(limits, datasheet_table.figures(path), "run A")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.figures(str(tmp_path / "absent.csv"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.figures(write(tmp_path, "row,where,value,unit\nstep,tt,fast,mV\n"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.figures(write(tmp_path, "name,value\nstep,1\n"))


def test_bars_in_a_row_text_are_escaped(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nerr,tt,1,mV,c\n")
    limits = {"err": {"name": "err", "figure": "dc.err", "max": 20, "unit": "mV", "about": "worst |VOUT - 1.20 V|"}}
    line = datasheet_table.table(limits, datasheet_table.figures(path), "run A").split("\n")[2]
    assert line.startswith("| worst \\|VOUT - 1.20 V\\| | at most 20 mV |")
    assert line.replace("\\|", "").count("|") == 8
