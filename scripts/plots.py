#!/usr/bin/env python3
"""Datasheet plots from the benches at the typical corner"""

import argparse
import io
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402

CONFIG = "signoff/sigrail.toml"
CORNER = "tt"
OUT = os.path.join("build", "plots")
DOC = "doc"
LOAD = "@n.xload.xn.nsg13_hv_nmos[ids]"
FIGURE = re.compile(r"([A-Za-z_]\w*)=([^,\s]+)")
FIGURES = re.compile(r"[A-Za-z_]\w*=[^,\s]+(?:, [A-Za-z_]\w*=[^,\s]+)*(?: and \d+ more)?")
SETTING = re.compile(r"_([a-z][a-z0-9_]*?)_(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")


class PlotError(Exception):
    pass


def parse_sim_log(bench, text):
    """The figures of each run that a signoff sim log reports, keyed by the run's settings."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"{re.escape(bench)} {CORNER}((?: [A-Za-z_]\w*=\S+?)*): (.*)$", line)
        if not match:
            continue
        where = f"{bench} {CORNER}{match[1]}"
        if not FIGURES.fullmatch(match[2].strip()):
            raise PlotError(f"run {where}: {match[2].strip()}")
        try:
            settings = tuple(sorted((key, float(value)) for key, value in FIGURE.findall(match[1])))
        except ValueError:
            raise PlotError(f"run {where}: cannot read its settings") from None
        runs[settings] = {name: value for name, value in FIGURE.findall(match[2])}
    if not runs:
        raise PlotError(f"signoff sim reported no run of {bench} at {CORNER}")
    return runs


def parse_run_name(name):
    """The settings of a run folder named like tt_iload_0.01_vdd_1.62, as a sorted tuple of pairs."""
    if name != CORNER and not name.startswith(CORNER + "_"):
        raise PlotError(f"run folder {name}: not a run at {CORNER}")
    # Check that the pairs read back give the whole name
    rest = name[len(CORNER):]
    pairs = SETTING.findall(rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        raise PlotError(f"run folder {name}: cannot read its settings")
    try:
        return tuple(sorted((key, float(value)) for key, value in pairs))
    except ValueError:
        raise PlotError(f"run folder {name}: cannot read its settings") from None


def describe(bench, settings):
    return " ".join([bench, CORNER] + [f"{key}={value:g}" for key, value in sorted(settings.items())])


def read_wrdata(path, scale, vectors):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under one name, real part first.
    """
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(open(path), 1) if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: {max(len(lines) - 1, 0)} points, need 2 or more")
    names = lines[0][1]
    if names[0] != scale:
        raise PlotError(f"{path}: first column is {names[0]!r}, expected {scale!r}")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise PlotError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: {scale} does not rise")
    # Join the real and imaginary columns of complex vectors
    columns, k = {scale: data[:, 0]}, 1
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[names[k]] = data[:, k]
            k += 1
    missing = [vector for vector in vectors if vector not in columns]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    return columns


def with_wrdata(text, analysis, data, vectors):
    """A deck with one thread set and a wrdata of the vectors right after its first analysis line."""
    lines, inside, placed, found = [], False, False, False
    for line in text.split("\n"):
        word = line.strip().lower()
        lines.append(line)
        if word.startswith(".control"):
            inside, found = True, True
            lines.append("set num_threads=1")
        elif word.startswith(".endc"):
            inside = False
        elif inside and not placed and word.split()[:1] == [analysis]:
            lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata {data} {' '.join(vectors)}"]
            placed = True
    if not found:
        raise PlotError("the deck has no control block")
    if not placed:
        raise PlotError(f"the deck has no {analysis} line in its control block")
    return "\n".join(lines)


