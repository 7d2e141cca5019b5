# sigrail design notes

These notes record how the first transistor-level cut of sigrail was sized, what it measures, and
every design failure met on the way, with its cause and fix. Figures come from the schematic
(pre-layout netlists with junction areas from the kit's MOS wrappers and estimated wire loads). Each
table names the run that made it. "Block bench" means a deck in benches/blocks run by hand at
typical with `make blocks`, with ideal bias currents and, for loop 1, VSET held by a DC source.
"Sign-off run" means `signoff run signoff/sigrail.toml` on the whole regulator.

## Circuit

| Block | Topology | Key sizes |
|---|---|---|
| pass_fvf | hv PMOS pass array MP, 1:1000 replica, control device M8 (4 units of 2/0.4 um, body on VOUT), C_B from VOUT to VA, VG pull-up released through an RC | MP 1000/0.4 um in 100 fingers; C_B 0.6 pF; pull-up RC 0.54 MOhm and 0.6 pF |
| ffvf_buf | M8's current enters an hv NMOS diode at VA and is mirrored out of the VIN-referred folding node VD, whose PMOS load is set from NB plus 10 IREP. VG is sensed through C_S into a common-gate NMOS whose drain is VD. The class-AB output has its PMOS pull-up gate on VD and its NMOS pull-down coupled to VD through C_AB. | C_S 1 pF; C_AB 96 fF; sense share 8 IREP; pull-up 8/0.4 um, pull-down 20/0.45 um |
| rc_net | R_C (rppd) in series with C_C (cap_cmim), from VD to VSS | 26 kOhm, 1.9 pF, zero near 3 MHz |
| ea1 | hv NMOS triple-input pair, M1 : M2 : M3 = 4 : 1 : 3 units (1 : 1/4 : 3/4), PMOS diode loads with 1:4 copies into a symmetric output | input units 1/4 um, tail 5 uA fast |
| vset | M15 (6:1 from PB), M7 (one M8 unit), M6 in weak inversion, Miller R_Z and C_C from EAO to VSET, VSET bypass to VSS | C_C 0.87 pF, R_Z 16 kOhm, bypass 1.9 pF |
| ea2 | single-stage OTA into C_R on VB, VB clamp window around a VREF follower, VB reset to VREF while disabled | pair 8/5 um (40 um2), C_R 2.6 pF |
| bias | hv beta multiplier with rppd, kick start-up and 30 nA restart pull-up, economy legs always on and fast legs switched, VDD_AO-good detector, EN_HB = NAND(ENR_H, good) | core 0.5 uA |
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

## Loop 1 across load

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
the final netlists), with the bias currents of the first plan (economy PB_CORE at 0.16 uA). The
impedance search starts at 10 MHz, so a peak reported at 10 MHz lies at or below it. Before C_C went
from 0.94 to 1.9 pF the same benches gave 5.8 MHz and 48 deg at fast 0 mA, 39 deg at economy 0 mA,
36 deg at economy 1 mA, and a fast 0 mA peak of 3.1 kOhm at 28 MHz.

The same loop opened in the whole regulator, with every other loop closed (stb_fast and stb_eco,
sign-off run at typical) is listed under Results. The crossovers are well below the 150 MHz that the
undershoot needs at 10 mA, and the fast 0 mA crossover is 5.8 MHz against about 30 MHz planned.

## Undershoot against crossover

The undershoot of a 0 to 10 mA step is about I / (2 pi f_c C). With loop 1 at 47 MHz and 100 pF this
predicts 339 mV, and step_fast measures far more (table under Results). The step is slew limited,
not bandwidth limited. While the sense loop stays closed it holds C_S dVG/dt to at most the folding
current (about 20 uA), so VG falls at about 20 mV/ns, which is 30 ns for the 0.6 V it must move. A
10 ns edge needs about 60 mV/ns. The product of the measured undershoot and crossover therefore does
not agree with I / (2 pi C) within 15%, and the step rows stay open.

## Results

