#!/usr/bin/env python3
"""Real-number model against the transistors on the fast load step, at one corner"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acbench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_FIGURES = os.path.join(ROOT, "benches/model/core_figures.sp")
CORE_SLEW = os.path.join(ROOT, "benches/model/core_slew.sp")
SUPPLY = os.path.join(ROOT, "benches/model/supply.sp")
STEP_DECK = os.path.join(ROOT, "benches/step_fast.sp")
MODEL_SOURCES = ["rtl/sigrail_ctrl.sv", "model/sigrail_rnm.sv", "benches/model/step_tb.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

CORE_NAMES = ["vset_v", "vout_idle_v", "vg_idle_v", "iq_core_ua", "vg_1ma_v", "vg_10ma_v", "vout_1ma_v", "vout_10ma_v",
              "fc_1ma_mhz", "pm_1ma_deg", "fc_10ma_mhz", "pm_10ma_deg", "cout_pf"]
SLEW_NAMES = ["onset_dip_20_mv", "vout_rate_20_mv_per_ns", "slew_fall_20_mv_per_ns",
              "onset_dip_40_mv", "vout_rate_40_mv_per_ns", "slew_fall_40_mv_per_ns"]
RAMP_START = 20e-9
ONSET_DROP = 0.02
IDLE_LOAD = 0.5e-6
SUPPLY_NAMES = ["iq_fast_ua", "vout_fast_v", "iq_eco_ua"]
STEP_NAMES = ["vstart", "undershoot_mv", "load_ma", "load_rise_ns"]
STEP_COLUMNS = ["time", "v(vout)", "i(vload_sense)", "v(xdut.xanalog.xcore.vg)"]
LOAD_FROM = 9.5e-6


class BenchError(Exception):
    pass


def figures(text, names, source):
    """The named `name = number` figures of a log, each exactly once and finite."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{source}: {match[1]} printed twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {value}")
    return found


def columns(path, names):
    """The columns of a wrdata file written with vector names, which must be the given ones."""
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) < 3 or rows[0] != names:
        raise BenchError(f"{path}: not a table of {', '.join(names)}")
    try:
        table = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise BenchError(f"{path}: a row that is not numbers")
    if any(len(row) != len(names) for row in table):
        raise BenchError(f"{path}: a row without {len(names)} columns")
    return [list(column) for column in zip(*table)]


def waveform(path):
    """Time, VOUT and VG columns of a core slew run."""
    return columns(path, ["time", "v(vout)", "v(xcore.vg)"])


def load_ammeter(circuit):
    """The circuit lines with the load sink's VOUT pin taken through a zero-volt source."""
    lines, sinks = [], 0
    for line in circuit:
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "x" and words[-1].lower() == "load_sink":
            if words[1].lower() != "vout":
                raise BenchError(f"the load sink {words[0]} does not draw from VOUT")
            lines += [" ".join([words[0], "load_drain"] + words[2:]), "vload_sense vout load_drain 0"]
            sinks += 1
        else:
            lines.append(line)
    if sinks != 1:
        raise BenchError(f"the step deck has {sinks} load sinks, not one")
    return lines


def recorded_load(time, current, start):
    """Time and current pairs of the load from start on, each later than the one before."""
    pairs = []
    for moment, amps in zip(time, current):
        if moment >= start and (not pairs or moment > pairs[-1][0]):
            pairs.append((moment, amps))
    if len(pairs) < 2:
        raise BenchError(f"the load record has no points after {start:.3g} s")
    return pairs


def crossing(time, values, level, start):
    """First time after start at which values fall through level, interpolated."""
    for k in range(1, len(time)):
        if time[k] > start and values[k - 1] > level >= values[k]:
            return time[k - 1] + (time[k] - time[k - 1]) * (values[k - 1] - level) / (values[k - 1] - values[k])
    return None