def window_mean(time, value, start, stop):
    """Time average of a waveform between two instants, as ngspice's meas avg takes it."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def simulate(bench):
    out = os.path.join(OUT, bench)
    log = os.path.join(OUT, f"{bench}.log")
    print(f"signoff sim {CONFIG} {bench} --corner {CORNER} --out {out}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "2", "--out", out],
                              stdout=handle, stderr=subprocess.STDOUT)
    # Exit code 1 also stands for a missed row, and each run's own line tells a failed run.
    if done.returncode not in (0, 1):
        raise PlotError(f"signoff sim {bench} exited with {done.returncode}; see {log}")


def bench_runs(bench):
    """Each run of a bench in build/plots: its settings, folder and the figures signoff reported."""
    log = os.path.join(OUT, f"{bench}.log")
    if not os.path.isfile(log):
        raise PlotError(f"{log}: no signoff sim log, so {bench} has not been run into {OUT}")
    figures = parse_sim_log(bench, open(log).read())
    top = os.path.join(OUT, bench, "spec", bench)
    if not os.path.isdir(top):
        raise PlotError(f"{top}: no run folders")
    runs = []
    for name in sorted(os.listdir(top)):
        settings = parse_run_name(name)
        if settings not in figures:
            raise PlotError(f"{top}/{name}: signoff sim reported no figures for this run")
        folder = os.path.join(top, name)
        cells = os.path.join(folder, "cells.spice")
        if not os.path.isfile(cells) or not re.search(r"^\* core, extracted", open(cells).read(), re.M):
            raise PlotError(f"{cells}: missing, or the core in it is not the extracted layout")
        runs.append((dict(settings), folder, figures[settings]))
    if len(runs) != len(figures):
        raise PlotError(f"{top}: {len(runs)} run folders for {len(figures)} runs in {log}")
    return runs


def deck_errors(output, unmeasured=()):
    """The error lines of an ngspice log, less failed measures that signoff reported as none."""
    errors = []
    for line in output.split("\n"):
        if not re.match(r"\s*error", line, re.I):
            continue
        measure = re.match(r"\s*error:\s*measure\s+(\w+)", line, re.I)
        if measure and measure[1].lower() in unmeasured:
            continue
        errors.append(line.strip())
    return errors


def rerun(folder, deck, analysis, vectors, scale, figures):
    """Run a copy of a run folder's deck with a wrdata of the vectors, and read that file."""
    bench, name = folder.split(os.sep)[-2:]
    copy = os.path.join(OUT, "rerun", bench, name)
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)

    # Load the kit's OSDI models as the project's block benches do, because the run folder holds no .spiceinit.
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise PlotError(f"{kit}: no such file (is PDK_ROOT set?)")
    if not os.path.isfile(os.path.join(copy, ".spiceinit")):
        with open(os.path.join(copy, ".spiceinit"), "w") as handle:
            handle.write(open(kit).read() + "\nset num_threads=1\n")

    # Append the wrdata after the analysis and run the copy
    source = os.path.join(copy, deck)
    if not os.path.isfile(source):
        raise PlotError(f"{os.path.join(folder, deck)}: no such deck")
    try:
        text = with_wrdata(open(source).read(), analysis, "plot.txt", vectors)
    except PlotError as error:
        raise PlotError(f"{os.path.join(folder, deck)}: {error}") from None
    changed = os.path.join(copy, "plot.sp")
    with open(changed, "w") as handle:
        handle.write(text)
    print(f"  ngspice {deck} of {bench} {name} with a wrdata of {' '.join(vectors)}", flush=True)
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = os.path.join(copy, "plot.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    errors = deck_errors(output, [figure.lower() for figure, value in figures.items() if value == "none"])
    if done.returncode != 0 or errors:
        raise PlotError(f"ngspice failed on {changed}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    if "Transient op" in output or "gmin stepping failed" in output:
        raise PlotError(f"the operating point of {changed} did not converge; see {log}")
    return read_wrdata(os.path.join(copy, "plot.txt"), scale, vectors)


def unwrapped_phase(frequency, gain, crossings):
    """Phase in degrees, unwrapped and shifted to lie within +-180 at the highest crossover."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = int(np.argmin(np.abs(np.log(frequency / max(crossings, default=frequency[0])))))
    return phase - 360 * np.round(phase[at] / 360)


def figure_value(figures, name, where):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise PlotError(f"{where}: signoff reported no number for {name}") from None


def finish(plt, fig, bench, name):
    fig.text(0.01, 0.01, f"typical corner, extracted core, signoff sim of {bench}", fontsize=7, color="0.3")
    path = os.path.join(DOC, f"plot_{name}.png")
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100, format="png")
    plt.close(fig)

    # Store the figure with a 64-colour palette to keep it well under 60 kB
    from PIL import Image, PngImagePlugin
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plots.py")
    info.add_text("Description", f"generated by scripts/plots.py from signoff sim of {bench}")
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True, pnginfo=info, dpi=(100, 100))
    print(f"  wrote {path} ({os.path.getsize(path) // 1024} kB)", flush=True)


def plot_step(plt, bench, title, edge, before, after):
    # step_eco also runs the step after MODE falls (entry > 0); the plot shows the plain step
    plain = [run for run in bench_runs(bench) if not run[0]]
    if len(plain) != 1:
        raise PlotError(f"{bench}: {len(plain)} runs without settings at {CORNER}, expected one")
    (settings, folder, figures), = plain
    columns = rerun(folder, "run.sp", "tran", ["v(vout)", LOAD], "time", figures)
    time, vout, load = columns["time"], columns["v(vout)"], columns[LOAD]

    # Check the undershoot against the one that signoff reported
    start = window_mean(time, vout, edge - 0.5e-6, edge)
    after_edge = (time >= edge) & (time <= edge + 3e-6)
    low = float(np.min(vout[after_edge]))
    undershoot = 1e3 * (start - low)
    reported = figure_value(figures, "undershoot_mv", bench)
    print(f"  {bench}: undershoot {undershoot:.1f} mV from the waveform, {reported:.1f} mV from signoff", flush=True)
    if abs(undershoot - reported) > 1:
        raise PlotError(f"{bench}: the rerun's undershoot {undershoot:.1f} mV differs from signoff's {reported:.1f} mV")

    # Plot VOUT over the load current around the edge
    shown = (time >= edge - before) & (time <= edge + after)
    if np.count_nonzero(shown) < 10:
        raise PlotError(f"{bench}: too few points around the edge at {edge * 1e6:g} us")
    t = 1e9 * (time[shown] - edge)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, vout[shown], color="C0")
    top.axhline(start, color="0.6", linewidth=0.8, linestyle=":")
    top.axhline(low, color="C3", linewidth=0.8, linestyle="--")
    top.annotate(f"undershoot {undershoot:.0f} mV", xy=(t[np.argmin(vout[shown])], low), xytext=(12, 4),
                 textcoords="offset points", fontsize=8, color="C3")
    top.set_ylabel("VOUT (V)")
    top.set_title(title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(t, 1e3 * load[shown], color="C1")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel(f"time from the load edge at {edge * 1e6:g} µs (ns)")
    bottom.grid(alpha=0.3)
    fig.subplots_adjust(left=0.13, right=0.97, top=0.93, bottom=0.14, hspace=0.08)
    finish(plt, fig, bench, bench)


def plot_loop1(plt):
    bench = "stb_fast"
    runs = sorted(bench_runs(bench), key=lambda run: run[0].get("iload", -1))
    loads = [run[0].get("iload") for run in runs]
    if loads != [0, 0.001, 0.01]:
        raise PlotError(f"{bench}: runs at iload {loads}, expected 0, 0.001 and 0.01")
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for k, (settings, folder, figures) in enumerate(runs):
        try:
            f1, v1, i1 = loopgain.read_run(os.path.join(folder, "stb_loop1_1.txt"))
            f2, v2, i2 = loopgain.read_run(os.path.join(folder, "stb_loop1_2.txt"))
        except loopgain.ProbeError as error:
            raise PlotError(str(error)) from None
        if len(f1) != len(f2) or np.any(f1 != f2):
            raise PlotError(f"{folder}: the two loop 1 runs have other frequencies")
        # Form the return ratio and check its margin against signoff's
        gain = loopgain.tian(v1, i1, v2, i2)
        margins = loopgain.margins(f1, gain)
        reported = figure_value(figures, "pm_loop1_closed_deg", describe(bench, settings))
        if abs(margins["pm_deg"] - reported) > 0.1:
            raise PlotError(f"{folder}: loop 1 margin {margins['pm_deg']:.2f} deg here, {reported:.2f} deg from signoff")
        load_ma = 1e3 * settings["iload"]
        print(f"  loop 1 at {load_ma:g} mA: crossover {margins['fc_mhz']:.1f} MHz, "
              f"margin {margins['pm_deg']:.1f} deg, DC {margins['dc_db']:.1f} dB", flush=True)
        label = f"{load_ma:g} mA: {margins['fc_mhz']:.1f} MHz, {margins['pm_deg']:.0f} deg"
        top.semilogx(f1, 20 * np.log10(np.abs(gain)), color=f"C{k}", label=label)
        phase = unwrapped_phase(f1, gain, margins["crossings"])
        bottom.semilogx(f1, phase, color=f"C{k}")
        for crossing in margins["crossings"]:
            top.plot(crossing, 0, "o", color=f"C{k}", markersize=4)
            bottom.plot(crossing, np.interp(np.log(crossing), np.log(f1), phase), "o", color=f"C{k}", markersize=4)
    top.axhline(0, color="0.4", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Loop 1 gain and phase, fast mode, other loops closed", fontsize=10)
    top.legend(fontsize=7, title="load: crossover, phase margin\n(phase above -180 deg there)", title_fontsize=7)
    top.grid(alpha=0.3, which="both")
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.yaxis.set_major_locator(plt.MultipleLocator(90))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    fig.subplots_adjust(left=0.13, right=0.97, top=0.93, bottom=0.14, hspace=0.08)
    finish(plt, fig, bench, "loop1")


def plot_psrr(plt):
    bench = "psrr"
    runs = sorted(bench_runs(bench), key=lambda run: run[0].get("iload", -1))
    fig, axes = plt.subplots(figsize=(6.4, 4.0))
    for k, (settings, folder, figures) in enumerate(runs):
        if "iload" not in settings:
            raise PlotError(f"{folder}: the run has no iload setting")
        columns = rerun(folder, "ac.sp", "ac", ["v(vout)"], "frequency", figures)
        frequency, vout = columns["frequency"], columns["v(vout)"]
        if not np.iscomplexobj(vout):
            raise PlotError(f"{folder}: v(vout) of the AC rerun is not complex")
        # Check the rejection at 100 kHz against signoff's
        rejection = -20 * np.log10(np.abs(vout))
        at_100k = float(np.interp(np.log10(1e5), np.log10(frequency), rejection))
        reported = figure_value(figures, "psrr_100k_db", describe(bench, settings))
        if abs(at_100k - reported) > 0.1:
            raise PlotError(f"{folder}: PSRR at 100 kHz {at_100k:.2f} dB here, {reported:.2f} dB from signoff")
        load_ma = 1e3 * settings["iload"]
        print(f"  PSRR at {load_ma:g} mA: {at_100k:.1f} dB at 100 kHz, lowest {rejection.min():.1f} dB "
              f"at {frequency[np.argmin(rejection)] / 1e6:.3g} MHz", flush=True)
        axes.semilogx(frequency, rejection, color=f"C{k}", label=f"{load_ma:g} mA")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, VIN to VOUT (dB)")
    axes.set_title("Supply rejection, fast mode", fontsize=10)
    axes.legend(fontsize=8, title="load", title_fontsize=8)
    axes.grid(alpha=0.3, which="both")
    fig.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.16)
    finish(plt, fig, bench, "psrr")


def plot_startup(plt):
    bench = "startup"
    titles = {0: "Start-up after the supply ramp", 1: "Start-up after a long disable"}
    styles = {0: "-", 0.01: "--"}

    # Plot the no-load and full-load starts; the light-load, -20 C and joint supply ramp runs belong to other rows
    runs = [run for run in bench_runs(bench)
            if "temp" not in run[0] and "ao_ramp" not in run[0] and run[0].get("iload") in styles]
    runs.sort(key=lambda run: (run[0].get("vdd", 0), run[0].get("iload", 0)))
    if len(runs) != 8:
        raise PlotError(f"{bench}: {len(runs)} runs at 0 and 10 mA, where both supply ends and both starts make 8")
    fig, panels = plt.subplots(1, 2, figsize=(9.6, 4.4), sharey=True)
    for asleep, axes in enumerate(panels):
        axes.axhspan(1.2 * 0.98, 1.2 * 1.02, color="C2", alpha=0.15, label="1.20 V ±2 %")
        axes.axhline(1.30, color="C3", linestyle="--", linewidth=1, label="1.30 V limit")
        axes.axvline(1.0, color="0.5", linewidth=0.8, linestyle=":")
        axes.text(0.95, 0.5, "EN rises", fontsize=8, color="0.4", ha="right")
        axes.set_title(titles[asleep], fontsize=10)
    colors = {}
    for settings, folder, figures in runs:
        asleep = settings.get("asleep", 0)
        if "vdd" not in settings or settings.get("iload") not in styles or asleep not in titles:
            raise PlotError(f"{folder}: expected a run with vdd set, iload 0 or 0.01 and asleep 0 or 1")
        columns = rerun(folder, "run.sp", "tran", ["v(vout)", "v(en)"], "time", figures)
        time, vout = columns["time"], columns["v(vout)"]

        # Check the peak after EN against signoff's
        peak = float(np.max(vout[time >= 1e-6]))
        reported = figure_value(figures, "vpeak_v", describe(bench, settings))
        if abs(peak - reported) > 1e-3:
            raise PlotError(f"{folder}: peak {peak:.4f} V here, {reported:.4f} V from signoff")
        load_ma = 1e3 * settings["iload"]
        print(f"  {titles[asleep].lower()} at VIN {settings['vdd']:g} V, {load_ma:g} mA: peak {peak:.3f} V, "
              f"settled in {figure_value(figures, 'settle_us', bench):.2f} us after EN", flush=True)
        color = colors.setdefault(settings["vdd"], f"C{len(colors)}")
        panels[int(asleep)].plot(1e6 * time, vout, color=color, linestyle=styles[settings["iload"]],
                                 label=f"VIN {settings['vdd']:g} V, {load_ma:g} mA")
    for axes in panels:
        axes.set_xlim(0, 6.5)
        axes.set_ylim(0, 1.4)
        axes.set_xlabel("time (µs)")
        axes.legend(fontsize=7, loc="lower right")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("VOUT (V)")
    fig.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.15, wspace=0.08)
    finish(plt, fig, bench, "startup")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots at the typical corner, into doc/plot_*.png")
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in build/plots, without signoff sim")
    options = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        import matplotlib
    except ImportError:
        print("plots: error: matplotlib is not installed for python3 (pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    benches = ["step_fast", "step_eco", "stb_fast", "psrr", "startup"]
    try:
        os.makedirs(OUT, exist_ok=True)
        if not options.reuse:
            for bench in benches:
                simulate(bench)
        print("plot step_fast", flush=True)
        plot_step(plt, "step_fast", "Load step 0 to 10 mA in 10 ns, fast mode", 10e-6, 0.1e-6, 0.3e-6)
        print("plot step_eco", flush=True)
        plot_step(plt, "step_eco", "Load step 0 to 1 mA in 100 ns, economy mode", 12e-6, 0.2e-6, 1.0e-6)
        print("plot loop 1 of stb_fast", flush=True)
        plot_loop1(plt)
        print("plot psrr", flush=True)
        plot_psrr(plt)
        print("plot startup", flush=True)
        plot_startup(plt)
    except (PlotError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
