#!/usr/bin/env python3
"""Block benches at the corner crossings"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "blocks"
RUN_DIR = ROOT / "build" / "crossings"
KIT = "ihp-sg13g2"
MODELS_INCLUDE = ".include ../../build/models/tt.inc"


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    res: str
    cap: str
    temp: float
    vin: float

    def describe(self):
        return f"{self.mos}, {self.res}, {self.cap}, {self.temp:g} C, VIN {self.vin:g} V"


# The sign-off corners pair ss with wcs passives at -20 C and 1.62 V, and ff with bcs passives at
# 85 C and 1.98 V. Each crossing below swaps one or two of those pairings.
CROSSINGS = [
    Crossing("ss_hot_1v98", "mos_ss", "res_wcs", "cap_wcs", 85, 1.98),
    Crossing("ff_cold_1v62", "mos_ff", "res_bcs", "cap_bcs", -20, 1.62),
    Crossing("ss_cold_1v98", "mos_ss", "res_wcs", "cap_wcs", -20, 1.98),
    Crossing("ff_hot_1v62", "mos_ff", "res_bcs", "cap_bcs", 85, 1.62),
    Crossing("ss_bcs_cold_1v62", "mos_ss", "res_bcs", "cap_bcs", -20, 1.62),
    Crossing("ff_wcs_hot_1v98", "mos_ff", "res_wcs", "cap_wcs", 85, 1.98),
]


def named(pattern, cases):
    return [pattern.format(case) for case in cases]


LOOP_CASES = ["fast_0ma", "fast_1ma", "fast_10ma", "eco_0ma", "eco_1ma"]
ZG_CASES = ["fast_10ma", "fast_0ma", "eco_1ma", "eco_0ma"]
MODES = ["fast", "eco"]

# Figures each bench must print, by bench
FIGURES = {
    "core_loop1": [name for pattern in ("vset_{}_v", "vg_{}_v", "va_{}_v", "vd_{}_v", "im8_{}_ua",
                                        "loop1_dc_{}_db", "loop1_fc_{}_mhz", "loop1_pm_{}_deg")
                   for name in named(pattern, LOOP_CASES)],
    "core_step": [name for pattern in ("vset_{}_v", "undershoot_{}_mv", "overshoot_{}_mv",
                                       "vg_slew_down_{}_mv_per_ns", "vg_slew_up_{}_mv_per_ns",
                                       "pulldown_1ns_{}_ma", "load_rise_{}_ns")
                  for name in named(pattern, MODES)],
    "ffvf_loop": [name for pattern in ("ibuf_{}_ua", "buffer_dc_{}_db", "buffer_fc_{}_mhz", "buffer_pm_{}_deg")
                  for name in named(pattern, LOOP_CASES)],
    "ffvf_zg": [name for pattern in ("zg_peak_mhz_{}", "zg_peak_ohm_{}", "zg_last_peak_mhz_{}", "zg_last_peak_ohm_{}")
                for name in named(pattern, ZG_CASES)],
    "ea_dc": [name for pattern in ("vset_{}_v", "vmir_{}_v", "eao_{}_v", "vout_err_{}_mv", "offset_{}_mv",
                                   "m6_margin_{}_mv", "m1_margin_{}_mv", "iq_ea1_{}_ua", "iq_vset_{}_ua", "m8_{}_ua")
              for name in named(pattern, MODES)],
    "ea2_clamp": ["upper_clamp_mv", "lower_clamp_mv", "reset_v", "follower_error_mv", "start_v", "ramp_us",
                  "ramp_peak_mv"],
    "bias_lines": [f"i_{line}_{mode}_ua" for line in ("nb_core", "pb_core", "nb_ea1", "pb_vset", "nb_ea2")
                   for mode in MODES]
                  + ["i_bias_fast_ua", "i_bias_eco_ua", "i_bias_off_ua", "i_bias_off_initial_ua",
                     "t_start_eco_us", "t_start_fast_us", "t_mode_us",
                     "v_nb_core_fast_v", "v_pb_core_fast_v", "v_nb_core_eco_v", "v_pb_core_eco_v",
                     "en_h_on_min_v", "en_hb_on_max_v", "en_h_off_max_v", "en_hb_off_min_v"],
    "lvl_switch": [f"lvl_{tag}_{name}" for tag in ("nom", "ratio")
                   for name in ("delay_y_rise_ps", "delay_y_fall_ps", "delay_yb_rise_ps", "delay_yb_fall_ps",
                                "ivin_static_na", "ivddao_static_na", "y_high_v", "y_low_v", "lv_vmax_v")],
}

# Shortest block bench of each block
# ea_dc holds ea1 and vset, and core_loop1 holds pass_fvf, rc_net and cout inside the core.
SHORTEST = {
    "lvl": "lvl_switch",
    "bias": "bias_lines",
    "ea1, vset": "ea_dc",
    "ea2": "ea2_clamp",
    "ffvf_buf": "ffvf_loop",
    "core": "core_loop1",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE_LINE = re.compile(r'^(\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)
VIN_PARAM = re.compile(r"^\.param\s.*\bvin\s*=", re.IGNORECASE | re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\b", re.IGNORECASE | re.MULTILINE)
VIN_USE = re.compile(r"\{[^}]*\bvin\b[^}]*\}", re.IGNORECASE)
TEMP_REPORT = re.compile(r"Doing analysis at TEMP = (\S+)")
FATAL = re.compile(r"^\s*(Error(?!: measure)|.*Timestep too small|.*simulation\(s\) aborted"
                   r"|.*Simulation interrupted|.*Could not find include file)", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def fail(message):
    print(f"crossings: {message}", file=sys.stderr)
    sys.exit(2)


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the SG13G2 kit cannot be found")
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    libraries = {"lv": models / "cornerMOSlv.lib", "hv": models / "cornerMOShv.lib",
                 "res": models / "cornerRES.lib", "cap": models / "cornerCAP.lib"}
    for path in [spiceinit, *libraries.values()]:
        if not path.is_file():
            fail(f"the kit file {path} is missing")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    return libraries, spiceinit


def check_sections(libraries, crossings):
    for crossing in crossings:
        for key, section in (("lv", crossing.mos), ("hv", crossing.mos), ("res", crossing.res),
                             ("cap", crossing.cap)):
            text = libraries[key].read_text(errors="replace")
            if not re.search(rf"^\.lib\s+{section}\s*$", text, re.IGNORECASE | re.MULTILINE):
                fail(f"{libraries[key]} has no section {section}")


def corner_include(crossing, libraries):
    return "\n".join([
        f"* models and conditions of crossing {crossing.name}",
        f".lib {libraries['lv']} {crossing.mos}",
        f".lib {libraries['hv']} {crossing.mos}",
        f".lib {libraries['res']} {crossing.res}",
        f".lib {libraries['cap']} {crossing.cap}",
        f".temp {crossing.temp:g}",
        f".param vin={crossing.vin:g}",
        "",
    ])


def prepare_deck(bench, include_path):
    """Copy a block bench with absolute includes and the crossing's own models include."""
    source = BENCH_DIR / f"{bench}.sp"
    if not source.is_file():
        raise RunError(f"{source} is missing")
    text = source.read_text()
    lines = text.splitlines()

    # check that the deck takes VIN and temperature from the include
    model_lines = [k for k, line in enumerate(lines) if line.strip() == MODELS_INCLUDE]
    if len(model_lines) != 1:
        raise RunError(f"{bench} must include the typical models exactly once as '{MODELS_INCLUDE}'")
    vin_param = VIN_PARAM.search(text)
    if vin_param is None or text[:vin_param.start()].count("\n") > model_lines[0]:
        raise RunError(f"{bench} must define .param vin before its models include")
    if TEMP_LINE.search(text):
        raise RunError(f"{bench} sets .temp itself, so the crossing's temperature would not apply")
    if not VIN_USE.search(text):
        raise RunError(f"{bench} never uses the vin parameter")

    # swap the models include and make the others absolute
    for k, line in enumerate(lines):
        if k == model_lines[0]:
            lines[k] = f'.include "{include_path}"'
            continue
        match = INCLUDE_LINE.match(line.strip())
        if match and not Path(match.group(2)).is_absolute():
            target = (BENCH_DIR / match.group(2)).resolve()
            if not target.is_file():
                raise RunError(f"{bench} includes {match.group(2)}, which is missing")
            lines[k] = f'{match.group(1)}"{target}"'
    return "\n".join(lines) + "\n"


