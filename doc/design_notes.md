# sigrail design notes

These notes record how sigrail was sized, what it measures, and every design failure met on the way,
with its cause and fix. Each table names the run that made it and says whether its figures come from
the schematic (pre-layout netlists with junction areas from the kit's MOS wrappers and, outside the
core, estimated wire loads) or from the extracted core (capacitance only, from the drawn layout).
"Block bench" means a deck in benches/blocks run at typical with `make blocks`, with ideal bias
currents and, for loop 1, VSET held by a DC source. "Sign-off run" means `signoff run` on a
configuration, and "bench run" means `signoff sim signoff/sigrail.toml BENCH --corner C` on the
same netlists.

## Circuit

| Block | Topology | Key sizes |
|---|---|---|
| pass_fvf | hv PMOS pass array MP, 1:1000 replica, a second 1:1000 replica cascoded to VOUT's level for the current limit, control device M8 (4 units of 2/0.4 um, body on VOUT), C_B from VOUT to VA, VG pull-up released through an RC | MP 1000/0.4 um in 100 fingers; C_B 0.6 pF; pull-up RC 0.54 MOhm and 0.6 pF |
| ffvf_buf | M8's current enters an hv NMOS diode at VA and is mirrored out of the VIN-referred folding node VD, whose PMOS load is set from NB plus 10 IREP. VG is sensed through C_S into a common-gate NMOS whose drain is VD. The class-AB output has its PMOS pull-up gate on VD and its NMOS pull-down coupled to VD through C_AB. A slope detector on VOUT (C_F into a diode-held node, a common-gate NMOS and a PMOS mirror) drives a pull-down boost XMPD2 on VG, whose gate is held off at rest by a knee sink that mirrors M8's current, and which a switch on EN_H removes while disabled. A copy of the slope current trips a release pull-up on VG (XMPU2) after a released short. The mode line (port FAST) switches in, in economy mode only, a knee leg that keeps the release pull-up's knee at its fast current and one IREP into PB, the latter through an NMOS switch below it, gated by an inverter on FAST, and capped near 2 uA by a cascode from NB. | C_S 1.9 pF; C_AB 96 fF; sense share 8 IREP; pull-up 8/0.4 um, pull-down 20/0.45 um; C_F 1.35 pF; boost 16/0.45 um; knee 5/8 of XMA |
| rc_net | R_C (rppd) in series with C_C (cap_cmim), from VD to VSS | 26 kOhm, 1.9 pF, zero near 3 MHz |
| ea1 | hv NMOS triple-input pair, M1 : M2 : M3 = 4 : 1 : 3 units (1 : 1/4 : 3/4), PMOS diode loads with 1:4 copies into a symmetric output, VMIR clamp to 50 to 80 mV above VOUT that lifts EAO | input units 1/4 um, tail 5 uA fast |
| vset | M15 (6:1 from PB), M7 (one M8 unit), M6 in weak inversion, Miller R_Z and C_C from EAO to VMIR, C_SET across M7 from VSET to VMIR, EAO, VSET and VMIR held at VSS while disabled | C_C 0.87 pF, R_Z 16 kOhm, C_SET 0.9 pF |
| ea2 | single-stage OTA into C_R on VB, VB clamp window around a VREF follower (upper knee at +29 to +44 mV, lower at -155 to -200 mV; a quarter threshold leg switched on in economy mode through port ECO), VB reset to about 0.85 V while disabled, soft start through the tail current into C_R | pair 8/5 um (40 um2), C_R 2.6 pF, ramp 1.3 to 1.9 us |
| bias | hv beta multiplier with rppd, kick start-up and 30 nA restart pull-up (one 0.3/200 um device), economy legs always on and fast legs switched, VDD_AO-good detector with 96 fF of VIN coupling and 69 fF from ENR_HB that steps its node down as EN rises, EN_HB = NAND(ENR_H, good), the core's mode line FAST_CORE = FASTR_H and EN_H (a NOR of FASTR_HB and EN_HB) | core 0.5 uA, start-up 0.14 to 0.19 us |
| lvl | lv input inverter on VDD_AO, hv pair with cross-coupled latch behind a current limiter, output buffers on VIN | limiter 0.3/48 um |
| cout | 16 cap_cmim units of 64.5 by 64.5 um | 100.0 pF at typical |

The bias lines, all from the bias block and zero while disabled, are below. The block bench
(bias_lines) gave these at typical before the economy PB_CORE leg was doubled.

| Line | Fast (uA) | Economy (uA) |
|---|---|---|
| NB_CORE | 2.0 | 0.33 |
| PB_CORE | 2.0 | 0.32 |
| NB_EA1 | 1.0 | 0.19 |
| PB_VSET | 1.0 | 0.17 |
| NB_EA2 | 1.0 | 0.25 |

## Loop 1 across load (first cut)

Loop 1 crosses near gm8 gm_P / (2 pi gm_S C_OUT), with gm_S the sense device's transconductance.
Because the sense current carries 8 IREP, gm_S grows with load and narrows the crossover's spread.
The R_C C_C zero sits below the lightest-load crossover, and C_S adds the zero gm_S / C_S. The VG
impedance peak is the buffer's resonance with the pass gate.

| Case | Crossover (MHz) | Phase margin (deg) | DC gain (dB) | VG impedance peak |
|---|---|---|---|---|
| fast, 0 mA | 5.5 | 49 | 47 | 3.2 kOhm, at or below 10 MHz |
| fast, 1 mA | 29.1 | 53 | 46 | not run |
| fast, 10 mA | 47.4 | 39 | 49 | 0.72 kOhm, at or below 10 MHz |
| economy, 0 mA | 1.18 | 29 | 43 | 16 kOhm, at or below 10 MHz |
| economy, 1 mA | 13.7 | 38 | 42 | 2.3 kOhm at 45 MHz |

These come from the block benches core_loop1 and ffvf_zg (schematic, typical, `make blocks` with
the first-cut netlists), with the bias currents of the first plan (economy PB_CORE at 0.16 uA). The
impedance search starts at 10 MHz, so a peak reported at 10 MHz lies at or below it. Before C_C went
from 0.94 to 1.9 pF the same benches gave 5.8 MHz and 48 deg at fast 0 mA, 39 deg at economy 0 mA,
36 deg at economy 1 mA, and a fast 0 mA peak of 3.1 kOhm at 28 MHz.

The same loop opened in the whole regulator, with every other loop closed (stb_fast and stb_eco,
sign-off run at typical) is listed under Results. The crossovers are well below the 150 MHz that the
undershoot needs at 10 mA, and the fast 0 mA crossover is 5.8 MHz against about 30 MHz planned.

## Load step and the pull-down boost

The first cut could not follow a 10 ns step, because its sense path through C_S drew every pull-down
of VG out of the folding node, so VG slewed at about 20 mV/ns and VOUT fell to 0.18 V. The fix kept
loop 1 as it was and added a path that acts only in a fast dip. C_F couples VOUT onto a node held by
a diode (SLOPE). A common-gate NMOS from that node carries a small idle current into a PMOS diode, and
a falling VOUT raises the current exponentially, about e-fold for every 35 mV. An 8:1 PMOS mirror
feeds that current into BOOST, the gate of the boost device XMPD2 on VG. A knee sink on BOOST mirrors
M8's current from VA at 5/8 of XMA. At rest the knee holds BOOST low against the mirrored idle
current, so the boost device carries about 1 nA at typical and loop 1's small-signal behaviour is
unchanged there. The slope path and the knee draw about 18 uA in fast mode (iq_fast went from 116 to
136 uA) and about 8 uA in economy mode. In a dip M8 lets go and
the slope current grows, so the boost turns on within a few nanoseconds, and as VOUT turns the slope
current collapses and the boost lets go. While M8 conducts hard (an overshoot, or the start-up with
VSET low) the knee holds the boost off. A switch on EN_H removes it while disabled, because a falling
VOUT after disable would otherwise pull VG down against the pull-up.

| Figure (fast 0 to 10 mA, 10 ns) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| undershoot_fast, whole regulator (mV) | 129.1 | 237.9 | 123.8 | extracted core, bench run step_fast |
| undershoot_fast_core, core alone (mV) | 128.4 | 237.9 | 123.0 | extracted core, sign-off run of sigrail_core in the clean-clone CI run |
| undershoot_eco, 0 to 1 mA in 100 ns (mV) | 38.0 | 31.4 | 38.8 | extracted core, bench run step_eco |
| load current 10 to 90% (ns) | 7.7 | 7.7 | 7.7 | bench run step_fast |

The undershoot is now set by loop 1's speed and by how fast the boost engages. Loop 1 still crosses at
37 to 54 MHz at 10 mA against the 150 MHz that 120 mV needs (review finding F2), and at ss_cold the
slower main path leaves VOUT 200 mV down before the boost takes hold. The boost overshoots VG's 10 mA
level, so VOUT rises 200 to 300 mV above its start for about 20 ns after the dip on the block bench.
That overshoot is printed by core_step and gates nothing.

The step's waveform at tt was read from a copy of the step_fast run's deck (extracted core, with the
economy knee leg, before the economy PB leg, which is off in fast mode), with VOUT, VG, VA, VD, SENSE,
SLOPE, BOOST, GN, VSET and LIMIT_TRIP written out from 5 ns before the edge to 60 ns after it. Three
things set the 132 mV:

- VG does not move for the first 2.7 ns. By then VOUT has fallen 26 mV, and only then does BOOST rise
  from 0.51 V past 0.58 V. VG is at 1.23 V at 3.7 ns and 0.85 V at 6.1 ns, where VOUT has its minimum
  of 1.069 V.
- As VG falls at about 200 mV/ns, C_S draws its current through MS out of VD: SENSE goes from 0.43 V to
  -0.03 V and VD from 0.85 V to 0.09 V within 7 ns. XMPU, whose gate is VD, then pulls VG up against
  the boost, and VG stalls at 0.70 to 0.72 V, its 10 mA level, from 8 to 20 ns. MP delivers the load
  but nothing more, so VOUT stays near 1.10 V for 15 ns. LIMIT_TRIP also falls to 1.25 to 1.29 V in
  this time, so the current limit's pull-up conducts a little.
- VD recovers only through the fold's current and reaches 0.73 V at 29 ns. The boost stays on until
  32 ns, when VOUT is already above 1.23 V, and VOUT overshoots to 1.335 V at 44 ns.

The first dip is the detection delay: about 2.5 ns at 100 mV/ns of fall. The long flat part after it
is the sense path working against the boost, which is what the VD push and sense clamp attempts in the
attempts table went after.

The block bench core_step (schematic, ideal load, VSET held, tt, final netlists) gives the large-signal
figures of the core. core_loop1 on the same netlists gives loop 1's crossover.

| Figure | Fast | Economy | Aim (fast / economy) |
|---|---|---|---|
| undershoot (mV) | 163.2 | 42.4 | |
| overshoot after the step is released (mV) | 336.6 | 87.0 | |
| VG slew down / up (mV/ns) | 182.2 / 174.2 | 14.1 / 26.0 | 150 / 30 |
| VG pull-down within 1 ns of a 30 mV dip (mA) | 0.12 | 0.04 | 0.5 / 0.1 |
| loop 1 crossover and margin at 0 mA | 5.3 MHz, 60.1 deg | 1.15 MHz, 89.1 deg | |
| loop 1 crossover and margin at 1 mA | 30.8 MHz, 67.9 deg | 13.0 MHz, 57.8 deg | 20 MHz in economy |
| loop 1 crossover and margin at 10 mA | 37.7 MHz, 51.0 deg | | 150 MHz |

The fast slews meet the aim, but the pull-down reaches 0.5 mA only about 2 ns after the dip, because
the boost engages on the exponential of the dip rather than on its first millivolts. Economy mode
meets its undershoot row with a slow VG, because a 100 ns edge leaves time. The block bench's
undershoot (163 mV) is higher than the whole regulator's (129 mV on the extracted core). The
difference was not traced.

Read again on the last CI run's netlists (bench run of step_fast at tt with VOUT, VG, VD, SENSE,
the boost line, VA and VSET saved, extracted core): VG has moved 20 mV only 3.2 ns into the edge,
when VOUT has already fallen 38.7 mV, and VD first rises from 0.85 to 0.93 V while VG barely
moves. The boost line passes 0.8 V at 4.3 ns (75.6 mV down); VG then falls at up to
187 mV/ns, SENSE reaches 0 V and VD 0.05 V at 6 to 7 ns, and VOUT bottoms at 6.5 ns, 130.9 mV down,
with VG at 0.81 V, before the load has finished its 10 ns edge. What limits the undershoot is the
3 ns before VG moves, not its slew once it moves.

## Stability readings

Each margin row reads the worse of two Tian readings: every other loop closed, and the loops that mask
it held (DC kept, AC opened by a 1 MH wire and 1 F to ground in the bench only). With every loop
closed, loop 2's return ratio stayed at -61 dB and loop 3's DC return ratio at 0.0024, so their rows
had passed on probes that saw almost no loop. Held, loop 2 has a DC return ratio of 72.7 dB at 87 deg
and loop 3 one of 2.72 at 103 deg (fast, tt, first-cut core, bench run stb_fast).

| Loop, fast mode (deg, worst of 0, 1 and 10 mA) | tt | ss_cold | ff_hot | ff_hot, schematic core |
|---|---|---|---|---|
| loop 1 | 41.5 | 46.4 | 37.1 | 52.4 |
| loop 2 | 87.1 | 87.3 | 86.9 | 86.9 |
| loop 3 | 82.2 | 81.7 | 77.0 | 77.6 |
| loop 4 | 68.2 | 68.4 | 67.6 | 67.7 |
| buffer | 45.1 | 47.9 | 45.1 | 55.0 |
| ea1 loop | 58.2 | 59.5 | 54.4 | 54.5 |

These are bench runs of stb_fast on the extracted core, with the schematic core beside them at ff_hot
(`signoff sim ... --schematic`). The AC benches take the core from the netlist that sign-off gives
them: scripts/acbench.py swaps the deck's core for it and, where the deck opens the buffer loop, rebuilds
the opened core from it by splitting VD into the folding node's drains and everything that VD drives.

The drawn core loses up to 15 deg of loop 1 against the schematic at ff_hot (25 deg at 1 mA), where
review finding R9 asks for 5. Removing all wiring capacitance from the extracted netlist gives 71.1
deg at 1 mA, and removing only that of VBC, the sense device's gate bias, gives 52.6 deg. VBC is fed
by a diode at a fraction of a microampere, so it floats at loop 1's frequencies. On the schematic,
loop 1 at ff_hot and 1 mA falls steadily as capacitance from VBC to VSS is added: 62.6 deg with
none, 53.8 deg with 5 fF, 46.1 deg with 10 fF, 37.8 deg with 20 fF and 30.2 deg with 50 fF. Loop 1's
margin on the schematic therefore depends on VBC carrying almost no capacitance, which no layout gives. The
extracted core still meets 35 deg in fast mode at every corner, but the difference stays open, with
the attempts listed below. The fix is a sense path whose margin does not depend on VBC.

In economy mode loop 1 has 58.7 deg at tt and 53.2 deg at ff_hot (worst of 0 and 1 mA). The economy
AC deck finds no operating point from its settled point at ss_cold (1 and 3 mA) and at tt, 3 mA, and
loop 4 reads -14 dB of DC return ratio at ff_hot, 0 mA, where VB sits on a clamp. These rows stay open.

## Start-up and the operating point

After enable, VB starts from its reset level and ramps through ea2's tail current into C_R, and VMIR
is clamped to 50 to 80 mV above VOUT, so VSET cannot run ahead of VOUT. The bias core settles within
0.14 to 0.19 us (row bias_settle, 0.5 us), also when EN rises as VIN and VDD_AO reach their levels
after ramping together (entry 71). Through the start-up window the boost, the class-AB
pull-down and the release trip are held off while a 30 uA sink and C_M bring VG down, so VOUT rises
at about 15 V/us under loop 1. The window ends when M8 first conducts, and no earlier than about
0.2 us after enable (entry 68).

