"""Tests of the model bench's own measurements"""

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402


def test_pass_law_recovers_threshold_and_factor():
    print("pass device with 0.55 V threshold and 40 mA/V2, one point in saturation and one in triode")
    slope, threshold, factor = 0.06, 0.55, 0.04
    low = (0.75, 0.6, model_bench.pass_current(0.75, 0.6, threshold, factor, slope))
    high = (1.1, 0.4, model_bench.pass_current(1.1, 0.4, threshold, factor, slope))
    assert high[1] < 1.1 - threshold, "the second point must be in triode"
    found = model_bench.pass_law(low, high, slope)
    assert found == pytest.approx((threshold, factor), rel=1e-6)


def test_pass_law_refuses_points_in_the_wrong_order():
    print("VSG at 10 mA below VSG at 1 mA")
    with pytest.raises(model_bench.BenchError):
        model_bench.pass_law((0.9, 0.6, 1e-3), (0.7, 0.6, 10e-3), 0.06)


def test_pass_current_in_saturation_and_triode():
    print("0.5 V of overdrive, 0.6 V and 0.2 V across the device")
    assert model_bench.pass_current(1.05, 0.6, 0.55, 0.04, 0.001) == pytest.approx(0.04 * 0.25, rel=1e-6)
    assert model_bench.pass_current(1.05, 0.2, 0.55, 0.04, 0.001) == pytest.approx(0.04 * (2 * 0.5 * 0.2 - 0.04), rel=1e-6)


def test_two_rates_gives_offset_and_gain():
    print("figure 91 at 20 mV/ns and 167 at 40 mV/ns")
    offset, gain = model_bench.two_rates(91.0, 167.0, 20.0, 40.0)
    assert gain == pytest.approx(3.8)
    assert offset == pytest.approx(15.0)


def test_zero_ratio_from_margin():
    print("crossover over zero for 45 and 60 deg")
    assert model_bench.zero_ratio(45) == pytest.approx(1.0)
    assert model_bench.zero_ratio(60) == pytest.approx(math.sqrt(3))


@pytest.mark.parametrize("margin", [0, -10, 90, 120])
def test_zero_ratio_refuses_margins_outside_the_model(margin):
    print(f"margin {margin} deg")
    with pytest.raises(model_bench.BenchError):
        model_bench.zero_ratio(margin)


@pytest.mark.parametrize("model, transistor, expected", [(120, 100, 20), (80, 100, 20), (131.4, 131.4, 0)])
def test_agreement_is_relative_to_the_transistors(model, transistor, expected):
    print(f"model {model} mV against transistors {transistor} mV")
    assert model_bench.agreement_pct(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(100, 0), (100, -50), (-10, 100), (0, 100)])
def test_agreement_refuses_no_undershoot(model, transistor):
    print(f"model {model} mV, transistors {transistor} mV")
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(model, transistor)


def test_figures_are_read_once_each():
    print("figures among other log lines")
    log = "Note: x\nundershoot_mv = 1.3143e+02\nload_ma = 9.96\n  vstart = 1.1998\n"
    assert model_bench.figures(log, ["undershoot_mv", "load_ma"], "log") == {"undershoot_mv": 131.43, "load_ma": 9.96}


@pytest.mark.parametrize("log", [
    "load_ma = 9.96\n",
    "undershoot_mv = abc\nload_ma = 9.96\n",
    "undershoot_mv = nan\nload_ma = 9.96\n",
    "undershoot_mv = 131\nundershoot_mv = 140\nload_ma = 9.96\n",
    "",
])
def test_missing_or_garbled_figures_fail(log):
    print(f"log {log!r}")
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(log, ["undershoot_mv", "load_ma"], "log")


def test_nodesets_from_an_operating_point(tmp_path):
    print("wrdata of an operating point, branch currents left out")
    path = tmp_path / "core_op.txt"
    path.write_text(" vout xcore.vg vin#branch\n 1.2 1.29 -1e-4\n")
    assert model_bench.nodesets(str(path)) == [".nodeset v(vout)=1.2", ".nodeset v(xcore.vg)=1.29"]


