"""Tests of the datasheet plot script's own parsing"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plots  # noqa: E402

SIM_LOG = """\
step_fast tt: vstart=1.1998, vlow=1.0689, undershoot_mv=130.88, load_ma=9.9601
row undershoot_fast, missed: 130.876 mV (at most 120) at tt
Not a sign-off. Configured netlists; runs in build/plots/step_fast/spec
"""

SWEEP_LOG = """\
startup tt iload=0 vdd=1.62: t_high=none, t_enable=1.0007e-06, vpeak_v=1.2087
startup tt iload=0.01 vdd=1.98: t_enable=1.0007e-06, t_high=3.5368e-06, vpeak_v=1.2252 and 4 more
"""

DECK = """\
* a bench
v1 in 0 dc 1
.control
tran 2n 15u uic
let load = i(v1)
print load
.endc
.end
"""


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_sim_log_single_run():
    print("one run at tt, with a missed row after it")
    runs = plots.parse_sim_log("step_fast", SIM_LOG)
    assert list(runs) == [()]
    assert runs[()]["undershoot_mv"] == "130.88"
    assert float(runs[()]["load_ma"]) == pytest.approx(9.9601)


def test_sim_log_sweep():
    print("a sweep over iload and vdd, a measure without an event, a shortened line")
    runs = plots.parse_sim_log("startup", SWEEP_LOG)
    assert set(runs) == {(("iload", 0.0), ("vdd", 1.62)), (("iload", 0.01), ("vdd", 1.98))}
    assert runs[(("iload", 0.0), ("vdd", 1.62))]["t_high"] == "none"
    assert runs[(("iload", 0.01), ("vdd", 1.98))]["vpeak_v"] == "1.2252"


def test_sim_log_failed_run():
    print("a run whose command failed is an error")
    text = SWEEP_LOG + "startup tt iload=0 vdd=1.98: the command of bench startup exited with 1: see command.log\n"
    with pytest.raises(plots.PlotError, match="exited with 1"):
        plots.parse_sim_log("startup", text)


def test_sim_log_without_runs():
    print("a log that names no run of the bench is an error")
    with pytest.raises(plots.PlotError, match="no run"):
        plots.parse_sim_log("psrr", SIM_LOG)
    with pytest.raises(plots.PlotError, match="no run"):
        plots.parse_sim_log("step_fast", "")


def test_run_names():
    print("run folder names back to their settings")
    assert plots.parse_run_name("tt") == ()
    assert plots.parse_run_name("tt_iload_0.01") == (("iload", 0.01),)
    assert plots.parse_run_name("tt_iload_0_vdd_1.62") == (("iload", 0.0), ("vdd", 1.62))
    assert plots.parse_run_name("tt_vdd_ao_1.08") == (("vdd_ao", 1.08),)
    assert plots.parse_run_name("tt_iload_1e-05") == (("iload", 1e-05),)
    for name in ["ss_cold", "tt_iload", "tt_iload_x", "tt_iload_0.01_", "tt_iload_0.01vdd_1.62", "ttx"]:
        with pytest.raises(plots.PlotError):
            plots.parse_run_name(name)


def test_wrdata_real(tmp_path):
    print("a transient wrdata file with a known answer")
    path = write(tmp_path / "tran.txt", " time v(vout) @n.xload.xn.nsg13_hv_nmos[ids] \n"
                 " 0.0e+00 1.2e+00 5.0e-07 \n 1.0e-08 1.1e+00 1.0e-02 \n 2.0e-08 1.15e+00 1.0e-02 \n")
    columns = plots.read_wrdata(path, "time", ["v(vout)", plots.LOAD])
    assert columns["time"] == pytest.approx([0, 1e-8, 2e-8])
    assert columns["v(vout)"] == pytest.approx([1.2, 1.1, 1.15])
    assert columns[plots.LOAD] == pytest.approx([5e-7, 1e-2, 1e-2])


def test_wrdata_complex(tmp_path):
    print("an AC wrdata file, where a complex vector takes two columns under one name")
    path = write(tmp_path / "ac.txt", " frequency v(vout) v(vout) \n"
                 " 1.0e+03 1.0e-02 0.0e+00 \n 1.0e+04 0.0e+00 -1.0e-01 \n")
    columns = plots.read_wrdata(path, "frequency", ["v(vout)"])
    assert np.iscomplexobj(columns["v(vout)"])
    assert -20 * np.log10(np.abs(columns["v(vout)"])) == pytest.approx([40, 20])
    assert np.angle(columns["v(vout)"][1], deg=True) == pytest.approx(-90)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    (" time v(vout) \n 0 1.2 \n", "1 points"),
    (" time v(vout) \n 0 1.2 \n 1e-9 \n", "1 values for 2 columns"),
    (" time v(vout) \n 0 1.2 \n 1e-9 1.2x \n", "not a number"),
    (" time v(vout) \n 0 1.2 \n 1e-9 nan \n", "nan"),
    (" time v(vout) \n 1e-9 1.2 \n 0 1.2 \n", "does not rise"),
    (" time v(en) \n 0 1.2 \n 1e-9 1.2 \n", "no column v\\(vout\\)"),
    (" frequency v(vout) \n 0 1.2 \n 1e-9 1.2 \n", "expected 'time'"),
])
def test_wrdata_garbled(tmp_path, text, message):
    print(f"a garbled wrdata file fails: {message}")
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_wrdata(path, "time", ["v(vout)"])


def test_wrdata_missing(tmp_path):
    print("a missing wrdata file fails")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_wrdata(str(tmp_path / "none.txt"), "time", ["v(vout)"])


def test_wrdata_after_the_analysis():
    print("the wrdata goes right after the tran line, and one thread is set first")
    lines = plots.with_wrdata(DECK, "tran", "plot.txt", ["v(vout)", "v(en)"]).split("\n")
    control = lines.index(".control")
    assert lines[control + 1] == "set num_threads=1"
    tran = lines.index("tran 2n 15u uic")
    assert lines[tran + 1:tran + 4] == ["set wr_vecnames", "set wr_singlescale", "wrdata plot.txt v(vout) v(en)"]
    assert lines[tran + 4] == "let load = i(v1)"
    assert [line for line in lines if not line.startswith(("set ", "wrdata "))] == DECK.split("\n")


def test_wrdata_needs_the_analysis():
    print("a deck without a control block or without the analysis fails")
    with pytest.raises(plots.PlotError, match="no control block"):
        plots.with_wrdata("* a bench\nv1 in 0 1\n.tran 1n 1u\n.end\n", "tran", "plot.txt", ["v(vout)"])
    with pytest.raises(plots.PlotError, match="no ac line"):
        plots.with_wrdata(DECK, "ac", "plot.txt", ["v(vout)"])


def test_deck_errors():
    print("a failed measure passes only where signoff reported it as none")
    log = "No. of Data Rows : 1200\nError: measure  t_high  when(WHEN) : out of interval\nsettle_us = 1.6\n"
    assert plots.deck_errors(log, ["t_high"]) == []
    assert plots.deck_errors(log) == ["Error: measure  t_high  when(WHEN) : out of interval"]
    assert plots.deck_errors("Error on line 263 or its substitute:\n", ["t_high"]) == ["Error on line 263 or its substitute:"]


def test_window_mean():
    print("time average of a ramp and of a piecewise-linear wave, between points")
    time = np.array([0.0, 1.0, 2.0, 4.0])
    assert plots.window_mean(time, np.array([0.0, 1.0, 2.0, 4.0]), 0.5, 3.0) == pytest.approx(1.75)
    assert plots.window_mean(time, np.array([1.0, 1.0, 3.0, 3.0]), 0.0, 4.0) == pytest.approx(2.25)


def test_unwrapped_phase():
    print("a phase that passes -180 deg is drawn without jumps and lies within +-180 at the crossover")
    frequency = np.logspace(0, 6, 601)
    s = 1j * frequency / 1e3
    gain = -1e3 / (1 + s) ** 3
    phase = plots.unwrapped_phase(frequency, gain, [1e4])
    assert np.max(np.abs(np.diff(phase))) < 10
    at = np.argmin(np.abs(frequency - 1e4))
    assert -180 < phase[at] <= 180
    assert phase[at] == pytest.approx(np.angle(gain[at], deg=True))


def lay_out_runs(top, log, folders, cells="* The cells of bench startup\n* core, extracted by Magic\n"):
    write(top / "startup.log", log)
    for name in folders:
        folder = top / "startup" / "spec" / "startup" / name
        folder.mkdir(parents=True)
        write(folder / "cells.spice", cells)


def test_bench_runs(tmp_path, monkeypatch):
    print("each run folder is paired with its figures")
    monkeypatch.setattr(plots, "OUT", str(tmp_path))
    lay_out_runs(tmp_path, SWEEP_LOG, ["tt_iload_0_vdd_1.62", "tt_iload_0.01_vdd_1.98"])
    runs = sorted(plots.bench_runs("startup"), key=lambda run: run[0]["iload"])
    assert [(settings, figures["vpeak_v"]) for settings, _, figures in runs] == [
        ({"iload": 0.0, "vdd": 1.62}, "1.2087"), ({"iload": 0.01, "vdd": 1.98}, "1.2252")]


@pytest.mark.parametrize("log, folders, cells, message", [
    (None, [], None, "no signoff sim log"),
    (SWEEP_LOG, [], None, "no run folders"),
    (SWEEP_LOG, ["tt_iload_0_vdd_1.62"], None, "1 run folders for 2 runs"),
    (SWEEP_LOG, ["tt_iload_0_vdd_1.62", "tt_iload_0.01_vdd_1.98", "tt_iload_0_vdd_1.98"], None, "no figures"),
    (SWEEP_LOG, ["tt_iload_0_vdd_1.62", "tt_iload_0.01_vdd_1.98"], "* core\n", "not the extracted layout"),
])
def test_bench_runs_missing(tmp_path, monkeypatch, log, folders, cells, message):
    print(f"a missing or unpaired run fails: {message}")
    monkeypatch.setattr(plots, "OUT", str(tmp_path))
    if log is not None:
        if folders:
            lay_out_runs(tmp_path, log, folders, *([cells] if cells else []))
        else:
            write(tmp_path / "startup.log", log)
    with pytest.raises(plots.PlotError, match=message):
        plots.bench_runs("startup")