The startup bench starts the regulator in two states. In the first, EN rises 0.5 us after the supply
ramp, too soon for the 0.1 uA reset feed to charge C_R, so VB starts near 0 V. Its rows also raise
EN 38 us after the ramp, and right at the top of a 1 or 2 us ramp of VIN and VDD_AO together with
10 mA by the mirrored sink or by a sink whose gate sits at a fixed voltage (entry 71). In the second
(asleep=1), the run starts from the operating point with EN low and the supplies up, which is what a
long disable leaves: VB sits at its reset level of 0.99 V, the replica diode IREP at 0 V, and VOUT at
up to 0.24 V from the pass device's leakage with no load (tt, 1.62 V). Every node that the start
depends on has a defined level while disabled: VG, SENSE and BOOST_REF at VIN, EAO and VSET at VSS,
VB at its reset level, and the window's blank set (entry 63). The slowest start in either state is at
ss_cold, 10 mA, VIN 1.62 V, and the highest peak 1.24 V (figures under Results).

The whole regulator has no operating point that plain Newton finds from zero (review finding F5).
A trace of every PSP evaluation showed the cause in the kit's compiled PSP model, which has no Newton
step limiting: the second Newton step sends some nodes to about 1e7 V, PSP returns NaN, and the LU
solve spreads it. A single diode-connected kit NMOS fed by a current source fails plain Newton in 19
of 180 size, current and corner cases. The circuit itself has an operating point: with gmin stepping
allowed, it converges to 1.1997 V at tt in fast mode. No circuit change can cure the model, so the op
bench's row stays open, the transient benches start from a supply ramp, and the AC benches take their
operating point from a settled transient through scripts/acbench.py.

## Drawn core

scripts/layout_core.py reads the core's four netlists and places the kit's PCells from three tables:
MP in two rows mirrored about a 6 um VOUT strap with 5 um VIN straps (3.9 mV of IR drop at 10 mA by its
strap arithmetic), an NMOS row that begins with the sense clamp (a PMOS in its own well) and its
enable and holds XMA and XMF common-centroid as dABBAd, a PMOS row with XMPF and XMPL as dBBABBd, a row of the boost's small devices, a row of resistors and MIMs with the start-up window's devices at its left, and a row for the current limit and the release pull-up. Each pin drops on
Metal2 to a Metal3 track in the channel under its row, and nets that span channels get Metal4 trunks
beside their pins. The script stops when the tables and the netlist differ.

| Figure | Value | Run |
|---|---|---|
| area | 70,131 um2, over three times the 150 by 150 um (22,500 um2) of the plan | `signoff run signoff/sigrail_core.toml --only drc,lvs` on the sources of the commit "Bring SENSE down at enable, so that a load near 1 mA cannot meet the start-up window's end with the pull-up off" |
| DRC, LVS | clean | same |
| VA_P / VA_B wiring capacitance | 15.7 / 6.0 fF | extracted before the boost was added |
| VD wiring capacitance | 20.4 fF | same |
| VG wiring capacitance | 177 fF (102 fF of it to VIN) | same |

VD's wiring alone exceeds the 15 fF that the plan gives C_D. The area grew from 26,612 um2 with the
start-up window's row, C_M, the current limit, the economy legs, the disable holds and the sense
clamp, and the rows were not packed again. The layout
picture is doc/core_layout.png.

## Real-number model

model/sigrail_rnm.sv models the regulator as equations in real numbers, evaluated on a time step that
shortens to 20 ps while the boost or the soft start runs: VOUT integrates the pass device's current
less the load and the quiescent share on C_OUT; the pass device follows a square law on a smoothed
overdrive; VG moves at loop 1's rate (its crossover at 1 mA, scaled by the pass device's gm, with the
integrator zero below it) within the slew limits, and the boost adds its fall rate while VOUT, as it
was T_BOOST earlier, lies V_BOOST below the set point and falls faster than DVDT_BOOST; loop 4 trims the set point at F_TRIM; EN ramps the set point over T_SOFT
after T_BIAS; disabled, VG sits at VIN and only the load draws on VOUT.

Where its parameters come from:

| Parameters | Source |
|---|---|
| COUT, FC_FAST, ZERO_RATIO, VT_PASS, K_PASS, I_FVF, SR_BOOST_FAST, G_BOOST_FAST, V_BOOST, T_BOOST, IQ_FAST, IQ_ECO | the model bench's block decks at the corner that sign-off gives (benches/model: core_figures.sp, core_slew.sp, supply.sp), on the core that the configuration simulates; the defaults in the source are its figures at tt on the extracted core |
| SLOPE_PASS | 2 n kT/q with n = 1.3, at the corner's temperature |
| FC_ECO, ZERO_RATIO_ECO, I_FVF_ECO, SR_BOOST_ECO, SR_RISE_ECO | core block benches at typical on the schematic core |
| SR_RISE_FAST | a forced VOUT ramp at tt on a core block bench |
| RREG | the worst load regulation of a CI run (0.0115 mV/mA, ff_hot) |
| VOS, IOFF, SR_FALL_FAST, SR_FALL_ECO, DVDT_BOOST, F_TRIM, T_SOFT, T_BIAS, VDDAO_GOOD, G_BOOST_ECO | chosen, not measured: VOS is 0, IOFF 0.5 uA, and T_SOFT is 3.5 us where the transistors settle in 1.6 to 2.7 us at tt |

What it leaves out: loops 2 and 3 (the set point follows VREF at once), supply rejection, the current
limit and the short, the clamps on VB and VMIR, mismatch (VOS is 0), the transistors' excursion while the bias changes to economy mode (entry 65), and the temperature. It is a model of
the fast step and the modes' DC and supply figures, not of the regulator's faults.

The model bench runs step_fast with the sink's drain through a zero-volt source, writes the load
current that the sink drew, and drives the model in Icarus with that table, so both see the same
edge. Its figures in the sign-off run named in entry 68, extracted core:

| Corner | Model undershoot (mV) | Transistor undershoot (mV) | undershoot_err_pct |
|---|---|---|---|
| tt | 121.1 | 125.8 | 3.69 |
| ss_cold | 223.5 | 227.1 | 1.60 |
| ff_hot | 120.0 | 126.1 | 4.82 |

The model reads the boost from a forced VOUT ramp at two rates (20 and 40 mV/ns) and fits its onset
and fall rate as lines in the rate (entry 69).

The circuit fault nb_core_fast_leg_doubled (the fast leg of the core's NB line drawn at twice its
width) run on a patched copy at tt: iq_fast 179.3 uA against 137.4 uA, caught by the iq_fast row; the
model bench on the same copy read loop 1's crossover at 1 mA as 35.0 MHz (31.4 MHz without the
fault) and the FVF branch current as 28.1 uA (17.2 uA), and gave 140.8 mV against 124.7 mV from the
transistors, 12.93%. The fault moves the model's parameters and lowers both undershoots, so the model
bench alone would not catch it; the quiescent current row does.

Long records, `make model` (Icarus 13, the model's default parameters, which are tt's), run on the
sources of the commit "Bring the documents in line with the sense clamp, and take the model's defaults again from the
tt model bench", results as printed:

| Record | Figures | Result |
|---|---|---|
| enable | settles in 3.73 us at 0, 1 and 10 mA; peaks 1.2046, 1.2009 and 1.2002 V; disabled, VOUT stays at 1.18 V with 0.5 uA of load for 4 us and falls to 0 V under 1 and 10 mA; VDD_AO at 0 V with EN high and VDD_AO tied to VOUT each raised the error (vddao_faults 3) | PASS |
| mode | MODE_A held 1087.5 ns after MODE falls; excursion 0.27 mV after MODE falls at 10 mA (transistors 60.2 mV at tt); economy 1 mA step 59.0 mV (transistors 47.8 mV); excursion 5.9 mV after MODE rises; step 1 us after MODE rises 126.1 mV; 10 mA released in economy mode peaks at 1.788 V and is back at 1.2000 V within 50 us; iq 137.1 and 32.65 uA | FAIL: the step after MODE rises (limit 120 mV) and the release in economy mode (1.30 V) |
| bursts | 722 bursts of 2 us at 10 mA over 2 ms, gaps drawn from 2, 1, 0.5, 0.2 and 0.1 us with a fixed seed, in 2 minutes; worst dip 520.8 mV after a 2 us gap, 486.9, 436.5, 392.7 and 376.3 mV after 1, 0.5, 0.2 and 0.1 us; release overshoot 356.3 mV | FAIL: 722 of 722 bursts over 120 mV |

Read from the model's waveforms (VOUT, VG, the set point and the trim printed every 100 ns over three
bursts): at each release VG is at VIN by the first printed point, 100 ns later, VOUT overshoots to 1.54 V and
falls at 0.18 V/us (17.7 uA on 100 pF: the FVF branch current and the 0.5 uA load), and through the whole gap loop 4 sees VOUT high and trims the set
point down by up to 0.23 V. The next burst then regulates to the wound set point near 0.99 V and
recovers at the trim's rate, so the dip grows with the gap. The model has no clamp on its trim; the
transistors' VB has its clamps, and their burst row misses for the same reason read there (VB and VSET
still recovering). The step after MODE rises, 126.1 mV, is the model's plain fast step (124.6 mV on a linear edge): the
model has no economy cycle, so the transistors' 449 mV at tt then came from that cycle (entry 44), not
from the mode change. The 10 mA release in economy mode is outside economy's 1 mA rating and was not
run on the transistors. Read from the parameters, not from a waveform: VG rises at 15 mV/ns in economy
mode against 23 mV/ns in fast mode, so VOUT overshoots further than after a fast release.

## Corner crossings

`make crossings` ran each block's shortest block bench once at six crossings, outside CI: ss with hot
at 1.98 V, ff with cold at 1.62 V, ss with cold at 1.98 V, ff with hot at 1.62 V, and the passives
crossed against the transistors (ss MOS with bcs passives at -20 C and 1.62 V, ff MOS with wcs
passives at 85 C and 1.98 V). All 36 runs printed every figure, and so did the six runs of
`python3 scripts/crossings.py core_step`. The figures are from the schematic blocks with C_S at 1.9 pF.

| Block | Figures over the six crossings |
|---|---|
| core (core_loop1) | loop 1 margin 47.2 to 87.7 deg in fast mode and 40.3 to 94.3 deg in economy mode; crossover at 10 mA 28 to 43 MHz, against the 150 MHz aimed at |
| core (core_step) | fast undershoot 153 to 222 mV; VG slew in fast mode 147 to 195 mV/ns down and 80 to 264 mV/ns up; pull-down within 1 ns of a 30 mV dip 0.07 to 0.20 mA; economy VG slew 9 to 30 mV/ns |
| ffvf_buf (ffvf_loop) | buffer margin 26.6 deg at ss, -20 C, 1.98 V, fast 10 mA, and 39.8 deg or more elsewhere |
| ea1, vset, ea2, bias, lvl | no miss; VB upper clamp 27.9 to 44.7 mV above VREF, bias start-up 0.23 to 0.30 us, highest lv terminal 1.261 V |

The misses are the buffer margin at ss, cold and high supply, the VG rise at ff, hot and low supply
(79.8 mV/ns against 150) and at ss with bcs passives (122 mV/ns), the economy slews below 30 mV/ns, the
pull-down within 1 ns, the loop 1 crossover and the block bench's undershoot. None is mended yet, and
they stand in signoff/pending. VSET reaches 0.136 V at ss, cold, fast 10 mA.

The buffer's miss does not appear in the whole regulator at that crossing. A bench run of stb_fast at
ss_cold with VIN at 1.98 V (`signoff sim ... stb_fast --corner ss_cold --at vdd=1.98`, extracted
core) gives the buffer 41.8 deg and loop 1 41.7 deg, the worst of 0, 1 and 10 mA. The block bench
holds VSET and the bias lines from ideal sources, and the difference between the two was not traced.

## Results

The figures below come from the clean-clone run of `.ci/run` of the commit "Bring the documents in
line with the enable step on the VDD_AO detector", recorded under CI duration. Every bench, the AC benches included, simulated the extracted
core, and the transient benches the controller as gates; the drawn core's own step comes from
signoff/sigrail_core.toml.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function, worst VOUT error (mV) | 20 | 0.24 | 1.19 | 0.79 | met |
| load regulation (mV/mA) | 0.3 | 0.0078 | 0.0058 | 0.0116 | met |
| accuracy over line, load, corners and mismatch (mV), worst of 40 samples a corner | 20 | 37.7 (1 outside) | 59.7 (2 outside) | 14.7 | missed |
| fast undershoot (mV) | 120 | 126.2 | 227.6 | 130.4 | missed |
| drawn core alone, fast undershoot (mV) | 120 | 125.4 | 227.1 | 131.3 | missed |
| economy undershoot (mV) | 100 | 48.5 | 48.7 | 45.3 | met |
| economy undershoot 8 / 11 us after MODE falls at no load (mV) | 100 | 47.7 / 47.8 | 46.2 / 47.6 | 45.1 / 45.2 | met |
| iq fast / economy (uA) | 150 / 20 | 137.4 / 32.3 | | | met / missed |
| start-up settling, right after the supply ramp / after a long disable (us) | 5 | 2.00 / 2.47 | 3.53 / 4.81 | 1.49 / 1.95 | met |
| start-up peak, right after the supply ramp / after a long disable (V) | 1.30 | 1.222 / 1.234 | 1.223 / 1.229 | 1.210 / 1.215 | met |
| start-up with 0.05 to 0.2 mA, settling (us) / peak (V), both starts | 5 / 1.30 | 1.28 / 1.224 | 2.03 / 1.223 | 1.49 / 1.212 | met |
| the same at -20 C (ff only), settling (us) / peak (V) | 5 / 1.30 | | | 1.39 / 1.242 | met |
| start-up with 0.8 to 1.2 mA at -20 C, VIN 1.98 V (ff only), EN 38 us after the supply ramp / after a long disable, settling (us) / peak (V) | 5 / 1.30 | | | 1.20 / 1.205, 0.81 / 1.219 | met |
| start-up with 10 mA, EN at the top of a 1 or 2 us ramp of VIN and VDD_AO together, mirrored or fixed-gate sink, settling (us) / peak (V) | 5 / 1.30 | 2.03 / 1.211 | 4.38 / 1.225 | 1.45 / 1.208 | met |
| bias start-up (us) | 0.5 | 0.17 | 0.18 | 0.16 | met |
| loop 1 margin, fast (deg) | 35 | 40.15 | 45.14 | 37.02 | met |
| loop 1 margin, economy 0 and 1 mA / 3 and 10 mA (deg) | 35 | 41.23 / 45.22 | 45.86 / 53.51 | 36.84 / 38.23 | met |
| loop 1 margin, economy 0 and 1 mA, VIN 1.62 and 1.98 V, -20 and 85 C (deg) | 35 | 38.06 | 39.32 | 36.84 | met |
| loops 2 to 4 at those supply and temperature points (deg) | 35 | 71.33 | 71.70 | 70.86 | met |
| loops 2 to 4, ea1 loop and buffer, both modes (deg) | 35 | 41.27 (buffer, fast) | 43.83 | 41.20 | met |
| loop 1 DC return ratio, both modes (dB) | 20 | 38.9 | 35.1 | 39.2 | met |
| loop 4 DC return ratio, both modes (dB) | 40 | 49.5 | 49.9 | 42.6 | met |
| VDD_AO lost at 10 mA, VOUT peak (V) | 1.30 | 1.222 | 1.235 | 1.201 | met |
| supplies: VOUT (mV) / enable faults / I(VIN) (uA) | 100 / 0 / 1 | 11.5 / 0 / 0.79 | 9.4 / 0 / 0.42 | 15.6 / 0 / 0.889 | met |
| overload release peak (V) | 1.30 | 1.659 | 1.610 | 1.619 | missed |
| short release peak (V) / short current (mA) | 1.30 / 30 | 1.207 / 25.1 | 1.212 / 21.7 | 1.280 / 27.3 | met |
| mode: step 1 us after MODE rises / excursion after MODE falls at 10 mA (mV) | 120 / 120 | 129.2 / 60.2 | 258.1 / 63.5 | 132.3 / 61.1 | missed / met |
| burst undershoot (mV) | 120 | 482.1 | 682.4 | 397.8 | missed |
| op converged by plain Newton | 1 | not measured | | | missed |
| model against transistors, fast step, same load current (%) | 20 | 2.99 | 2.04 | 6.24 | met |
| controller bench failures / reset unknowns | 0 / 0 | 0 / 0 | | | met |
| controller setup / hold slack (ns), routing violations | 0 / 0 / 0 | 3.80 / 0.124 / 0 | | | met |
| loop 1 margin of 50 deg (stretch) | 50 | 40.15 | 45.14 | 37.02 | printed |
| supply rejection at 100 kHz (dB, stretch) | 30 | 35.7 | 28.6 | 37.9 | printed |