The figures below come from the schematic, in the run of `.ci/run` on a clean clone at the commit
"Drive EN and MODE through one logic driver, which already holds two inverters" (2026-12-24, 583 s,
SIGNOFF OPEN). Mismatch appears only in the accuracy row (20 fixed seeds
at each corner and supply end).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function, worst VOUT error (mV) | 20 | 0.26 | 0.94 | 0.43 | met |
| load regulation (mV/mA) | 0.3 | 0.0052 | 0.0044 | 0.0048 | met |
| accuracy over line, load, corners and mismatch (mV) | 20 | see note | 824 worst | see note | missed |
| fast undershoot, 0 to 10 mA, 10 ns (mV) | 120 | 1017 | 1110 | 871 | missed |
| fast overshoot on release (mV) | | 250 | 292 | 249 | printed |
| economy undershoot, 0 to 1 mA, 100 ns (mV) | 100 | 1205 | 1282 | 1149 | missed |
| iq fast (uA) | 150 | 115 | | | met |
| iq economy (uA) | 20 | 23.9 | | | missed |
| lv stress (V) | 1.32 | 0 | 0 | 0 | met (no lv device) |
| start-up settling, worst of both supplies and loads (us) | 5 | | 2.55 | | met |
| start-up peak (V) | 1.30 | | | 1.64 | missed |
| loop 1 phase margin, fast, worst of 0/1/10 mA (deg) | 35 | 41.3 | 49.8 | 39.8 | met |
| loop 1 crossover, fast, 0 / 1 / 10 mA (MHz) | | 5.2 / 31 / 48 | 4.5 / 29 / 38 | 5.7 / 33 / 56 | printed |
| buffer loop phase margin, fast (deg) | 35 | 52.8 | 47.5 | 50.3 | met |
| ea1 loop phase margin, fast (deg) | 35 | 60.7 | 60.6 | 60.1 | met |
| ea1 loop crossover, fast (MHz) | | 0.77 to 0.83 | 0.60 to 0.66 | 0.96 to 1.02 | printed |
| loop 4 phase margin, fast (deg) | 35 | 69.1 | 69.3 | 68.6 | met |
| loop 4 crossover, fast (MHz) | | 0.25 | 0.20 | 0.32 | printed |
| loop 1 and loop 4 DC gain, fast (dB) | 20, 40 | 47 / 52.7 | 47 / 52.5 | 47 / 51.9 | met |
| economy rows at 0 mA: loop 1, buffer, ea1, loop 4 (deg) | 35 | 28.9, 72.8, 55.4, 71.6 | no operating point | no operating point | missed |
| economy loop 1 at 1 mA (deg) | 35 | 39.4 | 44.3 | 34.5 | missed at ff_hot |
| supply rejection at 100 kHz, worst load (dB, stretch) | 30 | 40.9 | 29.2 | 45.7 | printed |
| VDD_AO lost at 10 mA: VOUT peak (V) | 1.30 | | 1.22 | | met |

Loop 2 prints 180 degrees because, with loops 3 and 4 closed, its return ratio at VMIR stays at
-64 dB at all frequencies: loop 3 carries three times its weight and cancels what M2 sees. Loop 3's DC
return ratio is about 0.002, not the 3 of the review (finding R10), because loop 4's integrator holds
VOUT at DC while loop 3 is open. Both loops are covered by the ea1-loop probe on the EAO wire, which
sees all three at once and has 60 degrees.

The accuracy row fails on the economy conditions, which do not hold VOUT in 61 of the 120 samples. The
fast-mode conditions of the same runs stay within 1 mV. Economy mode is this close to its edge: a
change of the testbench's logic driver alone (four inverters to two) moved the failing samples from
39 to 61 and the economy runs without an operating point from 1 mA to 0 mA.

R1 operating points (dc bench, fast mode): at ss_cold, 1.62 V, 10 mA, VG is 0.418 V and VA 0.900 V; at
ff_hot, 1.98 V, 0 mA, VG is 1.611 V and VA 0.734 V. In economy mode at 0 mA VG is 1.586 V at ss_cold and
1.926 V at ff_hot. The least saturation margin (VDS - VDSsat over the five conditions) of M8 is
76 mV at ss_cold and 95 mV at ff_hot. The fold mirror XMF falls 78 mV into triode at ss_cold and 85 mV at
tt, in the economy 0 mA condition, and keeps 332 mV at ff_hot.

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

The step rows need the sense path to let go while VG falls (for example a PMOS common-gate sense whose
current can only fall to zero, so that C_AB drives the pull-down), and the start-up needs VG held
until loop 1 can act, or VSET brought up from a low level. Both are changes of topology for the next
step.

## CI duration

`signoff run` of the whole configuration took 14.5 minutes on 8 cores for the first full run and
9.9 minutes for the second (about 170 simulations). The whole of `.ci/run` on a clean clone took
578 s, 594 s and 583 s in three runs, almost all of it in sign-off. Each CI run prints its own duration on its last line.