def boost_figures(time, vout, vg, vg_full, source):
    """VOUT dip at the boost's onset and VG's mean fall rate from there to its 10 mA level, with VOUT's fall rate."""
    before = [k for k, t in enumerate(time) if t <= RAMP_START]
    if not before:
        raise BenchError(f"{source}: no point before the ramp")
    vout_idle, vg_idle = vout[before[-1]], vg[before[-1]]
    onset = crossing(time, vg, vg_idle - ONSET_DROP, RAMP_START)
    full = crossing(time, vg, vg_full, RAMP_START)
    if onset is None or full is None or full <= onset:
        raise BenchError(f"{source}: VG never fell from {vg_idle:.4g} V to its 10 mA level {vg_full:.4g} V")
    rate = None
    for k in range(1, len(time)):
        if time[k] >= full:
            rate = (vout_idle - vout[k]) / (time[k] - RAMP_START)
            break
    dip_onset = None
    for k in range(1, len(time)):
        if time[k] >= onset:
            share = (onset - time[k - 1]) / (time[k] - time[k - 1])
            dip_onset = vout_idle - (vout[k - 1] + share * (vout[k] - vout[k - 1]))
            break
    if not rate or rate <= 0 or dip_onset is None:
        raise BenchError(f"{source}: VOUT was not falling while VG fell")
    return dip_onset, rate, (vg_idle - ONSET_DROP - vg_full) / (full - onset)


def pass_law(low, high, slope):
    """Threshold and factor of the model's pass device through two (VSG, VDS, current) points."""
    (vsg_low, vds_low, i_low), (vsg_high, vds_high, i_high) = low, high
    if not 0 < i_low < i_high or vsg_high <= vsg_low or min(vds_low, vds_high) <= 0:
        raise BenchError(f"pass device: VSG {vsg_low:.4g} V at {i_low:.3g} A and {vsg_high:.4g} V at {i_high:.3g} A")

    # The current ratio of the two points rises with the threshold, so bisect on it.
    def excess(threshold):
        ratio = pass_current(vsg_high, vds_high, threshold, 1.0, slope) / pass_current(vsg_low, vds_low, threshold, 1.0, slope)
        return ratio - i_high / i_low

    lower, upper = vsg_low - 1.0, vsg_low + 0.2
    if excess(lower) > 0 or excess(upper) < 0:
        raise BenchError(f"pass device: no threshold gives {i_high / i_low:.3g} times the current for "
                         f"VSG {vsg_low:.4g} to {vsg_high:.4g} V")
    for _ in range(100):
        middle = (lower + upper) / 2
        lower, upper = (middle, upper) if excess(middle) < 0 else (lower, middle)
    threshold = (lower + upper) / 2
    return threshold, i_low / pass_current(vsg_low, vds_low, threshold, 1.0, slope)


def zero_ratio(margin_deg):
    """Crossover over the integrator zero of a loop that is an integrator with one zero."""
    if not 0 < margin_deg < 90:
        raise BenchError(f"loop 1 phase margin {margin_deg} deg is outside the model's 0 to 90 deg")
    return math.tan(math.radians(margin_deg))


def agreement_pct(model_mv, transistor_mv):
    """Model's undershoot against the transistors', in percent of the latter."""
    if not transistor_mv > 0 or not model_mv > 0:
        raise BenchError(f"undershoots {model_mv} mV (model) and {transistor_mv} mV (transistors) must be positive")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def pass_current(vsg, vds, threshold, factor, slope):
    """The model's pass device: square law on a smoothed overdrive, triode below it."""
    x = (vsg - threshold) / slope
    overdrive = slope * (x if x > 30 else math.log1p(math.exp(x)))
    if vds >= overdrive:
        return factor * overdrive * overdrive
    return factor * (2 * overdrive * vds - vds * vds)


def two_rates(low, high, rate_low=20.0, rate_high=40.0):
    """Offset and slope of a figure that is linear in the VOUT fall rate (mV/ns)."""
    gain = (high - low) / (rate_high - rate_low)
    return low - gain * rate_low, gain