Where a row has several loads or supply ends at a corner, the worst of them is given. The op bench
prints no figure because ngspice finds no operating point (see Start-up and the operating point).
The controller's rows have no corner: its benches are RTL in Icarus, and the flow times the kit's
slow and fast libraries itself and prints the worst. The accuracy samples outside the limit are at
economy 0 mA after the released 10 mA load (entries 67, 68, 70 and 71).

## Bench times

| Bench | First cut, tt, two jobs at once | CI run before the controller, tt, eight jobs | Last CI run, tt, eight jobs |
|---|---|---|---|
| step_fast | 13 s (211 s before the time-step change) | 42 s | 55 s |
| step_eco | 12 s | 39 s | 46 s (50 s with MODE falling) |
| function | 13 s | 38 s | 51 s |
| dc | 18 s for each of its runs | 17 s (the run without mismatch) | not read |
| iq | 14 s | 35 s | 44 s |
| vddao_loss | 16 s | 58 s | 54 s |
| startup | 2 to 4 s for each of its 12 runs | 6 s for each run | 10 s after the ramp, 12 s after a long disable (10 mA, 1.62 V) |
| mode, overload | 11 s, 13 s | 37 s, 38 s | 44 s, 62 s |
| supplies, bursts | 25 s each | 83 s, 69 s | 108 s, 103 s |
| model | | | not read |
| ctrl, flow | | | not read, about 63 s |
| stb_fast, stb_eco | 9 s (settle and 18 AC runs) | not read | not read |
| psrr | 7 s | not read | not read |

The first column comes from single runs on the first-cut core. The other two are the time from each
run deck's writing to its run folder's last write in a clean-clone CI run, one thread a run with
eight runs at once on 8 cores, on the extracted core: the run of the commit "Hold the core's mode
line low while disabled, so that a MODE change with EN low no longer lifts the slope detector's
floating gate", before the controller was added, and the run named under Results. The command benches (model, ctrl, flow)
write no deck, so their times run from the folder's creation and are rougher. The AC benches' times
were not read. No run was made on a machine with 2 cores; a bench run of supplies alone at tt took
94 s on this machine with nothing else running.

## Design failures

Each entry gives what was seen, its cause and the fix.

1. **Follower buffer cannot cover VG.** A plain FFVF with VG on the sense device's source cannot span
   0.25 V to VIN - 0.3 V (review finding R1, inside the buffer). VG is now sensed through C_S into a
   common-gate source, which frees its DC level.
2. **Wrong local loop sign.** Z_C from VG into the low-impedance input VA shared that node with M8's
   current and reversed the buffer loop. The sense moved to its own common-gate node and Z_C to VD.
3. **Loop 1 at 1 mA had 8 deg (fast) and -3 deg (economy).** The buffer resonance sat where loop 1
   crossed. Raising the sense share to 8 IREP makes gm_S follow the load, which keeps the 1 mA
   crossover below the resonance and raises it. The fold share went to 2.5 IREP to match.
4. **M8's current collapsed to 3.4 uA at 10 mA** once the sense share rose, because MPL at 4/2 um went
   into triode. MPF and MPL are now at L = 1 um with a larger fold share.
5. **Replica runaway.** With a 1:8 fold mirror, or the output replica share at IREP, VG collapsed at
   10 mA and loop 1 died. In triode MP carries less than the saturated replica reports, so IREP
   overstates the load and the adaptive shares keep growing. MPL is sized to saturate and cap the share.
   Any later change to the shares must be checked for this.
6. **A smaller C_S lost light-load margin.** At 0.6 pF the economy 1 mA margin fell to 25 deg because the
   gm_S / C_S zero moved above the 0 mA crossover. C_S stays at 1 pF, which slows VG (see the
   undershoot section).
7. **rc_net's substrate pin on VIN.** The rppd substrate pin was tied to the network's other end,
   which was VIN. rc_net now sits from VD to VSS, so the substrate pin and the MIM bottom plate are on VSS.
8. **ea1 output level.** With a plain mirror-loaded pair EAO sat at M6's gate level and M1 went into
   triode at ff, 85 C, economy mode; the first cut had -92 mV of systematic offset. The symmetric
   output with 1:4 copies fixed it.
9. **Miller RHP zero in vset.** M6's zero gm6 / C_C fell on the economy crossover. R_Z was sized between
   cancelling it and flattening the fast-mode gain.
10. **Single-device VB clamps leaked.** A +-150 mV window leaked 1/64 of the clamp current and capped
    loop 4 near 30 dB; a PMOS lower clamp needed a node near 1.65 V. Threshold clamps fed from a VREF
    follower replaced them. The upper clamp first sat at +530 mV and was corrected with a 4x mirror.
    It now sits near +97 mV, because at +150 mV VOUT would follow VB to about 1.35 V.
11. **Bias start-up took 0.75 us.** Long mirrors and a strong kick overshot the core current. Mirrors
    at L = 2 um and a weaker kick give 0.26 us.
12. **Bias line ratios moved 10% over corners.** The hv NMOS narrow-width effect made 0.3 um legs
    track a 0.5 um reference badly. Every finger is now near the reference width.
13. **EN_H rose during a VIN ramp with VDD_AO absent.** The 30 nA detector pull-up could not follow the
    ramp; a cap_cmim from the detect node to VIN fixes it.
14. **The level shifter drew 10 to 65 uA with VDD_AO absent or ramping.** Its latch floated to mid-rail
    and the buffers conducted. A cap from n1 to VIN sets the power-up state, and long PMOS limiters
    bound the latch current.
15. **No operating point for the whole regulator.** Newton, gmin stepping, source stepping and the
    transient fallback all failed on the assembled circuit, while each group of blocks converged on
    its own. Two causes were found. The level shifter's output buffers sat behind a 0.15 uA limiter,
    which left ENR_H and FASTR_H too weak; the first buffer stage is now a long inverter on VIN and the
    limiter feeds the latch only. The load reference diode at exactly zero current also stopped the
    solution; it got a 100 MOhm leak in the testbench fixture. Even then the operating point converged
    only about half the time, so every transient bench starts from a supply ramp (`uic`), and the AC
    benches take their operating point from nodesets written at the end of a settled 25 us transient
    (scripts/acbench.py). The gear integration method made the transient fallback fail more often and
    was dropped for the trapezoidal default.
16. **Economy mode oscillated at about 0.5 MHz, and the economy quiescent current read 41 uA.** The ea1
    loop crossed at 0.87 MHz, above one third of loop 1 at 0 mA in economy mode (1.4 MHz). vset's C_C
    went from 0.29 to 0.87 pF and ea2's C_R from 0.86 to 2.6 pF, which put the loops back in order.
    iq_eco then read 16.7 uA.
17. **Economy mode oscillated at 1 mA.** With 1 mA in economy mode VOUT swung from 0.13 to 1.68 V at
    about 5 MHz, and a 1 mA step collapsed the output for good. Loop 1 alone had only 36 deg there.
    Moving the R_C C_C zero from 6.5 to 3 MHz (C_C 0.94 to 1.9 pF) made 1 mA hold, at the cost of the
    economy 0 mA margin. The attempts are listed below; the rows stay open.
18. **VOUT rose to VIN at enable.** The pull-up released VG at once, and the class-AB pull-down, kicked
    through C_AB as VD jumped from VSS to VIN, drove VG to 60 mV for about 10 ns. MP then charged
    VOUT to 1.96 V before loop 1 took hold, because M8 conducts only once VOUT exceeds VSET by a
    threshold. The attempts are listed below; the row stays open.
19. **lv stress of 1.36 V at ff_hot.** The level shifter's lv input inverter ran from VDD_AO at 1.32 V,
    and the hv pair's drain coupled its output above that. The inverter is now hv, so the regulator has
    no sg13_lv device and the lv row measures 0 V.
20. **The bias_lines block bench no longer completes.** After the level-shifter change its
    measurement of the second enable edge finds no event. It is a block bench outside sign-off and is
    listed here as a miss to mend.
21. **The load current rose with the square of time.** The benches ramped the sink's gate, so a 10 ns
    edge reached 90% in about 6.3 ns and ended at twice the intended slope (review finding F6). The
    load is now a PWL current mirrored by a diode-connected copy of the sink, idling at 0.5 uA so that
    the gate follows from the start. The benches print the current's 10 to 90% time (7.7 to 7.9 ns
    fast, 80 to 82 ns economy).
22. **The load mirror overstated 1 mA by 8 to 11%.** At L = 0.45 um the sink's drain sits at VOUT and
    the reference's at its own gate. At L = 1 um (W = 400 um) the error is 2.5 to 3.4% at 1 mA and
    within 0.5% at 10 mA, at the cost of a 0.44 ns lag at the start of the 10 ns ramp.
23. **The step benches took 211 s and the AC settle 21 s.** The step benches used 0.1 ns as their
    largest step over the whole run, and ngspice took (tstop - tstart)/50 in the settle. A coarse step
    with breakpoints after each PWL edge gives the same undershoot within 1 mV in 13 s, and an explicit
    step limit brings the settle to 4.8 s.
24. **Loops 2 and 3 were masked (review finding F7).** With every other loop closed, loop 2's return
    ratio stayed at -61 dB and loop 3's DC return ratio was 0.0024. Holding the masking loops for AC
    while keeping their DC gives loop 2 a DC return ratio of 72.7 dB at 87 deg and loop 3 one of 2.72 at
    103 deg (fast, tt). Every margin row now reads the worse of the two readings.
25. **ea2's lower clamp latched on.** With VB starting low, its 4x copy pushed current into SHIFT,
    SHIFT rose, MCL starved and VB ran to 1.45 V. A 1:1 copy and an 8x push device fixed it.
26. **The upper VB clamp knee was too soft.** Keeping VB free at VREF with the 4x sink put the clamp
    at +48 to +54 mV. A 16x sink with MCU at 0.5/7 um gives +29 to +44 mV over corners.
27. **A 20 nA trickle in ea2's push diode moved VB by 5 mV at ss_cold** through the mismatch of the
    trickle and its matched sink. The diode now idles at about 5 nA (0.15 mV).
28. **The first VMIR clamp was too loose.** With the sense device at a quarter of the follower and an
    8x copy it held VMIR 140 to 200 mV above VOUT. Retuned to 50 to 80 mV.
29. **Series stacks of long PMOS stalled the operating point.** The four 0.3/50 um pull-ups of the
    start-up kick and of the VDD_AO detector never converged alone. Each stack is one 0.3/200 um device.
    The detector then held `detect` low during the VIN ramp, so `good` glitched high, and its VIN
    coupling capacitor went from 14 to 96 fF.
30. **The plain operating point fails in the model, not in the circuit (review finding F5).** A trace
    of every PSP evaluation showed that Newton's second step from the all-zero guess sends some nodes to
    about 1e7 V, where PSP returns NaN and the LU solve spreads it. The kit's compiled PSP has no
    Newton step limiting, and a single diode-connected kit NMOS fed by a current source fails plain
    Newton in 19 of 180 size, current and corner cases. With gmin stepping allowed, the whole regulator
    finds 1.1997 V at tt (fast mode). The op row stays open, and the AC benches keep their settled
    transient start.
31. **The new core's first fast-step cuts rang or drew too much current.** See the attempts below.
    The step is now carried by a pull-down boost on VG, fed by a slope detector on VOUT.
32. **The boost's first knee fired at start-up and after disable.** With a fixed knee from NB, a
    falling VOUT after disable pulled VG down against the pull-up (vddao_loss peak 1.87 V), and at
    enable with 10 mA the boost and the replica-fed pull-down latched VOUT near 1.8 V. The knee now
    mirrors M8's current from VA, so the boost stays off while M8 conducts hard, and a switch on EN_H
    removes it while disabled.
33. **Removing the replica share from PB** (review finding F3) lost loop 1's margin at 10 mA (4.6 deg at
    tt, 0.9 deg at ff_hot) and did not lower the start-up peak. The share stays; see the attempts on
    startup_peak.
34. **A stray file beside a deck replaced a block.** ngspice resolves a deck's relative includes from
    its run folder first, so a `core.sp` left in a scratch folder was used in place of the project's.
    Run folders now hold no files named like the blocks.
35. **Layout: VIN, VOUT and VG shorted.** The pass array's gate exits crossed the strap layer on
    Metal2. They now rise on Metal4.
36. **Layout: resistors 3 to 6.5% long in LVS.** Magic counts each bend as 2w plus the spacing. The
    straight pieces are shortened by that amount.
37. **Layout: VD at 88 fF.** Every track first ran to trunks at the far edge. Trunks now sit beside
    their pins and VD's devices are placed together, which gives 20 fF.
38. **Layout: NW.e1 and minimum-area errors.** An ntap1 sat too close to its NWell edge inside
    ThickGateOx, and isolated via stacks were too small. The wells were widened and the stacks padded.
39. **The dc bench read device currents that the extracted core renumbers.** Its saturation margins
    of M8 and the fold mirror failed as soon as the core was simulated extracted. It now prints only
    net voltages (VG, VA, VD), and the margins are read on the block bench core_loop1.
40. **The extracted core lost loop 1's margin.** With C_S at 1 pF the drawn core had 27.5 deg at
    ff_hot. C_S at 1.9 pF gives 37.1 deg there (see Stability readings).
41. **The block benches no longer ran.** ffvf_loop lacked the buffer's new VOUT and EN_H ports, the
    VSET search of core_loop1 started at 0.2 V where ss with cold needs 0.136 V at 10 mA, and the
    buffer margin was printed as 417.7 deg because its phase was not wrapped. The ports were added,
    the search runs from 0.05 to 1 V, and the margin is 180 deg less the wrapped phase at the last
    crossing, as in scripts/loopgain.py.
42. **ngspice ignores a small itl1 in the op.** It runs at least 100 Newton iterations whatever itl1
    says, so the first iterates of a failing op cannot be read that way. The PSP trace of entry 30
    was made by logging the model's own evaluations.
43. **VOUT fell by 146 mV when MODE fell at 10 mA.** The mode switch cut M15's current into VMIR
    sixfold at once, while M6 kept sinking the fast current until ea1 had moved EAO, so VSET and VOUT
    were pulled down. M6 now has a fast share of five sixths behind an NMOS switch driven by the same
    mode line as the PB leg, so both currents change together at the same EAO. A switch at the fast
    share's drain left its gate in full inversion on EAO in economy mode and cost 10 deg of the ea1
    loop. At the source the idle share cuts itself off, and the ea1 loop in economy mode loses 3.6
    deg at tt (47.3 to 43.7) and 4.8 deg at ff_hot (42.8 to 38.0). The excursion is 65.7, 41.8 and
    91.0 mV at tt, ss_cold and ff_hot (bench runs of mode, extracted core), down from 147 mV at tt
    and 192 mV at ff_hot.