@pytest.mark.parametrize("text", ["", " vout xcore.vg\n", " vout xcore.vg\n 1.2\n"])
def test_unusable_operating_point_fails(tmp_path, text):
    print(f"operating point file {text!r}")
    path = tmp_path / "core_op.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.nodesets(str(path))


def test_failed_slew_measure_fails():
    print("slew figures with one event not found (-1)")
    core = {"fc_1ma_mhz": 31.4, "pm_1ma_deg": 43.6, "cout_pf": 100.0, "vg_idle_v": 1.29, "vout_idle_v": 1.2,
            "vg_1ma_v": 1.0665, "vg_10ma_v": 0.6953, "vout_1ma_v": 1.2246, "vout_10ma_v": 1.3168}
    slew = {"onset_dip_20_mv": 32.7, "vout_rate_20_mv_per_ns": 20.0, "slew_fall_20_mv_per_ns": 91.0,
            "onset_dip_40_mv": -1, "vout_rate_40_mv_per_ns": 40.0, "slew_fall_40_mv_per_ns": 167.1}
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(core, slew, 1.8, 27.0)


def test_bench_without_header_fails(tmp_path):
    print("the bench run without the corner's header")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "nokit.spice"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/model_bench.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no header file" in done.stderr


def test_rate_gain_falling_with_rate_is_held_at_the_mean():
    print("VG fall rate 61 mV/ns at 20 mV/ns and 60 mV/ns at 40 mV/ns")
    core = {"fc_1ma_mhz": 29.2, "pm_1ma_deg": 46.4, "cout_pf": 110.0, "vg_idle_v": 0.9926, "vout_idle_v": 1.2,
            "vg_1ma_v": 0.7774, "vg_10ma_v": 0.3986, "vout_1ma_v": 1.2220, "vout_10ma_v": 1.3000}
    slew = {"onset_dip_20_mv": 20.0, "vout_rate_20_mv_per_ns": 20.0, "slew_fall_20_mv_per_ns": 61.0,
            "onset_dip_40_mv": 31.0, "vout_rate_40_mv_per_ns": 40.0, "slew_fall_40_mv_per_ns": 60.0}
    found = model_bench.model_parameters(core, slew, 1.62, -20.0)
    assert found["G_BOOST_FAST"] == 0
    assert found["SR_BOOST_FAST"] == pytest.approx(60.5e6)
    assert found["T_BOOST"] == pytest.approx(0.55e-9)
    assert found["V_BOOST"] == pytest.approx(9e-3)


def synthetic_ramp(path, vout_rate, onset, vg_rate):
    """VOUT falling from 20 ns at vout_rate, VG flat until onset and falling at vg_rate after it."""
    lines = ["time v(vout) v(xcore.vg)"]
    for k in range(801):
        time = k * 0.05e-9
        vout = 1.2 - vout_rate * max(0.0, time - 20e-9)
        vg = 1.29 - vg_rate * max(0.0, time - onset)
        lines.append(f"{time:.6e} {vout:.9f} {vg:.9f}")
    path.write_text("\n".join(lines) + "\n")


def test_boost_figures_from_a_known_ramp(tmp_path):
    print("VOUT at 20 mV/ns from 20 ns, VG falling at 90 mV/ns from 21.5 ns")
    path = tmp_path / "slew_20.txt"
    synthetic_ramp(path, 20e6, 21.5e-9, 90e6)
    time, vout, vg = model_bench.waveform(str(path))
    dip, vout_rate, vg_rate = model_bench.boost_figures(time, vout, vg, 0.70, "slew_20.txt")
    onset = 21.5e-9 + model_bench.ONSET_DROP / 90e6
    assert dip == pytest.approx(20e6 * (onset - 20e-9), rel=1e-3)
    assert vout_rate == pytest.approx(20e6, rel=1e-3)
    assert vg_rate == pytest.approx(90e6, rel=1e-3)