def model_parameters(core, slew, vin, temp_c):
    """Plusargs of the model from the core's figures."""
    for name in ["fc_1ma_mhz", "cout_pf", "vg_1ma_v", "vg_10ma_v", "vg_idle_v"]:
        if core[name] <= 0:
            raise BenchError(f"core figures: {name} = {core[name]}")
    for name in SLEW_NAMES:
        if slew[name] <= 0:
            raise BenchError(f"core slew: {name} = {slew[name]}, its event was not found")
    slope = 2 * 1.3 * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    threshold, factor = pass_law((vin - core["vg_1ma_v"], vin - core["vout_1ma_v"], 1e-3),
                                 (vin - core["vg_10ma_v"], vin - core["vout_10ma_v"], 10e-3), slope)
    fvf = pass_current(vin - core["vg_idle_v"], vin - core["vout_idle_v"], threshold, factor, slope) - IDLE_LOAD
    if fvf <= 0:
        raise BenchError(f"pass device at idle: {fvf} A, the fit does not hold at VG {core['vg_idle_v']} V")

    # Boost onset as a dip plus a delay, VG fall rate as an offset plus a gain on the VOUT fall rate
    rates = slew["vout_rate_20_mv_per_ns"], slew["vout_rate_40_mv_per_ns"]
    onset_mv, delay_ns = two_rates(slew["onset_dip_20_mv"], slew["onset_dip_40_mv"], *rates)
    rate_offset, rate_gain = two_rates(slew["slew_fall_20_mv_per_ns"], slew["slew_fall_40_mv_per_ns"], *rates)

    # A figure that falls with the rate is held at its mean, because the model's terms cannot be negative.
    if delay_ns < 0:
        onset_mv, delay_ns = (slew["onset_dip_20_mv"] + slew["onset_dip_40_mv"]) / 2, 0.0
    if rate_gain < 0:
        rate_offset, rate_gain = (slew["slew_fall_20_mv_per_ns"] + slew["slew_fall_40_mv_per_ns"]) / 2, 0.0
    return {
        "COUT": core["cout_pf"] * 1e-12,
        "FC_FAST": core["fc_1ma_mhz"] * 1e6,
        "ZERO_RATIO": zero_ratio(core["pm_1ma_deg"]),
        "VT_PASS": threshold,
        "K_PASS": factor,
        "SLOPE_PASS": slope,
        "I_FVF": fvf,
        "V_BOOST": max(onset_mv, 0.0) * 1e-3,
        "T_BOOST": delay_ns * 1e-9,
        "SR_BOOST_FAST": rate_offset * 1e6,
        "G_BOOST_FAST": rate_gain,
    }


def header_params(path):
    """The .param values of the corner's header."""
    values = {}
    for line in open(path).read().split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
    return values


def deck_text(path, header, netlist, extra_circuit=(), extra_control=(), sense_load=False):
    """A deck with the corner's header, the core from the netlist and the given lines added."""
    circuit, control = acbench.split_deck(path)
    if netlist:
        circuit = acbench.with_netlist(circuit, netlist)
    if sense_load:
        circuit = load_ammeter(circuit)
    params = [line for line in open(header).read().split("\n") if line.lower().startswith(".param")]
    title = f"* {os.path.basename(path)}\n.include \"{os.path.abspath(header)}\"\n"
    body = "\n".join(circuit + params + list(extra_circuit))
    control = list(control) + list(extra_control)
    return title + body + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n"


def nodesets(path):
    """.nodeset cards from an operating point written by wrdata with vector names."""
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
        raise BenchError(f"{path}: no operating point")
    cards = []
    for name, value in zip(rows[0], rows[-1]):
        if re.fullmatch(r"[A-Za-z_][\w.]*", name) and name.lower() not in ("time", "v-sweep", "frequency"):
            cards.append(f".nodeset v({name})={float(value):.6g}")
    if not cards:
        raise BenchError(f"{path}: no node voltages")
    return cards


def run_spice(folder, name, text):
    try:
        return acbench.run(folder, name, text)
    except acbench.BenchError as error:
        raise BenchError(str(error))