44. **Economy mode cycles after a 10 mA load is released.** The mode bench releases 10 mA in
    economy mode at 20 us. VSET is then still at its 10 mA level, about 250 mV below its 0 mA level,
    because M8's current rises with load. Loop 1 turns MP off and VOUT falls on M8's few microamperes
    until ea1 has raised VSET, then overshoots to 1.29 V, and the cycle repeats every 4 us at tt
    (bench run of mode, extracted core, waveforms read at 20 to 27 us). The step 1 us after MODE rises
    starts from this cycle, which is why mode_step_undershoot reads 412 mV at tt. After the
    overshoot VD falls to VSS and C_C must be recharged from the small economy fold current before
    the pull-up lets go. A VD lower clamp shortened the cycle from 10 to about 4.5 us at tt on the
    schematic but was not taken (see the iq_eco attempts). Entry 65 found its cause and mended it.
45. **Nothing limited the current into a short.** With VOUT shorted, VG fell to VSS and MP delivered
    62.8 mA at ff_hot. A 1:1000 limit replica of one MP finger now drains through a cascode held a
    diode below VOUT, so it copies MP in triode too, and its current drops across R_T (47 kOhm rppd)
    below VIN to turn on a pull-up on VG. The short current is 25.1, 21.7 and 27.3 mA at tt, ss_cold
    and ff_hot, and the short release peaks at 1.21 V (bench runs of overload, extracted core). The
    limit is soft: at ff_hot its pull-up already conducts a few microamperes at 10 mA and pulls
    against the boost in the fast step.
46. **VOUT overshot after a released short.** With VG pulled up by the limit and the boost on, the
    rise after the short's release ran to 1.97 V. A copy of C_F's current into XMSLOPE trips two
    inverters at about eight times its idle share and drives a 32 um pull-up on VG, which only that
    rise reaches.
47. **Start-up peaked at 1.84 V.** At enable the bias lines overshoot, VD jumps to VIN and C_AB
    drives VG to 0.32 V within 5 ns (read on the waveform), before loop 1 takes hold. A start-up
    window (BLANK, 0.6 to 1.2 us over the corners) now holds the boost and the class-AB pull-down
    off, lowers VG through an 81 kOhm sink, and connects C_M (1.9 pF from VG to VOUT) to limit VOUT's
    rise. A windowed 12 um push in ea2 brings VB to its lower clamp level, because the 0.1 uA reset
    feed cannot charge C_R before enable. The peak is 1.237, 1.231 and 1.233 V at tt, ss_cold and
    ff_hot (bench runs of startup, extracted core).
48. **C_M coupled the VIN ramp into VOUT while disabled.** supplies_vout rose from 15 to 52 mV. A
    NAND connects C_M only while enabled and inside the window.
49. **The overload bench stopped at tt on the extracted core.** Its 1 Ohm short was a 20,000 um
    NMOS switch, and at the release (26.007 us) ngspice stopped with "Timestep too small" on the
    switch's own internal nodes while the regulator's nodes were quiet. The short is now a
    conductance that ramps from 0 to 1 S and back over 10 ns, in the overload bench and in the
    core_limit block bench. overload_lv_stress is 0 V at tt, ss_cold and ff_hot, and the short
    figures did not move (bench runs of overload, extracted core).
50. **Economy mode cycled at 3 mA from enable.** Every stb_eco run at 3 and 10 mA found no operating
    point from its settled point, and each of their settling runs took about 16 minutes, most of
    CI's 3804 s. On the settling waveform (tt, 3 mA, extracted core) VOUT swung between 0.45 and
    1.7 V every 50 ns: the boost pulled VG to 0.2 V, MP's 25 mA overshot VOUT, the release pull-up
    tripped at the peak and held VG at VIN for 37 ns while the load pulled VOUT down, and the boost
    fired again. The hold is the time SLOPE takes to fall back through the knee, and it grows as the
    knee's current falls, so in economy mode, where NB carries a sixth of its fast current, it was
    six times longer. A leg switched on in economy mode (XMRISEKNEE2, five times XMRISEKNEE) brings
    the knee back to its fast-mode current; the mode line joins the core as port FAST. With the
    leg's switch at its source, its stored charge fed RISE in fast mode and the fast short release
    rose from 1.301 to 1.333 V (core_limit block bench, schematic), so the switch sits at RISE. On
    the core_limit block bench the short release peaks at 1.301 V in fast mode and 1.248 V in
    economy mode, against 1.374 V in economy mode without the leg and 1.778 V with no pull-up. A
    higher knee in both modes does not serve: four times the knee in fast mode let the fast short
    release reach 1.74 V. stb_eco now settles at every load, pm_buffer_eco_heavy is 54.9 deg at
    ff_hot, 10 mA (25.4 deg before), and the bench's 12 runs at three corners take 2 minutes
    (bench runs of stb_eco, extracted core).
51. **ea2's upper clamp took loop 4's DC gain in economy mode at ff_hot.** loop4_dc_gain_eco read
    -13.0 dB at ff_hot, 0 mA: VB sat 3.7 mV above VREF, where ea1 needs it, and the clamp's sink
    already drew about 20 nA there, while ea2's economy tail can push only 0.125 uA. MCU runs in
    weak inversion and the follower does not, so the knee moves with the bias current: swept with
    VB forced (private deck, schematic ea2), 10 nA of sink flowed at +4, +12 and +18 mV at ff_hot,
    tt and ss_cold on the economy bias, and at +16, +26 and +32 mV on the fast bias. A mirror of 3
    instead of 4 with a 32x sink moved the economy knee to +22 to +34 mV but left the fast clamp
    above +50 mV at tt and ss_cold. A threshold leg of a quarter of XMTHRESH, switched on in economy
    mode by the mode line (ea2 gains port ECO), puts the economy knee at +24, +28 and +32 mV and its
    hold at 125 nA at +30 to +38 mV; the fast clamp is unchanged. loop4_dc_gain_eco is 46.5 dB at
    ff_hot, and pm_ea1_eco rose from 38.1 to 42.5 deg and pm_loop4_eco from 49.7 to 69.4 deg (bench
    runs of stb_eco, extracted core). The ea2_clamp block bench prints the economy clamp level:
    33.3 mV at tt.
52. **Economy loop 1 had 28 deg at 1 mA.** In economy mode PB, and with it the class-AB output's
    bias, carries a sixth of its fast current, so at 1 mA the VG pole sat low while loop 1 already
    crossed at 25 MHz: 28.1 deg at ff_hot and 32.3 deg at tt, and 32.8 deg at ff_hot, 3 mA. Adding
    current to PB in proportion to the load, on a copy of the AC deck at ff_hot, 1 mA (extracted
    core, solved from the run's settled point), gave loop 1 57.0 deg with one more IREP and 60.2 deg
    with two, against 51.5 deg for a doubled sense share and 18.0 deg for doubled sense and fold
    shares. A leg of one IREP, switched on in economy mode through a PMOS at PB, is kept: in the
    whole regulator loop 1 reads 35.8 deg at tt, 1 mA, 45.0 deg at ff_hot, 1 mA, and 35.4 deg at
    ff_hot, 3 mA, the buffer 49.2 and 44.4 deg (bench runs of stb_eco, extracted core). Two IREP
    gave 34.4 deg at ff_hot, 1 mA, and was not taken. The cost is in the economy step:
    undershoot_eco is 57.0 mV at ff_hot against 41.9 mV with the leg's gate tied off (bench runs of
    step_eco, extracted core; limit 100 mV). At zero load IREP is off, so iq_eco does not move.
53. **The layout script shorted nets when devices were placed inside a row.** With XMRPECO placed
    after XMRP in the first row and XMRPSW after XMPB in the third, LVS found FAST joined to
    XPASS.SOFT_OFF; with XMRPSW moved to the end of its row, VD joined to GNB. A check added to a copy
    of the script found no overlap between the route's own shapes of different nets, nor an M2 drop
    over another net's pin, so the short lies between the route and a device's own metal and was not
    traced further. Both devices now sit at the ends of their rows, and DRC and LVS are clean. The
    router's weakness stays: a device inserted inside a row can short two nets, and LVS is the only
    guard.
54. **A mode change with EN low drew 1.5 uA from VIN.** In the supplies bench's VDD_AO ramp at VIN
    1.98 V, with EN low and MODE following VDD_AO, the mode level shifter flips at 6.78 us and FAST
    rises. Saving every node of a copy of the tt run (extracted core) showed SLOPE_GATE lifted from
    0.57 to 0.76 V within 5 ns: the drawn core's FAST route couples 2.6 fF into it, and it floats
    while the bias is off. XMCG then pulled SLOPE_MIRROR down, and XMMIRO drew up to 10 uA into BOOST,
    decaying over about 0.3 us, so the core's supply averaged 1.54 uA over the next microsecond
    (supplies_ivin 1.52 uA at tt, bench run of supplies after the economy legs were added; 0.81 uA
    before them, when the core had no FAST line). Fix: the bias block gives the core its own
    mode line, FAST_CORE = FASTR_H and EN_H, so FAST cannot move while the core is off; it rises
    with EN_H in fast mode, inside the start-up window. supplies_ivin is 0.819 uA at tt (bench run of
    supplies, extracted core), where the worst microsecond is now the VDD_AO-good detector's
    crossing at 12 us; undershoot_fast at tt is 131.4 mV, as before (131.3 mV). On the bias_lines
    block bench FAST_CORE stays below 1 nV with EN low and MODE high and follows FASTR_H within
    0.1 ns. A first fix, a pull-up holding SLOPE_MIRROR at VIN while disabled (as XMRISEOFF holds
    RISE), also met the row (0.820 uA at tt), but placing the device moved the script's routes:
    EN_H gained 40 fF, SLOPE_MIRROR and SLOPE_GATE 4 fF each and VG 10 fF, and undershoot_fast at tt
    went from 131.3 to 146.6 mV (bench runs of step_fast, extracted core). It was removed. Before
    the cause was found, tying the economy PB switch's gate off in a copy gave 1.34 uA, and tying
    off the ea2 and knee switches' gates changed nothing (bench runs of supplies at tt). In the last
    CI run the row reads 0.82, 0.88 and 0.99 uA at tt, ss_cold and ff_hot, so at ff_hot it is met by
    about 1%. There the worst microsecond is 10 to 11 us, near the top of the VDD_AO ramp, where
    the ff_hot run's current was not broken down by block.
55. **An analog clock slowed the benches sixfold.** The first controller in the benches was the RTL in
    ngspice's d_cosim through Icarus, with CLK from a 16 MHz pulse source through the bench's logic
    driver. A 4 us copy of the function run at tt took 78 s against 12 s with the clock stopped, and the
    whole function run had not finished after 6 minutes. Each clock edge, every 31 ns, is an analog
    breakpoint, and the cause was not traced further. Fix: CLK is a digital node, driven by the benches
    from an XSPICE clock (d_osc), and reaches only the logic. The same copy took 15 s. This departs from
    the rule that benches feed clocks with real edges, and is kept because the clock drives nothing
    analog.
56. **The Icarus co-simulation could not serve every bench.** The supplies bench, with three
    regulators in one run, stopped with "mismatched XSPICE/co-simulator input counts: 4/0" for the
    second instance, and the AC decks, which run an operating point before each of their AC runs,
    printed "This VVP simulation has already run and can not be reused" and returned a dead buffer
    loop (DC return ratio -76 dB, tt, 1 mA). Icarus runs one simulation a process, once. Fix: the
    controller runs as gates. scripts/ctrl_gates.py synthesises the RTL with Yosys into generic gates
    and flip-flops and writes them as XSPICE primitives (spice/ctrl_logic.sp), and the benches need
    no compiled model.
57. **The gates stopped the AC decks' operating point.** With the gates, stb_fast at tt and 0 mA
    failed from its settled point: gmin stepping failed and ngspice fell back to a transient
    operating point, which the AC runner refuses (bench run of stb_fast, extracted core). The same
    AC deck converged at once with the controller replaced by wires, and also with its gates
    replaced by controlled sources in front of the same hv drivers, so the event-driven operating
    point is the cause. It solves the analog circuit with the enables at their initial digital
    values first. Fix: the AC benches and the op bench instantiate the analog regulator
    (sigrail_analog) without the controller. The top level sigrail now holds the controller and
    sigrail_analog, so the transient benches probe inner nodes under xdut.xanalog. stb_fast,
    stb_eco and psrr then met every row at tt that they met before.
58. **The controller lost short MODE pulses and could glitch its mode line.** Its self-checking
    bench showed that a MODE pulse between two clock edges left fast mode with the pulse, without
    the hold, and that a pulse across one edge dropped fast mode for 42.5 ns, because nothing held
    MODE without a clock (Icarus, 16 MHz). Fix: MODE clears two idle-state registers
    asynchronously (the kit's flip-flops have a reset but no set), so fast mode starts its hold from
    any pulse and also lasts through reset. Reading the routed netlist then showed the hold term
    decoded from the count, which could glitch low where several bits change at once (16 to 15, 8
    to 7). Fix: the hold term has its own register. The bench and the reset test pass on both
    changes (ctrl.failures 0, ctrl.reset_unknowns 0, `make ctrl`).
59. **The Icarus benches needed Icarus 13.** The controller's benches and the model's records were
    written and run with Icarus 13, but the distribution's package is Icarus 12, which stopped at each
    array initialised from a literal list ("Assignment to an entire array or to an array slice is
    not yet supported"): the gaps of the controller's burst section, the reset test's output names,
    the model's burst gaps and enable loads. A clean machine that installs Icarus from its package
    would have failed CI. Fix: each list is a function of its index. The changed benches, the mode
    record and the model's step bench compile in both versions; in Icarus 12 the reset test printed
    ctrl.reset_unknowns 0, the controller's bench ctrl.failures 0 (86 s) and the enable record the
    same figures as in Icarus 13.
60. **The supplies bench lost its enable probes with the controller.** The clean-clone CI run of the
    commit "Write down the model's agreement, records and parameters, add its datasheet section, mark
    review case C4 covered, and make the Icarus benches compile in Icarus 12" stopped with no value
    for the three supplies rows at every corner: ngspice found no vector xrise.en_h. The top level
    sigrail now holds the controller and sigrail_analog (entry 57), so the level-shifted enables moved
    under xanalog, and the supplies bench, which probes them in its three regulators, was not run after
    that change. Fix: the bench probes xrise.xanalog.en_h and its like. A bench run of supplies at tt
    then met its three rows (VOUT 11.7 mV, no enable fault, I(VIN) 0.82 uA).
61. **MODE rising kicks VOUT up, and VMIR's clamp then drags it down.** Read from the mode bench's
    waveforms at tt (VOUT, VG, VD, VSET, VMIR, VA and the bias lines, copy of the run deck with more
    nodes saved, extracted core): at 26 us, with economy mode still recovering from the 10 mA
    release of entry 44, MODE rises and the core's NB line jumps from 0.68 to 0.89 V in 20 ns. VG
    dips from 1.3 to 1.1 V for about 60 ns before loop 1 can follow, and VOUT rises 250 mV to 1.46 V.
    MP is then off, VOUT falls on M8's fast-mode current, and VMIR, held at its clamp 50 to 80 mV
    above VOUT, pulls VSET down with it, so nothing stops the fall at 1.2 V until ea1 catches up:
    VSET reaches 0.17 V at 26.7 us and VOUT 1.05 V at 27 us, where the 10 mA step begins and takes
    VOUT to 0.76 V. Five attempts to slow the fast bias's arrival (table below) brought the step
    to the fast step's own figure at tt or at every corner, but each broke another row; none is
    taken, and the row stays missed. 4 pF on the core's NB line does it at every corner (158.4,
    242.3 and 116.1 mV) and needs only a start-up that charges the line without slowing the bias
    core or the start at ss_cold, 10 mA, VIN 1.62 V, which has 0.3 us of margin today.
62. **Each release winds loop 3 while MP is off, and the next burst meets VG at the rail.** Read from
    the bursts bench's waveforms at tt (VOUT, VG, VD, VSET, VMIR, VA, VB, EAO and the boost line,
    copy of the run deck with more nodes saved, extracted core): at each 10 mA release VOUT
    overshoots to 1.45 V and MP turns off (VG 1.75 V). VOUT then falls only on M8's current, while
    ea1 sees VOUT high and lowers VSET from 0.24 to 0.10 V, so when VOUT passes 1.2 V loop 1's target
    is lower still and MP stays off. After the 0.5 us gap the fourth burst begins with VOUT at 1.07 V
    and VG at the rail, and VOUT falls to 0.71 V (487.0 mV); the bursts after 2 and 1 us gaps dip
    128 and 121 mV, near the fast step's own 131 mV. Three attempts (table below) pulled VOUT back faster
    or slowed loop 3; with VOUT pulled back, the bursts after 0.2 and 0.1 us gaps still met VG at the
    rail, because VD sits near 0.25 V after the release and the buffer takes longer than the gap to
    bring VG down. The row stays missed; a fix needs the buffer to leave the rail within 0.1 us.

