# sigrail

sigrail is a capacitor-less low-dropout regulator for the always-on domain of a wearable SoC on IHP
SG13G2. It takes a 1.62 to 1.98 V rail to 1.20 V, with 100 pF of cap_cmim on the output inside the
IP. The MODE pin selects fast mode for 10 mA bursts or economy mode for 1 mA at lower quiescent
current. It is a multi-loop flipped-voltage-follower (FVF) regulator after "A Multi-Loop Low-Dropout
FVF Voltage Regulator with Enhanced Load Regulation" (Manda, Pakala and Furth), Sections II and III.

A controller on the always-on supply (rtl/sigrail_ctrl.sv) passes EN to the regulator, holds fast
mode through the end of a burst and raises RDY once the output has settled. The datasheet,
doc/datasheet.md, gives the pins, the operating conditions, the timing and every figure.

Every analog block is a hand-written SPICE subcircuit. The core (pass device, folded-FVF buffer and RC
network) is drawn from the kit's PCells, is DRC and LVS clean, and is simulated as its extracted
layout in every bench, the AC benches included. The regulator meets its DC, function, start-up,
stability (both modes), economy load step, VDD_AO-loss, short and supply-ramp rows at every corner,
and starts within 5 us right after the supplies come up, also with EN raised as VIN and VDD_AO reach
their levels together, and after a long disable. The fast load step (126 to 228 mV against 120 mV), accuracy under mismatch, economy quiescent
current, the release after an overload, the step after a mode change, bursts and the plain operating
point are not met (see signoff/pending). A real-number SystemVerilog model of the whole IP, for SoC
simulations, takes its parameters from block runs at each corner and meets the model-agreement row.

## Block diagram

    VREF ──► ea2 + C_R ──VB──► ea1 (triple input) ──EAO──► vset (M15, M7, M6) ──VSET──┐
    VOUT ──► ea2, ea1 ◄──VMIR── vset                                                   │
                                                                                       ▼
    VIN ──► core: pass_fvf (MP, replica, M8) ──VA──► ffvf_buf (fold, class AB, boost) ──VG──► MP ──► VOUT ── cout 100 pF
                                               rc_net on VD; slope detector on VOUT ──► boost
    EN, MODE (VDD_AO) ──► lvl ──► bias (start-up, VDD_AO-good detector, mode legs) ──► every block

Loop 1 runs through M8, the buffer and MP; the ea1 loop sets VSET; loop 4 (ea2 and C_R) trims VB
so that VOUT meets VREF at DC. A slope detector on VOUT turns on a pull-down boost on VG only while
VOUT falls fast and M8 lets go, which carries the fast load step.

## Pins

| Pin | Type | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |
| VOUT | output | 1.20 V, 0 to 10 mA | 100 pF inside the IP |
| VREF | input | 1.20 V | draws no DC current |
| VDD_AO | supply | 1.08 to 1.32 V | logic supply for EN and MODE |
| EN | input | VDD_AO logic | low disables every block and holds VG at VIN |
| MODE | input | VDD_AO logic | high selects fast mode, low economy mode |
| CLK | input | VDD_AO logic, up to 16 MHz | controller clock, the always-on clock |
| RST_N | input | VDD_AO logic | controller reset, active low |
| RDY | output | VDD_AO logic | high once the output has settled after EN |

VDD_AO must come from a separate supply that is valid before EN rises. Never connect it to VOUT.
While VDD_AO is below about 0.9 V the regulator holds itself disabled, so a VDD_AO taken from VOUT
would keep the output at 0 V forever.

## Controller

The controller (rtl/sigrail_ctrl.sv) runs on VDD_AO from CLK and sits between the pins and the
analog regulator. EN reaches the regulator without a clock, so start-up never waits for CLK. When
MODE rises, fast mode is selected at once. Fast mode is left only after MODE has been low for
N_HOLD + 2 cycles of CLK (two for the synchroniser), so a burst that is still drawing current keeps
its bias. A MODE pulse shorter than a clock period starts the hold as well. RDY rises N_RDY + 2
cycles after EN and falls as soon as EN falls. Any time with EN low, however short, restarts the
count.