def read_figures(bench, log):
    # A measure prints its result under its own name too, so the last line of a name is its figure.
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES[bench]:
            found[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        raise RunError(f"figures not printed: {', '.join(missing)}")
    figures = {}
    for name in FIGURES[bench]:
        try:
            value = float(found[name])
        except ValueError:
            raise RunError(f"figure {name} is not a number: {found[name]}") from None
        if not math.isfinite(value):
            raise RunError(f"figure {name} is {found[name]}")
        figures[name] = value
    return figures


def run(bench, crossing, libraries, spiceinit):
    folder = RUN_DIR / crossing.name / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write the run folder
    include = folder / "corner.inc"
    include.write_text(corner_include(crossing, libraries))
    (folder / f"{bench}.sp").write_text(prepare_deck(bench, include))
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    # simulate
    print(f"running {bench} at {crossing.name}", flush=True)
    started = time.monotonic()
    env = dict(os.environ, PDK=KIT)
    with open(folder / f"{bench}.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env,
                                stdout=log_file, stderr=subprocess.STDOUT)
    log = (folder / f"{bench}.log").read_text(errors="replace")
    print(f"finished {bench} at {crossing.name} in {time.monotonic() - started:.1f} s", flush=True)

    # check the run, then read its figures
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}")
    fatal = FATAL.search(log)
    if fatal:
        raise RunError(f"ngspice reported '{fatal.group(0).strip()}'")
    temps = {float(value) for value in TEMP_REPORT.findall(log)}
    if temps != {float(crossing.temp)}:
        raise RunError(f"ran at {sorted(temps)} C instead of {crossing.temp:g} C")
    return read_figures(bench, log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*",
                        help=f"benches to run, from {', '.join(sorted(FIGURES))} (default: the shortest bench of each block)")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS],
                        help="run this crossing only (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    unknown = [bench for bench in args.benches if bench not in FIGURES]
    if unknown:
        parser.error(f"no figure list for {', '.join(unknown)}")
    benches = args.benches or list(SHORTEST.values())
    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    libraries, spiceinit = kit_paths()
    check_sections(libraries, crossings)
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # run every bench at every crossing
    jobs = [(crossing, bench) for crossing in crossings for bench in benches]
    results = {}

    def attempt(job):
        crossing, bench = job
        try:
            results[job] = run(bench, crossing, libraries, spiceinit)
        except RunError as error:
            results[job] = error
            print(f"FAILED {bench} at {crossing.name}: {error}", flush=True)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        list(pool.map(attempt, jobs))

    # print the figures, crossing by crossing
    report = []
    for crossing in crossings:
        report.append(f"crossing {crossing.name} ({crossing.describe()})")
        for bench in benches:
            outcome = results[(crossing, bench)]
            if isinstance(outcome, RunError):
                report.append(f"  {bench} failed to run: {outcome}")
                continue
            report.extend(f"  {bench}.{name} = {value:.6g}" for name, value in outcome.items())
    failures = [job for job, outcome in results.items() if isinstance(outcome, RunError)]
    report.append(f"{len(jobs) - len(failures)} of {len(jobs)} runs gave every figure")
    (RUN_DIR / "figures.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