63. **A start after a long disable missed 5 us and peaked at 1.364 V at ss_cold.** The startup bench's
    asleep=1 runs, from the operating point with EN low (bench runs of startup on the sources of the
    commit "Bound the datasheet's 0.1 V to the supply ramps, give the 10 mA release peak, and rule out
    a start in economy mode", extracted core), did not settle within 5.5 us at ss_cold, 10 mA, at either
    supply end, and peaked at 1.364 V at VIN 1.98 V. In that state SENSE had leaked to 0.19 V, EAO sat at
    1.1 to 1.95 V and IREP at 0 V, where a start right after a supply ramp finds SENSE near VIN, EAO near
    0 V and IREP at 0.55 V, charge left by the ramp. Forcing the nodes of a copy of the run deck one group
    at a time (ss_cold, 1.98 V, 10 mA) showed the chain: with IREP at 0 V, MP's first current lifted VOUT
    0.45 V in 25 ns and tripped the release pull-up, VG went back to VIN, VOUT was at 0.6 V when the
    window closed at 2.2 us, and the boost, now enabled while M8 was still off, swung VG between 0.2 and
    1.9 V for 0.3 us. EAO, wound up high, then held VSET at 0 V until about 5 us. Fix: SENSE is held at
    VIN and EAO and VSET at VSS while disabled, and the release trip is held off by BLANK_B, that is
    while disabled and through the window. Each of the four is needed (attempts below). Two side
    effects of drawing them were found and mended. The redrawn routes left BOOST_REF at 1.41 V instead
    of 1.53 V after a VIN ramp, XMGATEFEED lifted the floating SLOPE_GATE to 0.8 V, and the disabled
    I(VIN) at tt rose from 0.82 to 0.97 uA, so BOOST_REF is held at VIN while disabled as well. After a
    disable under load the boost then stayed enabled until BLANK_DELAY had fallen through its RC, pulled
    VG down as VOUT fell, and lifted VOUT to 1.274 to 1.298 V after VDD_AO loss at ss_cold (1.235 V
    before), so EN_H low now sets the blank at once. The fast step at tt went from 130.1 to 135.0 mV
    while the BOOST_REF hold sat at the right of the PMOS row, where its EN_H route added 8 fF to VG;
    the holds now sit beside the window's other EN_H devices, and VG, VD and BOOST are within 1 fF of
    their capacitance before the change. Bench runs of the final core (extracted) met both new rows at
    every corner, with the slowest start 4.55 us and the highest peak 1.242 V.

64. **Two runs gave no value after the disable holds were drawn.** The clean-clone CI run of the commit
    "Draw the start-up plot in two panels, after the supply ramp and after a long disable, and redraw
    the datasheet's plots on the present core" ended in SIGNOFF FAIL. Two mismatch runs of the dc bench
    at ff_hot, VIN 1.62 V, stopped at 6.219 us with a time step too small at the VDD_AO source. That is
    RDY's edge, which the controller's bridge drove in 0.2 ns, while the regulator sat settled (VOUT
    1.196 V). A bench run of mode and overload at ff_hot had stopped at the same instant with one of the
    core's trial placements. Fix: the controller's level bridges take 1 ns edges, and the same run of
    sample 7 then passed. In the same CI run the model bench's supply deck lost its operating point at
    ff_hot, where the mode level shifter's latch flips in the DC sweep of MODE (at 0.42 V, 50 mV steps).
    Fix: 10 mV steps, which reach economy mode (53.8 uA at ff_hot).

65. **Economy mode entered at no load rang for 10 us.** The step_eco bench, started in fast mode with
    MODE falling at 8 us and no load (bench runs, extracted core, on the sources of the commit "Let the
    start after a long disable take its operating point by Newton, gmin or source stepping only"),
    missed the 0 to 1 mA step 8 us after MODE fell: 88.0, 327.3 and 46.1 mV at tt, ss_cold and ff_hot,
    and 48.0, 133.7 and 57.8 mV 11 us after it; VOUT ran between 1.066 and 1.312 V after MODE fell.
    Waveforms read at tt and ss_cold (VOUT, VG, VD, VA, VSET, VMIR, EAO, VB and the bias lines, copies
    of the run decks with more nodes saved): when the economy bias arrived, 1.1 us after MODE fell,
    M15's and M6's currents fell by six and VMIR dropped 0.17 V, because C_SET held VSET and M7's VSG
    fell. M8 kept its fast current while the fold's load took the economy current within 10 ns, so VD
    fell to 0.09 V, VG went to VIN and VOUT fell on M8's current to 1.09 V, until ea1 had raised VSET
    by the 0.18 V that M8's VSG needs at the economy current. ea1 and loop 4 had wound up by then, and
    VOUT rose to 1.31 V, which collapsed VD again, two or three times. Fix: C_SET now spans M7, from
    VSET to VMIR, and the Miller capacitor closes M6's loop on VMIR rather than on VSET, so VSET takes
    M7's VSG step within about 50 ns while VMIR stays; 0.9 pF for C_SET weighs the step's speed
    against the excursion after MODE falls at 10 mA, where M8's VSG moves less than M7's (attempts
    below). VMIR is held at VSS while disabled as EAO and VSET are: without the hold, the start after
    a long disable found no operating point at ss_cold, VIN 1.98 V, no load, with VMIR floating between
    C_SET and C_C. Bench runs (extracted core, on the sources of the commit "Hold VSET's set point
    through a change to economy mode, and step the economy load 8 and 11 us after MODE falls"): the
    step is 43.2, 35.2 and 57.8 mV 8 us after MODE falls and 43.3, 37.0 and 57.8 mV 11 us after it.
    Copies of the 8 us run decks with more nodes saved (C_SET at 0.9 pF, before the VMIR hold, which
    acts only while disabled, was added) show VOUT between 1.164 and 1.238 V, VD's lowest at 0.46 V
    (ss_cold) to 0.65 V (ff_hot), and VOUT within 10 mV of 1.20 V 1.6 to 3.8 us after the economy bias
    arrives. Not mended: VG still comes within 50 mV of VIN for 0.25 us (ff_hot) to 0.78 us (ss_cold)
    as the bias changes, because the fold's load and the class-AB pull-down's bias take the economy
    level within 10 ns while M8's current follows VSET over about 50 ns; at ss_cold the boost then
    fires a few times on VOUT's slow fall while VB unwinds, each time lifting VOUT about 10 mV. The
    accuracy samples,
    which had met this cycle after a released 10 mA load (entry 44), all met 20 mV in the bench runs
    of dc on the same sources (10.4 mV worst), and the mode step came down from 441.5, 684.7 and
    176.4 mV to 135.7, 304.2 and 127.0 mV, still missed.
66. **Loop 1 in economy mode had 33.5 deg at ff, 85 C, VIN 1.62 V.** stb_eco at both supply ends and
    both temperature ends, with each corner's process (bench runs, extracted core, on the sources of
    the commit in entry 65), gave loop 1 at 1 mA 33.5 deg at ff, 85 C, 1.62 V, 34.1 deg at ss, 85 C,
    1.98 V and 34.8 deg at tt, 85 C, 1.62 V. Against 1.98 V at ff, 85 C the loop had lost a phase lead
    between 6 and 20 MHz, and its crossover had fallen from 26.5 to 17.8 MHz. The operating points of
    the two AC decks showed why: the economy leg that adds one IREP to PB (entry 52) went through a
    PMOS switch at PB with its well at VIN. PB sits 0.78 V above VSS at VIN 1.62 V, the switch's body
    effect starved the leg, and its drain sat at 15 mV against 0.95 V at 1.98 V, so the class-AB
    output lost the economy bias that holds loop 1 at 1 mA. Doubling the leg cannot help while the
    switch sets its current. The schematic core gave 42.9 deg at the same point, so the extracted
    core's lead between 6 and 20 MHz depends on that bias. Fix: the leg now drains PB through an NMOS
    switch below it, gated by an inverter on FAST inside the core, and a cascode from NB, six times
    XMNB, caps it at about 2 uA. Not mended: in fast mode the leg's inner nodes float behind the open
    switch, and `make blocks` finds no operating point for ffvf_loop's economy 0 mA case, which prints
    its failure values (ibuf -1, margin -180) where the buffer before the change read 107.7 deg; its
    economy 1 mA case reads 32.3 deg against 65.2 deg, where the whole regulator's stb_eco gives
    52.7 deg at tt. With the switch at PB the block bench read 102.1 deg at economy 0 mA, but the
    model bench's supply deck then found no operating point at ss_cold in CI (attempts below). Without the cap (the clean-clone CI run of the commit "Switch the
    economy replica share of PB from below, so that it conducts at VIN 1.62 V, and hold every loop's
    economy margin at both supply and temperature ends", which ended in SIGNOFF FAIL) the full IREP,
    10 uA at 10 mA, biased the class-AB output at twice its fast level, and loop 1 had 5.7 deg at tt,
    10 mA and the buffer 23.4 deg at ff_hot, 10 mA; the bench runs before it had read 0 and 1 mA only.
    The first placement of the new devices, at the end of the NMOS row beside the boost, failed DRC
    (Metal4 0.2 um from the BLANK_B trunk, next to a capacitor's exit via, which the trunk search did
    not see) and added 2.7 fF to VG and 3.4 fF to BOOST, and the fast step rose to 136.4 and 256.4 mV
    (tt, ss_cold). The layout script now keeps each trunk clear of Metal4 already drawn, and the
    devices sit at the end of the start-up row, where VG, BOOST and VA_P carry 1.3, 0.4 and 10.3 fF
    less than before and SENSE 6.6 fF more. That row is the core's widest, so the core grew
    from 62,948 to 70,506 um2; at the end of the last PMOS row the core stays at 63,452 um2, but VA_P
    carries 2.8 fF more and VG 9.8 fF less, and the fast step read 131.0 and 235.4 mV with loop 1 in
    fast mode at 35.2 deg (ff_hot, 1 mA), so that placement was not taken. The CI run of the commit
    "Cap the economy PB leg near its 1 mA level with a cascode from NB, and list the accuracy row
    again" (Results) gives loop 1 in economy mode 40.45 deg or more at the 24 supply and temperature
    points and 44.10 deg or more at 3 and 10 mA, loops 2 to 4 70.86 deg or more, and the fast step
    124.5, 224.9 and 122.1 mV at tt, ss_cold and ff_hot.
67. **An accuracy sample sat at 1.129 V in economy mode, held by two clamps.** The CI run of entry 66
    had one accuracy sample outside (44.7 mV, ss_cold, VIN 1.98 V, sample 8), and a bench run of dc
    with the capped leg had another (26.7 mV, sample 14); each device added to the core draws the
    mismatch anew, so the draws differ from run to run. A copy of sample 14's run deck, with the
    1 mA step left out and run to 70 us, shows that the sample does not ring: 8 us after the 10 mA
    release VOUT drifts down from 1.20 V and settles at 1.129 V, with VB at 1.253 V on its upper
    clamp and ea1's VMIR clamp conducting 0.12 uA, while VMIR sits only 31 mV above VOUT. In economy
    mode ea1 runs on 0.19 uA, so a clamp current that is negligible in fast mode moves EAO's balance.
    Not mended; the row stays in the pending list.
68. **A start with a light load peaked at 1.37 V.** The startup bench at ff with -20 C and loads of
    0.05 to 0.2 mA (bench runs, extracted core, on the sources of the commit "Name review finding L5
    in row S3, which covers the part of it that the economy-mode entry mends") peaked at 1.243 to
    1.367 V after the supply ramp and 1.226 to 1.366 V after a long disable, and at 0.1 mA, VIN
    1.98 V, tt reached 1.318 V and ss_cold 1.335 V. Waveforms (copies of the run decks with the core's
    nodes saved, ff, -20 C, 1.98 V, 0.05 mA) show the cause. The start-up sink brought VOUT to 1.0 V
    0.4 us after enable while VSET, held down by ea1's VMIR clamp, was still at 0.02 V, so M8 was
    overdriven and loop 1 returned VG to VIN. The load then drained VOUT while the set point ramped up
    at about 1 V/us, and M8 let go at VOUT 0.82 V. Inside the window loop 1 can lower VG only through
    the 20 uA sink, so VD rose to VIN and the slope detector charged BOOST to 0.85 V. When the window
    closed at a fixed 0.68 us, the class-AB pull-down and the armed boost were released together, VG
    fell from 1.65 to 0.98 V in 10 ns, and VOUT jumped from 0.72 to 1.36 V. With no load VOUT does
    not drain, and above about 0.5 mA it drains while the window is still open, so the rows at 0 and
    10 mA never showed it. Fix: the window now ends when M8 first conducts, and no earlier than
    BLANK_DELAY's rise about 0.2 us after enable, which still covers the bias lines' overshoot. A
    device on VA in series with the timer's weak NMOS pulls BLANK down, and a device on BLANK_B
    latches it, so that M8 letting go on a later load step cannot reopen the window. Once the window
    ends on M8's current, the knee holds BOOST low as the boost is enabled. The start-up sink is
    raised from 20 to 30 uA, because with the window ending on M8 the slowest start (ss_cold,
    1.62 V, 10 mA, where the sink holds VG near 0.45 V) otherwise ended later and its settling
    failed. The device on VA sits beside XMKNEE, which VA also drives, and the latch beside the
    timer's NMOS. A hold on BOOST inside the window, tried with the rest, changed no start-up figure
    by more than 1 mV and cost the fast step 0.4 mV at tt and 1.0 mV at ss_cold, with more on the
    drawn core, where BLANK had to reach the boost's row, so it was left out.
    The sign-off run of the specification rows on the commit "End the start-up window when M8 first
    conducts, so that a light load cannot leave loop 1 open as it closes" (extracted core, 8 cores)
    gives 1.242 V or less at ff, -20 C with 0.05 to 0.2 mA, 1.233 V or less at every start of the
    startup rows, and settling within 3.42 us after the supply ramp and 4.58 us after a long
    disable (ss_cold, 1.62 V, 10 mA), where these were 4.13 and 4.49 us before. The drawn core takes
    69,764 um2. The placement costs the fast step 1.3, 2.2 and 4.0 mV (125.8, 227.1 and 126.1 mV at
    tt, ss_cold and ff_hot), where the circuit change alone on the earlier extracted core gives
    124.5, 224.9 and 122.1 mV. The extra coupling of START_N and of re-routed nets to SENSE, PB and
    GN lowers loop 1's economy margin at ff_hot from 40.45 to 36.58 deg and its fast margin from
    37.90 to 35.87 deg, both still above 35 deg; two other placements gave a worse fast step (126.6
    and 230.6 mV, and 132.9 and 242.8 mV at tt and ss_cold). Because the new devices draw the
    mismatch anew, the accuracy samples changed: 11 of 120 now drift down at economy 0 mA after the
    10 mA release, worst 263.1 mV at ff_hot, 1.98 V, sample 12. A copy of that sample's deck read
    with its nodes written out (tt, 1.98 V) shows the clamp of entry 67 at work: VMIR stays about
    50 mV above VOUT and VSET follows, so VOUT falls at about 24 mV/us with VG at VIN. On the
    earlier core's draws with the new devices added at the end of the netlist, sample 12 meets
    10.0 mV (ff_hot) and 5.6 mV (tt). Not mended here; the accuracy row stays listed. The startup
    bench's run at ff, -20 C, VIN 1.62 V, no load, after a long disable finds no operating point
    with EN low, before and after the change; no row runs that point.
69. **The model was checked on a load edge that the transistors did not see.** The model bench
    drove the model with a linear 0.5 uA to 10 mA ramp in 10 ns (10 to 90% in 8.0 ns), while
    step_fast's mirrored load rises 10 to 90% in 7.7 ns, and it passed the parameters that it had
    just measured, so the defaults in the source, which still held an earlier core's figures
    (FC_FAST 31.4 MHz, SR_BOOST_FAST 16.2e6), were never checked; at those defaults the model dipped
    155.2 mV on the tt step. Fix: the bench's copy of step_fast now takes the sink's drain through a
    zero-volt source and writes the load current, and the model in Icarus is driven by that table,
    so both sides see the same current. With equal edges the model read 148.5 against 124.5 mV at
    tt (19.29%), 5.68% at ss_cold and 15.06% at ff_hot (bench runs on the sources of the commit
    "Drive the model with the load current that the transistor step drew, read on the VOUT side of
    the sink"), inside the limit but 0.7 points from it. Compared over the step, the model's VG
    fall with the boost followed VOUT's present fall rate and faded as VOUT stopped, while the
    transistors' VG kept falling at 185 to 63 mV/ns for about 1 ns after VOUT turned, because the
    slope detector answers about 1 ns late; a block run of core_slew with VOUT forced down 60 mV and
    then held shows VG's fall rate peaking about 1 ns after VOUT stops. The model's slope detector
    now acts on VOUT's dip and fall rate as they were T_BOOST earlier. On a constant ramp, where the
    bench reads SR_BOOST_FAST, G_BOOST_FAST, V_BOOST and T_BOOST, the delayed rate equals the
    present one, so their derivation is unchanged and nothing is fitted to the step. The defaults
    are now the model bench's figures at tt on the present core (the sign-off run named in entry
    68), and the model at its defaults dips 121.1 mV on that run's recorded tt load (transistors
    125.8 mV) and 123.3 mV on a linear edge.
70. **A start with about 1 mA at ff, -20 C, VIN 1.98 V peaked at 1.31 V.** The startup bench with EN
    raised 38 us after the supply ramp (bench runs, extracted core, on the sources of the commit
    "Record the clean-clone CI run of the start-up window and model changes in the design notes")
    peaked at 1.309, 1.309, 1.302, 1.293 and 1.281 V with 0.8, 0.9, 1.0, 1.1 and 1.2 mA, and at
    1.279 to 1.299 V after a long disable; with EN 10 us after the ramp, 0.7 mA gave 1.305 V.
    Settling stayed within 1.2 us. Waveforms (copy of the 0.8 mA run deck with the core's nodes
    written out, times from EN) show the cause. SENSE sits at VIN while disabled, and VG's descent of
    only 0.78 V to carry the light load left it at 0.68 to 0.89 V through the window, against 0.40 V
    in regulation, so MS was off and VD stayed at VIN. When the window ended on M8's first conduction
    at 0.345 us, VOUT was at 1.03 V and still rising to 1.09 V, 0.16 V above VMIR (0.93 V), the level
    that loop 1 then holds with VSET at 0.11 V. Loop 1 drove VG to 1.67 V, which pushed SENSE up to
    1.1 V, and the load drained VOUT at 8 V/us. As VOUT fell through VMIR, VD rose at 30 V/us with the
    pull-up off, GN followed it to 0.49 V, and the slope detector fired BOOST to 0.85 V: VG fell from
    1.67 to 0.97 V in 4 ns and VOUT rose from 0.91 to 1.30 V in 6 ns. With the boost's gate tied off
    in a copy, the class-AB pull-down alone gave 1.317 V. A 0 to 1 mA step in fast mode at the same
    corner, read in a copy of the step_fast deck, takes VG only from 1.48 to 1.29 V and VOUT from 1.165
    to 1.225 V, because VD sits near 1.0 V there and the pull-up holds VG. Fix: a PMOS clamp, enabled
    by an NMOS on EN_H, holds SENSE below NB plus a threshold once enabled: SENSE falls from VIN to about
    NB plus 0.55 V, 1.4 V, within 0.2 us of enable, reaches its level as VG descends, and stands at
    0.53 V at the window's end, where it stood at 0.68 V before (copies of the final core's run decks
    at ff, -20 C, 0.8 mA and at tt, no load). In regulation SENSE sits 0.25 to 0.6 V
    below NB in either mode (copies of the step_fast and step_eco run decks at three corners), so
    the clamp, which needs a threshold more, is off; through a mode change and an economy step SENSE
    rises at most 0.21 to 0.27 V above NB. The clamp's body is its source. Its gate was first on VBC: that drawn
    core lost loop 1 margin at ff_hot to 34.54 deg in fast mode and 32.27 deg in economy mode, since
    the clamp's gate capacitance from VBC to SENSE loads the sense bias (the pending shortfall
    extracted-margin); on NB the margins are 37.02 and 36.85 deg. Of six placements, the start of the
    first row gave the best fast step. The sign-off run of the specification rows on the commit
    "Bring SENSE down at enable, so that a load near 1 mA cannot meet the start-up window's end with
    the pull-up off" (extracted core, 8 cores) gives 1.205 V or less with 0.8 to 1.2 mA after a 38 us
    wait and 1.219 V or less after a long disable, settling within 1.20 us, and every other start-up
    row holds: 1.242 V or less and settling within 3.53 us after the supply ramp, but 4.80 us after a
    long disable at ss_cold, 1.62 V, 10 mA, where it was 4.58 us, because SENSE reaches its level
    sooner and C_S then loads VG's descent. The fast step is 126.1, 227.7 and 130.4 mV (tt, ss_cold,
    ff_hot), against 125.8, 227.1 and 126.1 mV, the core alone 125.4, 227.1 and 131.3 mV, the mode
    step 129.2, 258.1 and 132.3 mV, the overload release 1.659 V and the bursts 682.4 mV at worst,
    each within 4% of its figure before. The mismatch draws changed with the two devices: 4 of 120
    accuracy samples now read above 20 mV, all sample 10 at economy 0 mA after the released load,
    worst 178.7 mV (tt, 1.98 V); a copy of that sample's deck read with its nodes written out shows
    the mechanism of entry 67, VMIR about 50 mV above VOUT and VG at VIN while VOUT falls at about
    26 mV/us. I(VIN) with EN low at ff_hot rose from 0.979 to 0.983 uA, the clamp
    switch's leakage. The drawn core takes 70,131 um2.