| Parameter | Default | At 16 MHz |
|---|---|---|
| N_HOLD | 16 | fast mode held 1.1 us after MODE falls |
| N_RDY | 96 | RDY 6.1 us after EN |

Choose N_RDY so that N_RDY cycles last 5 us or more at the clock in use, because the output settles
within 5 us of EN. While RST_N is low, EN still passes, RDY is low and fast mode is selected. Fast
mode lasts for N_HOLD + 2 cycles after reset is released, because MODE is captured without a clock
by registers that reset into the fast state. Economy mode therefore needs CLK running. When the hold
ends at no load, VOUT stays within 1.164 and 1.235 V as the bias changes and is back within 10 mV of
1.20 V within 4 us; the datasheet gives the figures and the run that made them.

In the transistor benches the controller runs as gates. scripts/ctrl_gates.py synthesises the RTL
with Yosys and writes spice/ctrl_logic.sp, a netlist of XSPICE gates and flip-flops, and
spice/ctrl.sp drives the regulator's enable and mode lines from it through hv inverters on VDD_AO.
The benches drive CLK from a 16 MHz XSPICE clock. The AC benches (stb_fast, stb_eco, psrr) and the
op bench drive the analog regulator (subcircuit sigrail_analog) directly, because ngspice's
operating point fails from the settled point with the gates present (see the design notes).

## The model

model/sigrail_rnm.sv is a real-number model of the whole IP for the SoC's simulations in a
SystemVerilog simulator with real ports; it is run here in Icarus 12 and 13 with `-g2012`. It has the top
level's pins, with VIN, VSS, VREF and VDD_AO as reals and the load current ILOAD (in A) as a real input, and
it contains the controller's RTL, so compile it with rtl/sigrail_ctrl.sv:

    iverilog -g2012 -o sim.vvp rtl/sigrail_ctrl.sv model/sigrail_rnm.sv my_tb.sv
    vvp -n sim.vvp +FC_FAST=3.242e7 +IQ_FAST=137.1e-6

It models VOUT's DC level with load regulation, loop 1 with its crossover, VG's slew limits and the
pull-down boost, loop 4's slow trim, each mode's quiescent current, the enable ramp with its soft
start, and the disabled state. It reports VDD_AO absent, or tied to VOUT, as an error while EN is
high (review case C4). Each parameter can be set by a plusarg. The fast-mode defaults are the model
bench's figures at the typical corner on the extracted core; the source marks the others as taken
from block benches on the schematic core or chosen. The datasheet lists what the model leaves out.

The `model` bench of signoff/sigrail.toml (scripts/model_bench.py) runs short block simulations of
the core and the supply current at the corner that sign-off gives, sets the model's parameters from
them, runs the transistors on the 0 to 10 mA step in 10 ns, drives the model with the load current
that the transistor sink drew, and prints the difference of their undershoots (row model_agreement, 20% or less). `make model` runs the records
that are too long for the transistor benches: the enable and VDD_AO checks, a MODE sequence and a
2 ms train of 10 mA bursts (benches/model). Their results, failures too, are in the design notes.

## Results