def test_boost_figures_fail_when_vg_stays(tmp_path):
    print("VG that never reaches its 10 mA level")
    path = tmp_path / "slew_20.txt"
    synthetic_ramp(path, 20e6, 21.5e-9, 1e6)
    time, vout, vg = model_bench.waveform(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.boost_figures(time, vout, vg, 0.70, "slew_20.txt")


@pytest.mark.parametrize("text", ["", "time v(vout)\n0 1.2\n1e-9 1.2\n", "time v(vout) v(xcore.vg)\n0 1.2 x\n1e-9 1.2 1.29\n",
                                  "time v(vout) v(xcore.vg)\n0 1.2 1.29\n1e-9 1.2\n"])
def test_garbled_waveform_fails(tmp_path, text):
    print(f"waveform file {text!r}")
    path = tmp_path / "slew_20.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.waveform(str(path))


STEP_LOAD = os.path.join(ROOT, "tests", "cases", "model_step_load", "step_load.txt")


def test_step_record_columns():
    print("the transistor step's record around the load edge, as ngspice wrote it")
    time, vout, current, vg = model_bench.columns(STEP_LOAD, model_bench.STEP_COLUMNS)
    assert len(time) == len(vout) == len(current) == len(vg) == 33
    assert time[0] == pytest.approx(9.4977879963e-06)
    assert min(current) == pytest.approx(-4.3824009913e-05)
    assert current[-1] == pytest.approx(9.3549743635e-04)


def test_step_record_with_other_columns_fails():
    print("the same record read as a core slew waveform")
    with pytest.raises(model_bench.BenchError):
        model_bench.waveform(STEP_LOAD)


def test_recorded_load_starts_at_the_window():
    print("load pairs from 9.5 us on")
    time, _, current, _ = model_bench.columns(STEP_LOAD, model_bench.STEP_COLUMNS)
    pairs = model_bench.recorded_load(time, current, model_bench.LOAD_FROM)
    assert len(pairs) == 31
    assert pairs[0] == (pytest.approx(9.5017879963e-06), pytest.approx(5.6218110333e-07))
    assert all(later[0] > earlier[0] for earlier, later in zip(pairs, pairs[1:]))


def test_recorded_load_drops_repeated_times():
    print("a breakpoint written twice at 10 us")
    pairs = model_bench.recorded_load([9.9e-6, 10e-6, 10e-6, 10.1e-6], [0.5e-6, 0.5e-6, 0.6e-6, 1e-3], 9.5e-6)
    assert pairs == [(9.9e-6, 0.5e-6), (10e-6, 0.5e-6), (10.1e-6, 1e-3)]


def test_recorded_load_without_points_fails():
    print("a record that ends before the window")
    with pytest.raises(model_bench.BenchError):
        model_bench.recorded_load([1e-6, 2e-6], [0.5e-6, 0.5e-6], 9.5e-6)


def test_load_ammeter_takes_the_sink_through_a_source():
    print("step deck lines with the load sink on VOUT")
    circuit = ["xref gate 0 load_reference", "xload vout gate 0 load_sink", "crdy rdy 0 10f"]
    assert model_bench.load_ammeter(circuit) == ["xref gate 0 load_reference", "xload load_drain gate 0 load_sink",
                                                 "vload_sense vout load_drain 0", "crdy rdy 0 10f"]


@pytest.mark.parametrize("circuit", [["xref gate 0 load_reference"], ["xload out gate 0 load_sink"],
                                     ["xload vout gate 0 load_sink", "xload2 vout gate 0 load_sink"]])
def test_load_ammeter_needs_one_sink_on_vout(circuit):
    print(f"step deck lines {circuit}")
    with pytest.raises(model_bench.BenchError):
        model_bench.load_ammeter(circuit)


def step_bench(tmp_path, table):
    """The model's step bench in Icarus on the given load table, stopped at once if it refuses the table."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.skip("Icarus is not installed")
    image = tmp_path / "step.vvp"
    sources = [os.path.join(ROOT, path) for path in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    path = tmp_path / "load.txt"
    path.write_text(table)
    return subprocess.run(["vvp", "-n", str(image), f"+LOAD={path}"], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("table", ["time current\n1e-5 0.01\n", "1e-5 0.01\n", "1e-5 0.01\n0.9e-5 0.02\n"])
def test_step_bench_refuses_a_bad_load_table(tmp_path, table):
    print(f"load table {table!r}")
    done = step_bench(tmp_path, table)
    assert "step_tb:" in done.stdout + done.stderr
    assert "undershoot_mv" not in done.stdout