71. **A start as VIN and VDD_AO reached their levels together left the 2% band until 5.26 us.** The
    startup bench with VIN and VDD_AO ramped from zero together in 1 or 2 us and EN raised at the top
    (bench runs, extracted core, on the sources of the commit "Start the startup bench with VIN and
    VDD_AO ramped together and EN raised at the top, with a fixed-gate 10 mA sink beside the mirrored
    one; a start at ss_cold, 1.62 V then leaves the 2% band until 5.26 us") started the bias 0.99 to
    1.09 us after EN at ss_cold, 1.62 V and 2.41 to 2.51 us at 1.98 V. With 10 mA by the fixed-gate
    sink at 1.62 V, VOUT entered the band near 4.4 us, rose to 1.2252 V (1 us ramp) and 1.2254 V
    (2 us ramp), and came back inside 5.26 and 5.17 us after EN; the mirrored sink peaked at
    1.2237 V and settled in 4.42 and 4.32 us, and 1.98 V settled within 4.46 us. Every run at tt and
    ff_hot settled within 2.08 us. Cause: during a joint ramp XCG1 couples detect up with VIN while
    the long NMOS on VDD_AO is still off, which left detect at 1.04 V (VIN 1.62 V) and 1.19 V (1.98 V)
    at the top. At ss, -20 C and VDD_AO 1.08 V that NMOS draws 58 nA against the pull-up's 22 nA
    (1.62 V) and 42 nA (1.98 V) in a DC sweep of the two devices, so detect fell at 0.32 and
    0.14 V/us to the inverter's threshold of 0.75 and 0.89 V (copies of the run decks with detect
    written out). The start itself then waits near 1.05 V while EAO unwinds, and ea2 winds VB to
    1.25 to 1.29 V, because its upper clamp answers only once EXCESS has charged; as VOUT arrives,
    loop 4's trim carries it above the band. On the core before the sense clamp of entry 70 the
    same 1 us start peaked at 1.2217 V and settled in 4.36 us (bench run on that commit's sources
    with the present bench). Fix: 69 fF from ENR_HB, now a bias port, to detect. EN rising steps
    detect down by 0.27 to 0.36 VIN (bias_vddao at tt and ff, and the ss_cold run), to 0.57 V in
    the ss_cold 1.62 V run, and EN_H follows within nanoseconds. The detector's DC threshold is
    unchanged, and with VDD_AO held at 0.7 V, below its falling threshold at every corner, EN rising
    leaves detect at 0.46 VIN or more and EN_H low (bias_vddao block bench, schematic, tt, ss and
    ff). With the top plate on detect, the disabled operating point of the start after a long
    disable at ff, -20 C, 1.62 V, 0.1 mA did not converge (review finding F5); with it on ENR_HB
    every start-up run converges. The sign-off run of the specification rows on the commit "Step
    the VDD_AO detector's node down through ENR_HB as EN rises, so that a start right after VIN and
    VDD_AO ramp together does not wait for the detector" (extracted core, 8 cores) starts the bias
    within 0.18 us in every joint-ramp run and settles them within 4.38 us, peaking at 1.225 V; at
    ss_cold, 1.62 V with the fixed-gate sink, VOUT enters the band 3.63 us after EN and still rises
    0.7 mV above it from 4.17 to 4.38 us. bias_settle reads 0.18 us at worst (0.32 us before) and
    supplies_ivin 0.889 uA (0.983 uA). Every other row holds, and the listed misses are within 0.1%
    of their figures before, accuracy aside. The capacitor's mismatch draw moves every later draw: 3 of 120 accuracy
    samples now lie outside, worst 59.7 mV (ss_cold, 1.98 V, sample 11), each at economy 0 mA as in
    entry 67 (the dc run logs give 1.140 to 1.162 V there; in a copy of the worst deck read with its
    nodes written out, VG sits near 1.9 V and VOUT drifts down at about 17 mV/us with VMIR about
    40 mV above it). Costs: detect carries 69 fF more, so
    after VDD_AO is lost EN_H falls 2.8, 3.7 and 5.5 us after VDD_AO reaches 0 (ff_hot, tt, ss_cold)
    against 1.5, 2.0 and 3.0 us (copies of the vddao_loss decks); at tt the load then stops while the
    regulator is still enabled, and vddao_loss_peak there reads 1.222 V against 1.200 V, the worst
    staying 1.235 V. EN falling steps detect up by the same amount, near the inverter's threshold,
    and the bias block's worst 1 us average of VIN current after EN falls is 1.29 to 1.43 uA against
    0.65 to 0.70 uA (bias_vddao at three corners). At ff, 85 C, EN raised with VDD_AO held at 0.75 or
    0.80 V, inside that corner's 0.75 to 0.90 V band, now enables the bias, where the detector alone
    waited for 0.88 V; a falling VDD_AO already kept it enabled down to 0.75 V there. On bias_vddao's slow
    VDD_AO ramp with EN high the rising threshold moved from 1.081 to 1.097 V at ss and from 0.989 to
    1.005 V at tt, with no EN edge to step detect.

## Attempts on rows missed at typical

