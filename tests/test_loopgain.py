"""Tests of the Tian loop-gain measure"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(0, 10, 801)


def write_probe(folder, name, gain, source=1e3, load=None):
    """Write the two runs that a probe between a source impedance and a load would give for gain."""
    s = 2j * math.pi * FREQUENCY
    load = 1.0 / (1.0 / 20e3 + s * 1e-12) if load is None else load
    amplifier = -gain * (load + source) / load
    delta = 1 - amplifier + source / load
    runs = {1: (1 / delta, -1 / (load * delta)), 2: (source / delta, 1 - source / (load * delta))}
    for run, (voltage, current) in runs.items():
        with open(os.path.join(folder, f"stb_{name}_{run}.txt"), "w") as handle:
            for f, v, i in zip(FREQUENCY, voltage, current):
                handle.write(f" {f:.9e} {v.real:.9e} {v.imag:.9e} {f:.9e} {i.real:.9e} {i.imag:.9e}\n")


def two_pole(dc, first, second):
    s = 2j * math.pi * FREQUENCY
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_two_pole(dc, first, second):
    """Crossover and phase margin of dc / ((1 + s/p1)(1 + s/p2)), solved in closed form."""
    # (1 + x/a)(1 + x/b) = dc^2 with x = f^2, a = first^2, b = second^2
    a, b = first**2, second**2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc**2))) / 2
    crossover = math.sqrt(x)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def run_main(folder, *names):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loopgain.py"), "--dir", str(folder), *names],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return done.returncode, values, done.stderr


def test_two_pole_margin(tmp_path):
    print("two-pole loop, 60 dB, poles at 1 kHz and 200 MHz")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    code, values, _ = run_main(tmp_path, "loop1")
    crossover, margin = exact_two_pole(1000, 1e3, 200e6)
    assert code == 0
    assert values["pm_loop1_deg"] == pytest.approx(margin, abs=0.3)
    assert values["fc_loop1_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert values["dc_loop1_db"] == pytest.approx(60, abs=0.01)
    assert values["rr_loop1"] == pytest.approx(1000, rel=1e-3)
    assert values["ncross_loop1"] == 1


def test_sign_of_the_loop(tmp_path):
    print("the sign of the DC return ratio is kept")
    write_probe(tmp_path, "loop1", -two_pole(1000, 1e3, 200e6))
    code, values, _ = run_main(tmp_path, "loop1")
    assert code == 0
    assert values["rr_loop1"] == pytest.approx(-1000, rel=1e-3)
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    code, values, _ = run_main(tmp_path, "loop1")
    assert values["rr_loop1"] == pytest.approx(1000, rel=1e-3)


def test_source_and_load_do_not_matter(tmp_path):
    print("the same loop behind other impedances")
    s = 2j * math.pi * FREQUENCY
    write_probe(tmp_path, "loop2", two_pole(300, 10e3, 50e6), source=50.0 + s * 1e-9, load=1.0 / (s * 2e-12) + 10.0)
    code, values, _ = run_main(tmp_path, "loop2")
    assert code == 0
    assert values["pm_loop2_deg"] == pytest.approx(exact_two_pole(300, 10e3, 50e6)[1], abs=0.3)


def test_flat_loop_below_unity(tmp_path):
    print("flat -10 dB loop")
    write_probe(tmp_path, "loop4", np.full(FREQUENCY.shape, 10 ** (-10 / 20), dtype=complex))
    code, values, _ = run_main(tmp_path, "loop4")
    assert code == 0
    assert values["pm_loop4_deg"] == 180
    assert values["fc_loop4_mhz"] == 0
    assert values["dc_loop4_db"] == pytest.approx(-10, abs=0.01)
    assert values["ncross_loop4"] == 0


def twice(first_worse):
    """A loop that rises through 0 dB at 1 MHz and falls through it at 10 MHz, with set phases there."""
    decade = np.log10(FREQUENCY)
    level = np.interp(decade, [0, 5, 6, 6.5, 7, 8, 10], [-1, -1, 0, 1, 0, -1, -3])
    phases = (-140.0, -70.0) if first_worse else (-70.0, -140.0)
    phase = np.interp(decade, [0, 6, 7, 10], [0.0, phases[0], phases[1], -170.0])
    return 10 ** (level / 2) * np.exp(1j * np.radians(phase)), [180 + phases[0], 180 + phases[1]]


@pytest.mark.parametrize("first_worse", [True, False])
def test_two_crossings_take_the_worst(tmp_path, first_worse):
    print(f"two crossings, {'first' if first_worse else 'second'} one worse")
    gain, expected = twice(first_worse)
    write_probe(tmp_path, "ea1", gain)
    code, values, _ = run_main(tmp_path, "ea1")
    assert code == 0
    assert values["ncross_ea1"] == 2
    assert values["fc1_ea1_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert values["fc2_ea1_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert values["fc_ea1_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert values["pm_ea1_deg"] == pytest.approx(min(expected), abs=0.1)


@pytest.mark.parametrize("held_worse", [True, False])
def test_held_reading_takes_the_worse(tmp_path, held_worse):
    print(f"closed and held readings, {'held' if held_worse else 'closed'} one with the lower margin")
    # the reading with the better margin has the lower DC return ratio, so the two picks differ
    steady, weak = (30, 33.3e3, 200e6), (1000, 1e3, 1.5e6)
    held, closed = (weak, steady) if held_worse else (steady, weak)
    write_probe(tmp_path, "loop2", two_pole(*closed))
    write_probe(tmp_path, "loop2_held", two_pole(*held))
    code, values, error = run_main(tmp_path, "loop2:held")
    assert code == 0, error
    for reading, loop in (("closed", closed), ("held", held)):
        crossover, margin = exact_two_pole(*loop)
        assert values[f"pm_loop2_{reading}_deg"] == pytest.approx(margin, abs=0.3)
        assert values[f"fc_loop2_{reading}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
        assert values[f"dc_loop2_{reading}_db"] == pytest.approx(20 * math.log10(loop[0]), abs=0.01)
    crossover, margin = exact_two_pole(*weak)
    assert margin < exact_two_pole(*steady)[1] - 20
    assert values["pm_loop2_deg"] == pytest.approx(margin, abs=0.3)
    assert values["fc_loop2_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert values["dc_loop2_db"] == pytest.approx(20 * math.log10(30), abs=0.01)
    assert values["rr_loop2"] == pytest.approx(30, rel=1e-3)
    assert values["ncross_loop2"] == 1


def test_missing_held_reading_fails(tmp_path):
    print("held reading named but never run")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    code, values, error = run_main(tmp_path, "loop1:held")
    assert code != 0 and not values and "no such file" in error


def test_unknown_reading_fails(tmp_path):
    print("a reading other than held")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    code, values, _ = run_main(tmp_path, "loop1:open")
    assert code != 0 and not values


def test_gain_above_unity_at_the_top_fails(tmp_path):
    print("a sweep that ends above 0 dB")
    write_probe(tmp_path, "loop3", np.full(FREQUENCY.shape, 3.0, dtype=complex))
    code, values, _ = run_main(tmp_path, "loop3")
    assert code == 0
    assert values["pm_loop3_deg"] < 0


def test_missing_file_fails(tmp_path):
    print("missing run file")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    os.remove(tmp_path / "stb_loop1_2.txt")
    code, values, error = run_main(tmp_path, "loop1")
    assert code != 0 and not values and "no such file" in error


def test_missing_probe_fails(tmp_path):
    print("probe named but never run")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    code, values, _ = run_main(tmp_path, "loop1", "buffer")
    assert code != 0 and not values


@pytest.mark.parametrize("damage", ["word", "columns", "empty", "nan"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"garbled run file: {damage}")
    write_probe(tmp_path, "loop1", two_pole(1000, 1e3, 200e6))
    path = tmp_path / "stb_loop1_1.txt"
    lines = path.read_text().splitlines()
    lines[5] = {"word": lines[5].replace("e", "x", 1), "columns": " ".join(lines[5].split()[:4]), "empty": "",
                "nan": lines[5].replace(lines[5].split()[1], "nan")}[damage]
    path.write_text("\n".join(lines if damage != "empty" else []) + "\n")
    code, values, _ = run_main(tmp_path, "loop1")
    assert code != 0 and not values


def test_probe_in_ngspice(tmp_path):
    print("Tian probe placed as in the benches, around a two-pole loop in ngspice")
    assert shutil.which("ngspice"), "ngspice is needed"
    deck = tmp_path / "loop.sp"
    deck.write_text("""two-pole loop with a Tian probe
* forward path: 1 mS into 1 MOhm || 159 pF (1 kHz), then 1 mS into 1 kOhm || 0.796 pF (200 MHz)
g1 0 a y 0 1m
r1 a 0 1meg
c1 a 0 159.155p
g2 x 0 a 0 1m
r2 x 0 1k
c2 x 0 0.795775p
* probe: plus terminal on the driven side y, current injected into y
vprobe y x dc 0 ac 0
iprobe 0 y dc 0 ac 0
ry y 0 100k
.control
alter vprobe acmag = 1
ac dec 80 1 10g
wrdata stb_loop1_1.txt v(y) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 80 1 10g
wrdata stb_loop1_2.txt v(y) i(vprobe)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    code, values, error = run_main(tmp_path, "loop1")
    assert code == 0, error
    # the 100 kOhm at y loads the second stage's 1 kOhm by 1%
    crossover, margin = exact_two_pole(1000 * 100 / 101, 1e3, 200e6)
    assert values["pm_loop1_deg"] == pytest.approx(margin, abs=0.5)
    assert values["fc_loop1_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