| Figure | Limit | Worst over tt, ss_cold, ff_hot | Source | Status |
|---|---|---|---|---|
| VOUT error from enable, fast mode, 0/1/10 mA | 20 mV | 1.19 mV (0.24 mV at tt) | extracted core | met |
| DC load regulation, 0 to 10 mA | 0.3 mV/mA | 0.0116 mV/mA | extracted core | met |
| Output accuracy with mismatch, both modes | 20 mV | 59.7 mV, 3 of 120 samples outside, at economy 0 mA | extracted core | missed |
| Undershoot, 0 to 10 mA, 10 ns, fast | 120 mV | 227.6 mV (126.2 mV at tt) | extracted core | missed |
| Undershoot, drawn core alone | 120 mV | 227.1 mV (125.4 mV at tt) | extracted core | missed |
| Undershoot, 0 to 1 mA, 100 ns, economy | 100 mV | 48.7 mV | extracted core | met |
| The same, 8 and 11 us after MODE falls at no load | 100 mV | 47.8 mV | extracted core | met |
| Quiescent current, fast / economy (tt) | 150 / 20 uA | 137.4 / 32.3 uA | extracted core | met / missed |
| Start-up settling / peak, right after the supply ramp | 5 us / 1.30 V | 3.53 us / 1.223 V | extracted core | met |
| Start-up settling / peak, after a long disable | 5 us / 1.30 V | 4.81 us / 1.234 V | extracted core | met |
| The same with 0.05 to 0.2 mA, every corner and ff at -20 C | 5 us / 1.30 V | 2.03 us / 1.242 V | extracted core | met |
| The same with 0.8 to 1.2 mA at ff, -20 C, VIN 1.98 V, EN 38 us after the supply ramp or after a long disable | 5 us / 1.30 V | 1.20 us / 1.219 V | extracted core | met |
| The same with 10 mA, EN raised as VIN and VDD_AO reach their levels after ramping together in 1 or 2 us | 5 us / 1.30 V | 4.38 us / 1.225 V | extracted core | met |
| Bias start-up | 0.5 us | 0.18 us, also with VIN and VDD_AO ramped together | extracted core | met |
| Phase margins in fast mode (loops 1 to 4, buffer, ea1 loop) | 35 deg | 37.02 deg (loop 1, ff_hot, 1 mA) | extracted core | met |
| Phase margins in economy mode, 0 to 10 mA | 35 deg | 36.84 deg (loop 1, ff_hot, 1 mA) | extracted core | met |
| Phase margins of loops 1 to 4 in economy mode, 0 and 1 mA, VIN 1.62 and 1.98 V, -20 and 85 C, each corner's process | 35 deg | 36.84 deg (loop 1, ff, 85 C, 1.98 V, 1 mA) | extracted core | met |
| VDD_AO lost at 10 mA, VOUT peak | 1.30 V | 1.235 V | extracted core | met |
| Supply ramps with EN low: VOUT / I(VIN) | 0.1 V / 1 uA | 15.6 mV / 0.889 uA | extracted core | met |
| Release after 15 mA for 5 us / after a 1 Ohm short | 1.30 V | 1.659 V / 1.280 V | extracted core | missed / met |
| Short current | 30 mA | 27.3 mA | extracted core | met |
| Step 1 us after MODE rises / excursion after MODE falls at 10 mA | 120 mV | 258.1 mV / 63.5 mV | extracted core | missed / met |
| Bursts of 10 mA with gaps of 2 to 0.1 us | 120 mV | 682.4 mV | extracted core | missed |
| Operating point by plain Newton | converges | none found | extracted core | missed |
| Model against transistors, fast step | 20% | 6.2% (ff_hot; 3.0% at tt, 2.0% at ss_cold) | model and extracted core | met |
| Controller bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | RTL in Icarus | met |
| Controller setup / hold slack, slow and fast libraries, 5% derate | 0 ns | 3.80 / 0.124 ns | routed controller | met |
| Controller routing and DRC violations | 0 | 0 | routed controller | met |
| Loop 1 margin (stretch) / supply rejection at 100 kHz (stretch) | 50 deg / 30 dB | 37.02 deg / 28.6 dB | extracted core | printed |

Every figure comes from the clean-clone CI run of the commit "Bring the documents in line with the
enable step on the VDD_AO detector", named under Results in
doc/design_notes.md, which holds every row at each corner, the
block-bench figures and the corner crossings. Every transistor bench simulates the extracted core
through the core cell's layout key; the drawn core alone runs in signoff/sigrail_core.toml. The
datasheet, doc/datasheet.md, has every row with its typical and worst figure.

## The drawn core

![The drawn core](doc/core_layout.png)