def run_model(folder, parameters, vin, vdd_ao, load):
    """The model in Icarus on the load current in the named table; its undershoot in mV."""
    image = os.path.join(folder, "model_step.vvp")
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    plusargs = [f"+{name}={value:.6g}" for name, value in parameters.items()]
    plusargs += [f"+VDD={vin:.6g}", f"+VDD_AO={vdd_ao:.6g}", f"+LOAD={load}", "+TRACE=model_trace.txt"]
    done = subprocess.run(["vvp", "-n", image] + plusargs, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "model_step.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"^(ERROR|FATAL)", log, re.M):
        raise BenchError("the model's step run failed; see model_step.log")
    return figures(log, ["undershoot_mv"], "model_step.log")["undershoot_mv"]


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(header):
        raise BenchError(f"no header file {header!r}")
    if not netlist or not os.path.isfile(netlist):
        raise BenchError(f"no core netlist {netlist!r}; the bench needs cell = [\"core\"]")
    try:
        vin = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP unusable: {error}")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params = header_params(header)
    try:
        vdd_ao = float(params["vdd_ao"])
    except (KeyError, ValueError):
        raise BenchError(f"{header}: no .param vdd_ao")
    print(f"model bench at {corner}, VIN {vin} V, {temp_c} C, core from {netlist}", file=sys.stderr)

    # Core figures from DC sweeps, the operating point and loop 1
    print("running the core figures deck", file=sys.stderr)
    log = run_spice(folder, "core_figures", deck_text(CORE_FIGURES, header, netlist))
    core = figures(log, CORE_NAMES, "core_figures.log")

    # Quiescent current of every block, VSET held at the level just found
    print("running the supply current deck", file=sys.stderr)
    log = run_spice(folder, "supply", deck_text(SUPPLY, header, netlist, [f".param vset_level={core['vset_v']:.6g}"]))
    supply = figures(log, SUPPLY_NAMES, "supply.log")
    if abs(supply["vout_fast_v"] - 1.2) > 0.02 or min(supply["iq_fast_ua"], supply["iq_eco_ua"]) <= 0:
        raise BenchError(f"supply.log: VOUT {supply['vout_fast_v']} V, currents {supply['iq_fast_ua']} and {supply['iq_eco_ua']} uA")

    # VG slew from the operating point just found
    print("running the core slew deck", file=sys.stderr)
    cards = nodesets(os.path.join(folder, "core_op.txt"))
    extra = cards + [f".param vset_level={core['vset_v']:.6g}"]
    run_spice(folder, "core_slew", deck_text(CORE_SLEW, header, netlist, extra))
    slew = {}
    for rate in (20, 40):
        time, vout, vg = waveform(os.path.join(folder, f"slew_{rate}.txt"))
        dip, vout_rate, vg_rate = boost_figures(time, vout, vg, core["vg_10ma_v"], f"slew_{rate}.txt")
        slew[f"onset_dip_{rate}_mv"] = 1e3 * dip
        slew[f"vout_rate_{rate}_mv_per_ns"] = 1e-6 * vout_rate
        slew[f"slew_fall_{rate}_mv_per_ns"] = 1e-6 * vg_rate

    parameters = model_parameters(core, slew, vin, temp_c)
    parameters["IQ_FAST"] = supply["iq_fast_ua"] * 1e-6
    parameters["IQ_ECO"] = supply["iq_eco_ua"] * 1e-6

    # Transistor step, its load current read on the VOUT side of the sink
    print("running the transistor step", file=sys.stderr)
    record = ["set wr_vecnames", "set wr_singlescale", "wrdata step_load.txt " + " ".join(STEP_COLUMNS[1:])]
    saved = [".save " + " ".join(STEP_COLUMNS[1:])]
    log = run_spice(folder, "step_fast", deck_text(STEP_DECK, header, netlist, saved, record, sense_load=True))
    step = figures(log, STEP_NAMES, "step_fast.log")
    if not 9 < step["load_ma"] < 11:
        raise BenchError(f"step_fast.log: the load reached {step['load_ma']} mA, not 10 mA")
    transistor_mv = step["undershoot_mv"]

    # Model on the current that the transistor load drew
    time, _, current, _ = columns(os.path.join(folder, "step_load.txt"), STEP_COLUMNS)
    with open(os.path.join(folder, "model_load.txt"), "w") as handle:
        for moment, amps in recorded_load(time, current, LOAD_FROM):
            handle.write(f"{moment:.9e} {amps:.6e}\n")
    print("running the model on the recorded load", file=sys.stderr)
    model_mv = run_model(folder, parameters, vin, vdd_ao, "model_load.txt")
    error_pct = agreement_pct(model_mv, transistor_mv)

    for name in CORE_NAMES:
        print(f"{name} = {core[name]:.6g}")
    for name in SLEW_NAMES:
        print(f"{name} = {slew[name]:.6g}")
    for name in SUPPLY_NAMES:
        print(f"{name} = {supply[name]:.6g}")
    for name, value in parameters.items():
        print(f"model_{name.lower()} = {value:.6g}")
    print(f"model_undershoot_mv = {model_mv:.6g}")
    print(f"transistor_undershoot_mv = {transistor_mv:.6g}")
    print(f"transistor_load_rise_ns = {step['load_rise_ns']:.4g}")
    print(f"undershoot_err_pct = {error_pct:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