| Row (typical) | Attempt | Result |
|---|---|---|
| undershoot_fast | Wider fold mirror, larger C_B and a larger pull-up (loop 1 alone, block bench) | loop 1 crossed at 149 MHz with 3 deg of margin; reverted |
| undershoot_fast | C_S from 1 pF to 0.3 pF (loop 1 alone, block bench core_step) | 497 mV, with 25 deg lost at economy 1 mA |
| undershoot_fast | Pull-down doubled on top of the smaller C_S (block bench core_step) | 463 mV; the sense loop, not the pull-down, limits the slew |
| undershoot_eco, pm rows at economy 1 mA | vset C_C 0.29 to 0.87 pF and ea2 C_R 0.86 to 2.6 pF | economy 0 mA became stable (loop 1 29.6 deg in the whole regulator); 1 mA still oscillates |
| undershoot_eco, pm rows at economy 1 mA | 1.9 pF bypass from VSET to VSS | economy 0 mA loop 1 34.6 deg; 1 mA still oscillates |
| undershoot_eco, pm rows at economy 1 mA | economy PB_CORE line doubled to 0.32 uA | economy 0 mA loop 1 39.7 deg; 1 mA still oscillates; iq_eco 20.7 uA |
| undershoot_eco, pm rows in economy mode | rc_net C_C from 0.94 to 1.9 pF | 1 mA holds (loop 1 39.4 deg); economy 0 mA loop 1 falls to 28.9 deg; the 1 mA step still collapses VOUT before it recovers |
| iq_eco | ea1-loop and loop-4 capacitors raised so that economy mode stopped oscillating | 16.7 uA (met at that point) |
| iq_eco | economy PB_CORE line doubled for loop 1's margin | 20.7 uA |
| iq_eco | rc_net C_C from 0.94 to 1.9 pF | 23.9 uA, with the output ringing at economy 0 mA |
| startup_peak | none (first cut) | 1.96 V at VIN 1.98 V, no load |
| startup_peak | VG pull-up released through a 0.3 us RC, 8 um pull-up | 1.60 V; kept |
| startup_peak | same RC with a 40 um pull-up | 1.75 V; reverted |
| undershoot_fast | New buffer: PMOS one-sided sense, a second fold branch driving a dead-zone pull-down from VA, MP split into 200 and 800 um sections with a transmission gate (block bench, tt) | first dip 158 mV, then a limit cycle of VOUT from 0.95 to 1.65 V; loop 1 1 deg at 0 mA; the gate of the 800 um section lagged VG by 1 to 2 ns; not taken |
| undershoot_fast | Same buffer with one MP and the slope-driven pull-down, about 560 sized variants searched by script (block bench, tt) | best first dip 142 mV with loop 1 at 38/79/42 deg (0/1/10 mA) but 243 uA in the core; within 125 uA, loop 1 at 10 mA fell to 12 to 43 deg and the step rang for 40 ns or more; not taken |
| undershoot_fast | Best in-budget variant of that buffer at the corners (block bench) | loop 1 at 0 mA 27 deg (ss_cold) and 30 deg (ff_hot), economy 0 mA 22 deg, first dip 173 to 349 mV; not taken |
| undershoot_fast | First-cut buffer plus the slope-driven boost with a knee from NB (whole regulator, bench runs) | 173/281/165 mV, but the boost latched VOUT near 1.8 V at start-up with 10 mA and fired after disable (vddao_loss 1.87 V); not taken |
| undershoot_fast | Boost knee mirrored from M8's current, EN_H switch (whole regulator, extracted core) | 128/230/122 mV (tt/ss_cold/ff_hot), every row met before still met; kept |
| undershoot_fast | Knee at 3/4 and at 1/2 of XMA (extracted) | 143/232/132 mV at 3/4; at 1/2 iq_fast rose to 165 uA; 5/8 kept |
| startup_peak | VD held at VIN while disabled, released through the soft-start node (first-cut core) | 1.49 V at ff_hot, from 1.64 V, but ss_cold settling rose to 4.90 us; not taken |
| startup_peak | Replica share removed from PB (review finding F3) | peak 1.81 V and loop 1 at 10 mA 4.6 deg (tt), 0.9 deg (ff_hot); reverted |
| startup_peak | VB reset to 0.85 V with soft start, VB upper clamp at +29 to +44 mV, VMIR clamp | 1.57 V worst with the first-cut core; 1.84 V with the boost; kept for its overload behaviour |
| iq_eco | Pull-down boost added | 32.0 uA (from 24.5 uA with the new bias and clamps) |
| iq_eco | Knee at 3/4 of XMA | 27.1 uA, with the fast undershoot 15 mV worse; not taken |
| loop 1 extracted against schematic (review finding R9) | VBC bypassed to VSS by 0.5 pF (loop 1 and buffer probes only, ff_hot, copies of the run's netlists) | loop 1 28.6 and 25.2 deg at 1 and 10 mA extracted, 25.5 and 27.1 deg on the schematic; not taken |
| loop 1 extracted against schematic (review finding R9) | VBC coupled to SENSE by 20 fF, then 50 fF (same runs) | extracted 27.7 and 31.6 deg at 20 fF, 17.1 and 19.5 deg at 50 fF; not taken |
| loop 1 extracted against schematic (review finding R9) | VBC given a free track on either side in the layout script (extracted, same runs) | VBC's wiring capacitance from 33 to 20 fF, loop 1 37.0 and 39.6 deg; reverted |
| loop 1 extracted against schematic (review finding R9) | 10, 20 and 40 fF from VD to VBC (extracted, same runs) | loop 1 30.1, 26.1 and 22.1 deg at 1 mA, buffer margin up; not taken |
| loop 1 extracted against schematic (review finding R9) | VBC bypassed by 0.5 pF and 0.5, 1 or 2 pF from SENSE to VSS, to slow the sense path on purpose (extracted, same runs) | loop 1 21.1, 13.9 and 3.1 deg at 1 mA; not taken |
| loop 1 extracted against schematic (review finding R9) | VBC bypassed by 0.5 pF, so that its wiring no longer matters, with C_S raised from 1.9 to 3 and 4 pF, R_C halved or doubled, C_AB raised to 0.2 pF or C_B to 1.2 pF (extracted, same runs) | best: C_S at 4 pF with 36.5 and 37.9 deg at 1 and 10 mA, as much as today, but with 2 pF more on VG, which slows the fast step; not taken |
| undershoot_fast | VD push: an NMOS on BOOST into a PMOS diode whose 8 um mirror pushes current into VD, so that the pull-up lets go while the boost pulls (block bench, core alone with VSET held, schematic) | 189 to 191 mV at ss_cold, 102 to 148 mV at tt, 125 to 198 mV at ff_hot, but at tt and ff_hot a relaxation oscillation: the boost fires, VG collapses, VOUT rises to 1.5 to 1.7 V and the cycle repeats; not taken |
| undershoot_fast | Trip node: the slope detector's common-gate drain into a high-impedance node loaded by a PMOS at 1.5 to 2 times its idle current, driving the boost through a PMOS (same block bench) | 25 uA less idle current, but 309 to 358 mV at ss_cold, 197 to 220 mV at tt, 191 to 225 mV at ff_hot, because the node moves only on microamperes of excess current after about 100 mV of dip; not taken |
| undershoot_fast | Sense clamp: an NMOS from VIN into SENSE, its gate a wide diode below VBC, so that a fast fall of VG draws C_S's current from VIN and not from VD (same block bench) | 228 to 231 mV at ss_cold, 155 to 160 mV at tt, 182 to 192 mV at ff_hot; not taken |
| overload_release_peak | Proportional pull-up from a copy of XMSLOPE through an 80 times PMOS mirror (schematic, tt) | 1.49 V; the mirror's gate node is too slow |
| overload_release_peak | Trip from the slope detector's rising and falling currents compared, then two inverters (schematic, tt) | 1.34 V, but a limit cycle with the boost under 15 mA (VOUT 1.115 to 1.26 V every 20 to 30 ns); not taken |
| overload_release_peak | Same trip gated by VA through a quarter-width copy of XMA, 8 um pull-up (schematic, then extracted) | 1.39/1.45/1.40 V on the schematic, 1.47/1.51/1.46 V extracted, with step_fast at 151.7 and 271.2 mV (tt, ss_cold); its push from BOOST_REF gave 1.57 V with the step at 135.1 mV; not taken |
| overload_release_peak | Class-AB pull-down held off while pulling up; a wider VA gate; a 4 times pull-up; a 40 um shunt on VOUT | the first three oscillated, the shunt gave 1.55 V; not taken |
| undershoot_fast with the limit | 0.6 pF on LIMIT_TRIP to filter the limit (extracted, ff_hot) | 139.2 mV from 129.5 mV; not taken |
| startup_peak | Earlier ea2 push at 64 um, always on (extracted) | start-up met, but VOUT 8 mV high at ff_hot, 1.98 V (load regulation 0.061 mV/mA); replaced by the windowed push |
| startup_peak | Start-up window with main's ea2 push (extracted) | settling missed at ss_cold, 10 mA, 1.98 V (VOUT 1.23 to 1.24 V at 6 us), because VB starts near 0.04 V and ea1 winds up; not taken |
| startup_peak | Window without the GN hold; window with the boost enable on EN_H (extracted) | 1.56 to 1.58 V; 1.59 to 1.76 V; not taken |
| iq_eco | Fixed 1 uA knee sink from VOUT on BOOST (extracted, tt) | fast undershoot 150.8 mV from 129.1 mV, because the knee sits where the boost turns on; not taken |
| iq_eco | Economy detector in the buffer (half of NB against a fixed sink), a switched diode stack that halves the slope detector's idle current in economy mode, and a VD lower clamp gated from BOOST_REF (extracted, on the core before the current limit and the start-up window) | 23.5 uA at tt, boost rest current 0 in economy mode; but fast loop 1 lost 1.0 to 1.4 deg on the drawn core (36.1 deg at ff_hot), economy loop 1 fell to 31.0 and 26.4 deg at 1 mA (tt, ff_hot) and 30.9 deg at 3 mA (ff_hot), step_eco rose to 55 to 65 mV, and 4 accuracy samples at tt read 146 mV; not taken |
| iq_eco | Slope detector off in economy mode (schematic) | 3 uA saved, but economy mode stayed in the cycle of entry 44 at tt and ff_hot; not taken |
| iq_eco | Class-AB idle halved in economy mode (schematic and extracted) | 19.9 uA, but economy loop 1 at 1 mA lost 6 deg on the schematic and 9 deg extracted; not taken |
| iq_eco | Fold's NB share halved in economy mode; a current-limited class-AB steal; M15 at 4:1 (schematic) | economy mode rang, too little effect, and 0.3 uA saved with the ea1 and loop 3 margins down; not taken |
| pm_loop1_eco (economy 1 and 3 mA) | Doubled sense share, doubled sense and fold shares, one and two IREP into PB (copy of the AC deck, ff_hot, 1 mA, extracted core) | 51.5, 18.0, 57.0 and 60.2 deg from 28.4 deg; one IREP into PB taken (design failures, entry 52) |
| pm_loop1_eco (economy 1 and 3 mA) | Two IREP into PB in the whole regulator (bench runs of stb_eco, extracted core) | 34.4 deg at ff_hot, 1 mA, against 45.0 deg with one; not taken |
| loop4_dc_gain_eco | ea2's upper clamp mirror at 3 instead of 4 with a 32x sink (private deck, schematic ea2, VB forced) | economy knee at +22 to +34 mV, but the fast clamp no longer held within +50 mV at tt and ss_cold; not taken |
| loop4_dc_gain_eco | Economy threshold legs of 1/2, 1/3 and 1/4 of XMTHRESH (same deck) | economy knee at +38 to +44, +28 to +38 and +24 to +32 mV; the quarter leg taken (entry 51): 46.5 dB at ff_hot |
| accuracy | VD lower clamp in economy mode: a PMOS diode below VIN and an NMOS follower onto VD behind a mode switch, three sizes (copy of one dc sample, ss_cold, VIN 1.98 V, extracted core) | economy 0 mA after the released load still cycled; VOUT averaged 1.128 to 1.129 V against 1.136 V without; not taken |
| accuracy | One IREP into PB in economy mode (entry 52; bench runs of dc at tt and ss_cold, extracted core) | 9 of 80 samples outside, worst 186 mV, against 11 of 120 over three corners before it; each added device draws the mismatch anew, so the samples are not the same draws; kept for loop 1 |
| accuracy | VMIR clamp threshold from 1.2 to 1.6 and 2.0 units (block bench vmir_clamp, schematic, tt), after reading a sample at fast 0 mA whose VMIR sat on the clamp 60 mV above VOUT with VOUT at 1.076 V | at 1.6 units the clamp holds VMIR 117 mV above VOUT and the release level reaches 1.309 V, above 1.30 V; at 2.0 units it no longer holds; not taken |
| mode_step_undershoot | The core NB line's fast-leg switch driven through about 1 MOhm of rhigh and 1 pF of cap_cmim, so the leg ramps in 0.4 to 0.8 us after MODE rises (bench run of mode at tt, extracted core; ideal R and C in copies of the run deck first) | 246.9 mV from 446.3 mV, rise excursion 78.0 mV; VSET still fell ahead of M8's current; with ideal parts, 137.2 mV at 1 MOhm and 1 pF, 168.6 mV at 0.5 pF, 437 mV at 0.5 MOhm and 0.5 pF, so the figure hangs on the timing; not taken |
| mode_step_undershoot | The same RC on the core's NB fast leg, the VSET generator's PB fast leg and M6's fast share, so that VSET and M8's current move together (bench runs of mode, extracted core) | 146.5 mV at tt, 305.0 mV at ff_hot and 999.2 mV at ss_cold, where the slower switch left the fast bias off when the step came and VOUT fell to 0.19 V; not taken |
| mode_step_undershoot | 4 pF of cap_cmim on the core's NB line, so the line itself ramps at C/gm with no dead time (bench runs of mode at three corners and of startup at ss_cold, extracted core; ideal caps first: 4 pF on NB and PB 141.5 mV, NB alone 158.7 mV, PB alone 424.8 mV at tt) | 158.4, 242.3 and 116.1 mV at tt, ss_cold and ff_hot, within 28 mV of the fast step's own 130.9, 240.1 and 126.8 mV; but start-up at ss_cold, 10 mA, VIN 1.62 V no longer settled, VOUT 1.07 V at 6.5 us; the line must charge 4 pF from about 2 uA, which was not read from a waveform; not taken |
| burst_undershoot | ea1 loop's Miller capacitor in the VSET generator from 0.87 to about 1.7 pF, to slow loop 3's windup (copy of the bursts run deck at tt, extracted core) | 465.7 mV from 487.0 mV, and the burst after the 1 us gap rose from 121 to 196 mV; not taken |
| burst_undershoot | Ideal 2 mA sink on VOUT above 1.25 V (a behavioural source with a 10 mV soft threshold, same deck), standing in for an overvoltage pull-down beside the core | 386.1 mV worst (0.2 us gap), 331.6 mV after the 0.5 us gap; not built |
| burst_undershoot | Ideal 1 mA sink on VOUT while VG is within 0.1 V of VIN, that is while MP is off (same deck) | 133.3 mV after the 0.5 us gap, but 394.5 and 316.8 mV after the 0.2 and 0.1 us gaps, where VG was still at the rail when the burst came; not built |
| mode_step_undershoot | The same 4 pF, precharged at enable by two NMOS followers on EN_H and the bias start-up's kick (bench runs of mode at three corners and of startup at tt and ss_cold, extracted core) | the mode step as with the bare 4 pF (158.4, 242.3 and 116.1 mV) and start-up at tt met (2.78 us), but at ss_cold, 10 mA, VIN 1.62 V the kick lasted about 50 ns and left the line at 0.67 V, the line then took about 1 us to reach 0.88 V, ea1 held VSET near 0 V, and VOUT sat at 1.05 V until 5.2 us (waveforms read); not taken |
| mode_step_undershoot | The same 4 pF with a start leg of ten fast legs' current into the line for about 0.7 us after enable, through an RC on its switch (bench runs of startup at three corners, extracted core) | start-up at ss_cold missed at two of four runs, the bias start-up rose to 0.58 us at ss_cold against 0.5 us, and the start-up peak reached 1.291 V at ff_hot and the settling 4.30 us at tt; not taken |
| startup_asleep_settle, startup_asleep_peak | SENSE held at VIN and EAO at VSS while disabled (copy of the asleep run deck, ss_cold, 1.98 V, 10 mA, extracted core, devices added to the copy) | 1.365 V, 5.57 us; VSET floated up to 1.6 V with EAO held |
| startup_asleep_settle, startup_asleep_peak | VSET held at VSS as well (same deck) | 1.365 V, 5.13 us |
| startup_asleep_settle, startup_asleep_peak | The release trip held off through the start-up window as well (same deck) | 1.234 V, 3.82 us; taken, with the three holds; each hold left out in turn gave 1.365 V (SENSE), 6.21 us (EAO and VSET) and 4.31 us (VSET) |
| startup_asleep_settle, startup_asleep_peak | A weaker SENSE hold (0.3 by 8 um) against the disabled I(VIN) rise at tt (bench run of supplies, extracted core) | 0.974 uA against 0.968 uA; the rise came from BOOST_REF, not the hold; not taken |
| undershoot_eco_entry (step 8 and 11 us after MODE falls) | M8 and M7 each split into six equal fingers, five turned off in economy mode through their gates, so that their current density, and VSG, stay with the mode (bench runs of step_eco, schematic core) | 368.8 mV at tt, 8 us: M8 lost its current about 100 ns before the fold's load and VOUT rose 80 mV as MODE fell; the step from economy at reset rose to 67.0, 320.3 and 90.4 mV, as the single finger drains VOUT more weakly; not taken |
| undershoot_eco_entry | C_SET from VSET to VMIR with 1.9 pF from VMIR to VSS, the Miller capacitor still on VSET (bench runs, extracted core) | 77.3, 333.0 and 44.9 mV at 8 us: VSET stepped 56 of the 184 mV it needs, because EAO followed VSET through C_C and M6 pulled it back; not taken |
| undershoot_eco_entry | The Miller capacitor closed on VMIR as well (bench runs, extracted core) | 43.3, 34.5 and 57.7 mV at 8 us, VOUT 1.156 to 1.255 V after MODE falls; taken, with C_SET sized below |
| undershoot_eco_entry, mode_fall_excursion, mode_step_undershoot | C_SET of 0.5, 0.9 and 1.9 pF across M7, without the capacitor to VSS (bench runs of mode and step_eco, extracted core) | excursion after MODE falls at 10 mA 77.2 / 65.3 / 103.5, 67.2 / 62.1 / 90.2 and 60.3 / 56.5 / 80.1 mV (tt / ss_cold / ff_hot), mode step 139.9 / 260.2 / 130.8, 135.7 / 304.2 / 127.0 and 149.8 / 589.4 / 127.8 mV; 0.9 pF taken |
| undershoot_eco_entry (VG at VIN as the bias changes) | In copies of the run deck (schematic core, tt, no load): mode lines ramped by ideal sources over 0.3, 1 and 3 us; M6's fast share switched through an RC; 0.5 pF on the NB_CORE and PB_CORE lines, or on PB_CORE alone; M15 split with a switched fast share and PB_VSET held at its economy current | lowest VOUT 1.100, 1.107 and 1.126 V with the ramps, as ea1 cannot move VSET 0.18 V in 1 us without a large error; the RC left M6 sinking and VD fell to 0.29 V; the line capacitors let M8's current fall before the fold's and VOUT rose to 1.27 V, or changed nothing; the split changed nothing; none built |
| undershoot_eco_entry (VG at VIN as the bias changes) | Class-AB pull-up split, a quarter always on and three quarters turned off in economy mode through a switched gate, so that VD need not rise as the pull-down's bias falls (copy of the run deck, schematic core, tt, no load) | VG within 50 mV of VIN for 117 ns instead of 369 ns, VOUT 1.177 to 1.223 V, VD still down to 0.58 V as the fold's load leads M8's current; not built, as it puts a switch on VD and weakens the economy pull-up fourfold |
| pm_loop1_eco_supply_temp | The economy PB leg's switch moved below the leg as an NMOS gated by an inverter on FAST (bench runs of stb_eco at 24 points, extracted core) | 54.0 deg or more at 0 and 1 mA, from 33.5 deg, but in CI loop 1 had 5.7 deg and the buffer 23.4 deg at 10 mA, where the full IREP went into PB; not taken alone |
| pm_loop1_eco_supply_temp, pm_loop1_eco_heavy | The same switch with a cascode from NB that caps the leg at about 2 uA (bench runs of stb_eco at 24 points and at 0, 1, 3 and 10 mA, extracted core) | 40.4 deg or more everywhere; taken (entry 66), though the block bench ffvf_loop finds no operating point at economy 0 mA |
| ffvf_loop at economy 0 mA (block bench, make blocks) | The switch moved to PB, above the cascode, so that the conducting leg holds its nodes at VSS in fast mode (bench runs, redrawn core, then CI) | block bench 102.1 deg; loop 1 39.0 deg or more in economy mode, fast step 124.6 / 225.3 / 124.1 mV; but the CI run ended in SIGNOFF FAIL, as the model bench's supply deck at ss_cold found no transient operating point; reverted |
| startup_light_cold_peak (ff, -20 C, 0.05 to 0.2 mA) | BOOST held low through the start-up window (copies of the run decks, extracted core with the device added) | 1.430 V at 0.05 mA, 1.98 V: the slope detector charged BOOST again within 10 ns of the window's end, and with the boost off altogether the class-AB pull-down's release alone gave 1.390 V; not taken alone |
| startup_light_cold_peak | Window's end held until M8 first conducts, latched, with the fixed 0.6 to 1.2 us timer kept (same decks) | 1.299 V or less with light loads, but 1.311 to 1.339 V with no load, as the sink then lifted VOUT at 10 V/us into a set point near its final level with M8 off; not taken |
| startup_light_cold_peak, startup_asleep_settle | The same with the timer shortened to 0.15 to 0.6 us, then with a second path that ends the window on MP's replica current, then with the sink doubled (same decks, all corners) | 1.249 V or less, but ss_cold 1.62 V 10 mA failed to settle (EAO wound to 1.57 V); the replica path let 10 mA starts at 1.98 V reach 1.40 to 1.54 V; the doubled sink gave 1.428 V at 0.2 mA with the longer timer and 1.274 V with the shorter; not taken |
| startup_light_cold_peak | Shortest timer, the M8 latch, BOOST held, sink at 30 uA (same decks, then the redrawn core) | 1.261 V or less everywhere, settling within 3.80 us, but the redrawn core's fast step rose to 128.2 and 235.9 mV (tt, ss_cold), as VA_B and BOOST reached the start-up row; taken without the BOOST hold and with the device on VA beside XMKNEE (entry 68) |
| model_agreement (equal load edges) | The boost's fall rate passed through a first-order lag of 0.3 or 1 ns (model in Icarus on the recorded load tables of the bench runs) | 20.9 and 25.6% at tt: the lag slows the boost's start as much as it extends its end; not taken |
| model_agreement (equal load edges) | The boost's onset and rate read from the 10 to 90% tangent of VG in core_slew (same tables) | 17.3% at tt; the rate still follows the present slope; not taken |
| model_agreement (equal load edges) | Loop 1's rate and the boost's rate added, in place of the larger of the two (same tables) | 1.3% at tt but 20.0% at ss_cold, and core_slew's figures already hold loop 1's share, so loop 1 was counted twice; not taken |
| model_agreement (equal load edges) | Slope detector acting on VOUT as it was T_BOOST earlier (bench runs, then the sign-off run of entry 68) | 1.19, 0.17 and 2.23% on the earlier core; 3.69, 1.60 and 4.82% on the present one; taken (entry 69) |
| startup_late_cold_peak (ff, -20 C, 1.98 V, 0.8 to 1.2 mA) | Window ended sooner on M8's current: XMSTARTM8 at 1, 2 and 4 um (copies of the 0.8 mA run deck, extracted core edited) | 1.259, 1.320 and 1.396 V, with no trend; not taken |
| startup_late_cold_peak | 0.3, 0.6 and 1.2 pF (ideal) on BLANK, so that it falls only while M8 conducts (copies of all 126 startup decks) | 1.202 V at 0.8 mA with 0.6 pF, but at ss_cold, 1.62 V, 0.1 mA BLANK stalled halfway with the sink part on, VSET fell to its floor and VOUT did not settle; not taken |
| startup_late_cold_peak | Window's end delayed a fixed 0.1 to 0.4 us after M8's first conduction (ideal RC, switch and comparator, same decks) | 1.202 V at 0.8 mA, but 17 of 126 runs missed, up to 1.565 V with 0.05 to 0.2 mA; not taken |
| startup_late_cold_peak | C_M from 1.9 to 2.9 and 3.9 pF, slowing VOUT's ramp in the window (same decks) | 1.205 and 1.216 V at 0.8 mA, but the 10 mA starts at ss_cold no longer settled: VG's slower descent let EAO wind to 1.57 V and VSET sat at its floor; not taken |
| startup_late_cold_peak | VD held below VIN - 0.5, 0.6 or 0.7 V through the window (ideal clamp, one deck) | 1.325, 1.287 and 1.216 V; the level would have to track the pull-up's threshold; not built |
| startup_late_cold_peak | SENSE clamp with its gate on VBC: body at VIN (1 by 0.4 um, 1 by 1 um), body on SENSE (1 by 1 um) (same decks, then drawn) | every start met, ss_cold 10 mA after a long disable 4.85, 4.67 and 4.71 us; drawn, loop 1 at ff_hot fell to 34.54 deg fast and 32.27 deg economy; not taken |
| startup_late_cold_peak | The same clamp with its gate on NB, drawn at six places in the rows (bench runs, extracted core) | taken (entry 70); fast step 126.1, 227.7 and 130.4 mV at the start of the first row, up to 142.3 and 149.5 mV (tt, ff_hot) elsewhere |
| startup_supplies_settle (ss_cold, 1.62 V, fixed-gate sink) | XCG1 at 48 and 24 fF in place of 96 fF (copies of the run decks, then of the supplies decks at three corners) | bias 0.18 us and settling 4.29 and 3.63 us, but in the 1 us VIN ramp with VDD_AO at 0 at ff_hot good rose to 1.98 V and I(VIN) read 1.29 and 1.01 uA; not taken |
| startup_supplies_settle | ea2's clamp sink and its diode at L 0.5 um, so that the upper clamp holds VB through the wait (one deck) | VB held near 1.235 V, but VOUT followed it to 1.2297 V and was still above the band at 5 us; not taken |
| startup_supplies_settle | 48, 69 and 96 fF from ENR_HB to detect (copies of the ss_cold run decks) | bias within 0.19 us in each; with 48 fF detect landed at 0.80 V against the inverter's 0.89 V at 1.98 V; 69 fF taken (entry 71) |

## CI duration

The first-cut `.ci/run` took 578 to 594 s on a clean clone. The second step added the drawn core, its
sign-off configuration, the second-step benches and the planted faults. One run of `.ci/run` on a
clean clone of the commit "Give every pending row a full reason", with an empty HOME and 8 cores, took
1403 s and ended in SIGNOFF OPEN on both configurations (sigrail: spec 1302 s, faults 45 s;
sigrail_core: DRC 7 s, LVS 1 s, spec 45 s, faults 3 s). A run on a clean clone of the commit "List
the rows that the bench runs still miss, and the drawn core's area as a shortfall" took 1322 s and
ended in SIGNOFF FAIL on sigrail.toml, whose only unlisted miss was supplies_ivin (1.52 uA, design
failure 54); make stopped there, so sigrail_core.toml did not run.

The last run, on a clean clone of the commit "Hold the core's mode line low while disabled, so that a
MODE change with EN low no longer lifts the slope detector's floating gate", with an empty HOME, CI
set and 8 cores, took 725 s and exited 0: 46 unit tests passed, the core was drawn, sigrail.toml
ended in SIGNOFF OPEN (spec 40 of 53 items passed in 611 s, faults 44 s) and sigrail_core.toml in
SIGNOFF OPEN (DRC 6 s, LVS 1 s, extraction 1 s, spec 1 of 2 items in 55 s, faults 3 s).

The controller, the model and their benches came next. A run on a clean clone of the commit "Write
down the model's agreement, records and parameters, add its datasheet section, mark review case C4
covered, and make the Icarus benches compile in Icarus 12" took 1009 s and exited 2: sigrail.toml
ended in SIGNOFF FAIL, because the supplies bench gave no value (entry 60), and make stopped there.
The run on a clean clone of the commit after it, "Probe the level-shifted enables under the analog
regulator in the supplies bench, and write down the last run's figures in the pending list", with an
empty HOME, CI set and 8 cores, took 1099 s and exited 0: 135 unit tests passed, the core was drawn,
sigrail.toml ended in SIGNOFF OPEN (spec 46 of 53 items passed in 898 s, faults 3 of 3 in 112 s) and
sigrail_core.toml in SIGNOFF OPEN (DRC 6 s, LVS 1 s, extraction 1 s, spec 1 of 2 items in 54 s,
faults 3 s). A last run, on a clean clone of the commit
"Write down the waveforms behind the mode step and burst misses, and the attempts made on each", with
an empty HOME, CI set and 8 cores, took 1154 s and exited 0 with 139 unit tests passed and both
configurations in SIGNOFF OPEN (sigrail spec 46 of 53 items in 950 s, faults 3 of 3 in 100 s;
sigrail_core spec 1 of 2 items in 65 s). The datasheet's table of rows, written again from its
figures, was equal to the one written from the run before it, so every row's typical and worst
figure was the same.

The disable holds and the start after a long disable came next. A run on a clean clone of the commit
"Draw the start-up plot in two panels, after the supply ramp and after a long disable, and redraw the
datasheet's plots on the present core" took 1143 s and exited 2: sigrail.toml ended in SIGNOFF FAIL,
because two dc runs and the model bench gave no value at ff_hot (entry 64). The run on a clean clone
of the commit after it, "Give the controller's level bridges 1 ns edges, and step MODE in 10 mV steps
in the model's supply deck", with an empty HOME, CI set and 8 cores, took 1237 s and exited 0: 139
unit tests passed, the core was drawn, sigrail.toml ended in SIGNOFF OPEN (spec 48 of 55 items passed
in 1049 s, faults 3 of 3 in 104 s) and sigrail_core.toml in SIGNOFF OPEN (DRC 6 s, LVS 1 s,
extraction 1 s, spec 1 of 2 items in 54 s, faults 3 s).

The set point held through a change to economy mode and the economy PB leg's switch came next. A run
on a clean clone of the commit "Switch the economy replica share of PB from below, so that it
conducts at VIN 1.62 V, and hold every loop's economy margin at both supply and temperature ends"
took 1201 s and exited 2: sigrail.toml ended in SIGNOFF FAIL, with loop 1 at 5.7 deg and the buffer
at 23.4 deg in economy mode at 10 mA and one accuracy sample outside (entries 66 and 67). The run on
a clean clone of the commit after it, "Cap the economy PB leg near its 1 mA level with a cascode from
NB, and list the accuracy row again", with an empty HOME, CI set and 8 cores, took 1417 s and exited
0: 139 unit tests passed, the core was drawn, sigrail.toml ended in SIGNOFF OPEN (spec 53 of 60 items
passed in 1167 s, faults 3 of 3 in 138 s) and sigrail_core.toml in SIGNOFF OPEN (DRC 9 s, LVS 2 s,
extraction 2 s, spec 1 of 2 items in 77 s, faults 3 s). The figures under Results come from it. A
later run, on a clean clone of the commit "Put the economy PB leg's switch at PB, so that the
conducting leg holds its nodes at VSS in fast mode", took 1207 s and exited 2: sigrail.toml ended in
SIGNOFF FAIL because the model bench's supply deck at ss_cold found no transient operating point.
That commit was reverted. The run on a clean clone of the commit "Write down the switch placement
that failed CI and the block bench that still finds no economy operating point", after the revert,
with an empty HOME, CI set and 8 cores, took 1350 s and exited 0 with the same figures as the passing
run (sigrail spec 53 of 60 items in 1116 s, faults 3 of 3 in 127 s; sigrail_core spec 1 of 2 items
in 75 s). Every CI run prints its own duration on its last line. No run was made on 2 cores.

The start-up window that ends on M8 and the model driven by the transistors' load current came next.
The run on a clean clone of the commit "Bring the documents in line with the start-up window that
ends on M8 and the model driven by the transistors' load current", with an empty HOME, CI set and 8
cores, took 2378 s and exited 0: 151 unit tests passed, the core was drawn, sigrail.toml ended in
SIGNOFF OPEN (spec 61 of 68 items passed in 2010 s, faults 3 of 3 in 184 s) and sigrail_core.toml in
SIGNOFF OPEN (DRC 14 s, LVS 3 s, extraction 2 s, spec 1 of 2 items in 121 s, faults 5 s). The figures
under Results come from it; its values were equal to those of the sign-off run named in entry 68.
The specification's runs took 2010 s, against 1167 s in the passing run before, and the eight new
start-up rows add 48 runs of the startup bench. CI now runs past the 30 minutes that it aims at on 8
cores.

The sense clamp and the start rows with about 1 mA came next. The run on a clean clone of the commit
"Bring the documents in line with the sense clamp, and take the model's defaults again from the tt
model bench", with an empty HOME, CI set and 8 cores, took 1833 s and exited 0: 151 unit tests
passed, the core was drawn, sigrail.toml ended in SIGNOFF OPEN (spec 65 of 72 items passed in
1621 s, faults 3 of 3 in 112 s) and sigrail_core.toml in SIGNOFF OPEN (DRC 6 s, LVS 1 s, extraction
1 s, spec 1 of 2 items in 53 s, faults 2 s). The figures under Results come from it; its values were
equal to those of the sign-off runs named in entry 70. The run took 545 s less than the one before,
though it holds ten more start-up runs, five of which wait 38 us before EN rises, so its time depends
on the machine's load as much as on the benches; it is still past the 30 minutes that CI aims at on
8 cores.

The joint supply ramp rows and the enable step on the VDD_AO detector came next. The run on a clean
clone of the commit "Bring the documents in line with the enable step on the VDD_AO detector", with
an empty HOME, CI set and 8 cores, took 1635 s and exited 0: 151 unit tests passed, the core was
drawn, sigrail.toml ended in SIGNOFF OPEN (spec 67 of 74 items passed in 1381 s, faults 3 of 3 in
136 s) and sigrail_core.toml in SIGNOFF OPEN (DRC 8 s, LVS 2 s, extraction 2 s, spec 1 of 2 items in
77 s, faults 3 s). The figures under Results come from it; its values were equal to those of the
sign-off runs named in entry 71.