`make layout` runs scripts/layout_core.py under `$PYTHON_EXE`, which must have the klayout module. It
reads the core's netlists, places the kit's PCells from its tables and writes build/layout/core.gds
and doc/core_layout.png. It stops with a message when `$PDK_ROOT` is unset or the PCell library is
missing, and when its tables and the netlists differ. The GDS is never committed. The core takes
70,131 um2, over three times the 150 by 150 um of the plan.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout's Python module, Python 3 with NumPy
and pytest, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the
sign-off command `signoff`, which the project needs and does not contain.
`.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make sim` | runs the function bench at the typical corner and prints its figures |
| `make layout` | draws the core into build/layout/core.gds |
| `make test` | runs the unit tests, draws the core, runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make blocks` | runs the block benches in benches/blocks at typical with plain ngspice (outside sign-off) |
| `make crossings` | runs each block's shortest block bench at the corner crossings and writes build/crossings/figures.txt (outside CI) |
| `make lvnodes` | rewrites benches/lv_stress.inc from the netlists |
| `make gates` | rewrites spice/ctrl_logic.sp, the controller's gates, from the RTL through Yosys |
| `make ctrl` | runs the controller's self-checking bench around the model and its reset test in Icarus |
| `make flow` | runs the controller through the kit's stock OpenROAD flow in build/flow and prints its slack and routing violations |
| `make model` | runs the model's long records in Icarus (enable, MODE sequence, 2 ms of bursts) and prints their figures |
| `make plots` | runs the benches that the datasheet's plots need at typical and redraws doc/plot_*.png (needs matplotlib, which CI does not install because CI does not draw plots) |

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints. signoff/sigrail.toml holds the whole
regulator and signoff/sigrail_core.toml the drawn core alone, with its DRC, LVS and load step.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; sigrail.sp is the top level, ctrl_logic.sp is generated |
| rtl/ | the controller, sigrail_ctrl.sv |
| model/ | the real-number model, sigrail_rnm.sv |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints |
| benches/ | the sign-off testbenches, their fixtures and stb_open.inc, the top level opened at the probes |
| benches/blocks/ | block benches run by `make blocks` and `make crossings` |
| benches/ctrl/ | the controller's Icarus benches and the script that runs them |
| benches/model/ | the model bench's block decks and the model's Icarus records |
| scripts/ | loopgain.py (Tian loop gain and margins), acbench.py (AC benches from a settled point), model_bench.py, layout_core.py, crossings.py, netlist.py, lvnodes.py, ctrl_gates.py, plots.py, datasheet_table.py and generated.py (writes or checks a generated file) |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| tests/ | unit tests of the measurements and of the stability decks' wiring; tests/faults holds the planted faults |
| doc/ | the datasheet, its plots, the design notes, the design review and the layout picture |

benches/lv_stress.inc is generated by scripts/lvnodes.py from the netlists, and spice/ctrl_logic.sp
by scripts/ctrl_gates.py from the RTL. CI fails when either is out of date.

## Checks not built here

The specification asks for a script of the project's own for the kit's LU.b rule and the wide-metal
spacing rules (M1.e, M1.f, Mn.e, Mn.f and TopMetal2). The project builds none, because sign-off's DRC
runs the kit's KLayout deck, which holds those rules, and the project never duplicates a check that
sign-off makes. The drawn core passes that deck.

The whole regulator has no operating point that ngspice's plain Newton finds from scratch, because
the kit's compiled PSP model has no Newton step limiting (see the design notes). The op bench holds
this as an open row. The transient benches therefore start from a supply ramp, and the AC benches
(stb_fast, stb_eco, psrr) take their operating point from a settled 25 us transient through
scripts/acbench.py. The [spice] options add rshunt = 1e12 (1 pA at 1 V on every node).

Every device in the regulator is sg13_hv, so the lv stress row (1.32 V at most on any sg13_lv
terminal) measures 0 V. benches/lv_stress.inc will probe any lv device that a later netlist adds.
