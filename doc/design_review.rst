Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases through it by hand and reported only
faults that they could show. A second reading of the plan and the specification added cases C1 to
C4. Nothing in either review was simulated at the time. A review of the first transistor-level cut
added F1 to F8, read from its netlists and from the waveform of the fast load step. Simulation of
the landed regulator added S1 onward. The table gives each finding, the fix taken, and the test or
run that covers it now. "Open" means that the test or run is not built yet or the figure is not met,
and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - R1
     - VA stays between 0.15 V and VOUT - VDSsat, but VG must reach 0.25 V at ss_cold, 1.62 V, 10 mA
       and about 1.55 V at ff_hot, 1.98 V, 0 mA. A follower with one fixed shift cannot do both.
     - high
     - M8's current enters ffvf_buf at a low-impedance input and is folded into a VIN-referred node,
       which drives VG through a class-AB output over 0.25 V to VIN - 0.3 V.
     - dc prints VG, VA and the saturation margins of M8 and the fold; sign-off runs it at ss_cold and
       ff_hot (figures in the design notes)
     - yes
   * - R2
     - Loop 1 rings at 10 mA in economy mode, or during a MODE change under load, because the internal
       poles follow the bias.
     - high
     - The sink and the buffer take a share of the MP replica current on top of their fixed bias.
       M6 in vset switches with the PB line, so VSET holds when MODE changes. In economy mode one
       IREP more feeds PB and a second knee leg holds the release pull-up's knee at its fast current,
       which ended a 3 mA economy cycle.
     - stb_eco at 3 and 10 mA (rows pm_*_eco_heavy); mode bench (MODE falling at 10 mA, a 0 to 10 mA
       step 1 us after MODE rises); a MODE sequence on the model (`make model`, outside CI)
     - benches, the economy heavy-load rows and mode_fall_excursion yes; mode_step_undershoot open
       (the MODE-rise kick of the design notes, entry 61)
   * - R3
     - Loop 4 winds up during an overload and VOUT overshoots on release; nothing limits the current into
       a short.
     - high
     - VB is clamped to about VREF +- 150 mV; the replica sets a current limit near 25 mA.
       A 1:1000 limit replica, cascoded to VOUT's level, pulls VG up through R_T.
     - block benches ea2_clamp and core_limit; overload bench (15 mA for 5 us, a 1 Ohm short), rows
       overload_release_peak, short_release_peak, short_current
     - yes; overload_release_peak open
   * - R4
     - With VIN up and VDD_AO at 0 the level shifter is undefined, so EN_H and EN_HB can both be high.
     - medium
     - A VDD_AO-good detector in bias forces the disabled state below about 0.8 V. The core's mode
       line is FASTR_H and EN_H, so a MODE change while disabled cannot couple into the drawn core's
       floating nodes (design notes, failure 54).
     - bias block benches bias_vddao and bias_lines (FAST_CORE with EN low and MODE high); supplies
       bench (rows supplies_vout, supplies_enables, supplies_ivin)
     - yes
   * - R5
     - A loop whose gain never reaches 0 dB reports 180 degrees, so a dead loop passes the margin rows.
     - medium
     - Each probe prints its DC return ratio and every crossover; loop 1 and loop 4 DC gains are rows;
       the margin is the worst over all crossings.
     - tests/test_loopgain.py (two-pole loop, flat -10 dB loop, two crossings in both orders, missing
       and garbled files, a probe in ngspice); rows loop1_dc_gain and loop4_dc_gain
     - yes
   * - R6
     - The buffer output is inductive, so VG resonates with the pass gate near 113 to 130 MHz, too low
       for a 150 MHz loop 1.
     - high
     - 75 uA in the buffer, lv devices on VD behind hv cascodes (C_D of 12 fF or less), MP at 0.40 um
       (C_G of 1.9 pF or less).
     - block bench ffvf_zg (VG impedance peak, both modes); stb_fast loop 1 and buffer rows at 10 mA
     - yes
   * - R7
     - In economy mode the same buffer at 5 uA resonates near 28 MHz, about 8 degrees of margin.
     - high
     - The lv pull-down of R6 with 6 uA moves the resonance near 75 MHz.
     - block bench ffvf_zg in economy mode; stb_eco loop 1 and buffer rows at 1 mA
     - yes
   * - R8
     - 150 MHz at 90 pF gives exactly 120 mV, so 150 MHz is the limit and not an 80 mV aim.
     - medium
     - Loop 1 crosses at 150 MHz or more at 10 mA at every corner and aims at 200 MHz at typical.
     - step_fast undershoot beside the stb_fast loop 1 crossover, compared with I / (2 pi f_c C) in the
       design notes
     - yes (they disagree; see the design notes)
   * - R9
     - Core pins joined above the core add about 11 fF on VD.
     - medium
     - VD is joined inside the core; the buffer loop is measured on the schematic blocks only.
     - extracted VA and VD capacitance (layout run); stb_fast, stb_eco and psrr on the extracted
       core, with the schematic core beside them at ff_hot (bench runs, design notes)
     - capacitances yes; loop 1 differs by 15 deg at ff_hot, traced to the wiring on VBC (open)
   * - R10
     - Loops 2 and 3 act as one loop, with a DC return ratio near 3, and cross above loop 2.
     - high
     - ea1 and vset are separate blocks, and the ea1 loop (2, 3 and 4 at once) is probed on the EAO wire
       with 60 degrees of its own, at one third of loop 1's slowest crossover or less.
     - ea1 probe in stb_fast and stb_eco (rows pm_ea1_fast and pm_ea1_eco); rr_loop3 printed
     - yes (loop 3's DC return ratio is near zero with loop 4 closed, not 3; see the design notes)
   * - R11
     - At light load loop 1 falls below the ea1 loop.
     - high
     - The replica bias raises loop 1 at light load; the loop order is set against loop 1 at 0 mA.
     - stb_fast and stb_eco at 0 mA print every crossover; pole-zero table in the design notes
     - yes
   * - R12
     - A fixed zero cannot follow loop 1's crossover across load.
     - high
     - The replica bias narrows the crossover's spread, and R_C and C_C are placed for it.
     - loop 1 rows at 0 and 10 mA, the 50 degree stretch row printed
     - yes
   * - R13
     - The CI estimate was low (about 232 runs).
     - low
     - The budget is 232 runs within 30 minutes.
     - .ci/run prints its duration; the duration of each recorded run is kept in the design notes
     - yes
   * - C1
     - VDD_AO is lost under load in fast mode. The level shifter latch keeps EN_H high, the detector
       in bias cannot reach pass_fvf, so VG floats low and VOUT can rise to VIN.
     - high
     - bias takes the raw level-shifted enable, combines it with the detector and drives the EN_H and
       EN_HB that every block uses, the VG pull-up included.
     - vddao_loss bench (rows vddao_loss_peak and vddao_loss_vg)
     - yes
   * - C2
     - A second 10 mA burst soon after the first meets VB integrated low during the overshoot, and the
       undershoot exceeds 120 mV.
     - high
     - A pull-down on VOUT during overshoot, and VB held while it acts (not built).
     - bursts bench (six bursts, gaps 2 to 0.1 us), row burst_undershoot; a 2 ms burst train on the
       model (`make model`, outside CI, result in the design notes)
     - bench and model record yes; row open
   * - C3
     - After an overload or short the VB clamp still asks for VOUT above 1.30 V, and ea1 drives VMIR and
       VSET high, so VOUT overshoots on release.
     - high
     - VMIR is clamped to 50 to 80 mV above VOUT in ea1, as well as VB in ea2.
     - block bench vmir_clamp; overload bench, rows overload_release_peak and short_release_peak
     - clamp and short_release_peak yes; overload_release_peak open
   * - C4
     - An integrator that connects VDD_AO to VOUT never starts, because the detector holds the
       regulator off while VOUT is 0.
     - medium
     - VDD_AO must come from a separate supply that is valid before EN and must never be connected to
       VOUT; the README's and the datasheet's pin tables say so, and the model reports VDD_AO absent
       or following VOUT as an error while EN is high.
     - README and datasheet pin tables; tests/test_model_vddao.py runs the model's enable record and
       requires both errors (vddao_faults 3), in CI
     - yes
   * - F1
     - 0 to 10 mA in fast mode pulls VOUT to 0.18 V, because the sense path through C_S draws every
       pull-down of VG out of the folding node, so VG slews at about 20 mV/ns.
     - high
     - A slope detector on VOUT (C_F into a diode-held node, a common-gate device and a mirror) drives
       a pull-down boost on VG that is off at rest and fires within a nanosecond of a fast dip. The
       one-sided sense of the plan was tried and not taken (design notes).
     - block bench core_step (VG slew and pull-down current); step_fast and step_eco on the extracted
       core
     - yes; undershoot_fast open
   * - F2
     - Loop 1 crosses at 38 to 56 MHz at 10 mA against 150 MHz, and C_D is about 70 fF.
     - high
     - Not met. The redesigns that reached 90 to 125 MHz rang or exceeded the current budget (design
       notes). The boost carries the large-signal step instead.
     - stb_fast prints loop 1's crossover at each load and corner
     - open
   * - F3
     - Start-up peaks at 1.64 V, with no soft start, M8 off until VOUT passes VSET, and the replica
       feeding the pull-down bias.
     - high
     - VB is reset to about 0.85 V and ramps through ea2's tail into C_R, the VB upper clamp sits 29 to
       44 mV above VREF, and VMIR is clamped to VOUT. A start-up window holds the boost and the
       class-AB pull-down off and lowers VG through C_M, and a clamp brings SENSE down from VIN at
       enable (S7). The replica share of the pull-down bias stays, because removing it cost loop 1
       its margin.
     - startup rows at both supply ends and loads, with bias_settle
     - yes
   * - F4
     - Economy mode sits on its edge (29 deg at 0 mA, no operating point at two corners, 61 of 120
       mismatch samples lost, 23.9 uA).
     - high
     - The boost serves economy mode too. In economy mode a second knee leg, one IREP more into PB and
       a quarter threshold leg for ea2's upper clamp are switched in. No economy section of MP was
       built.
     - stb_eco at 0, 1, 3 and 10 mA at every corner; step_eco; accuracy samples
     - step_eco and the economy margins yes; accuracy and iq_eco open
   * - F5
     - The whole circuit has no operating point that ngspice finds unaided.
     - high
     - Traced to the kit's compiled PSP model, which has no Newton step limiting; no circuit change
       cures it. The AC benches keep their settled transient start.
     - op bench, row op_converged
     - bench yes; row open
   * - F6
     - The load current rises with the square of time (10 to 90% in about 6.3 ns).
     - medium
     - A PWL current mirrored into an hv sink, ramping linearly from 0.5 uA.
     - step benches print load_rise_ns
     - yes
   * - F7
     - Loops 2 and 3 pass on probes that see almost no loop.
     - medium
     - Each margin is the worse of the closed reading and the reading with the masking loops held.
     - stb_fast and stb_eco print both readings; tests/test_wiring.py covers the holds
     - yes
   * - F8
     - The AC benches and command benches include the schematic netlists themselves; the VG impedance
       search starts at 10 MHz; the bias_lines block bench no longer completes.
     - medium
     - Every bench simulates the extracted core through the cell's layout key. The AC benches take the
       core from the netlist that sign-off gives them, and the opened core is rebuilt from it. The
       block benches were mended and the impedance search starts at 10 kHz.
     - every deck and AC bench on the extracted core; tests/test_acbench.py; make blocks
     - yes
   * - S1
     - Datasheet: 0.1 V for any disabled state, no 10 mA release figure, MODE low start undefined.
     - low
     - 0.1 V bound to supply ramps, 1.45 V release peak given, MODE high required.
     - supplies; bursts waveform at tt
     - yes
   * - S2
     - Started after a long disable with SENSE, EAO and VSET at leaked levels: 1.364 V, over 5 us at
       ss_cold.
     - high
     - SENSE, BOOST_REF, EAO and VSET held while disabled; release trip held off in the window.
     - startup_asleep rows
     - yes
   * - S3
     - MODE falling at no load (part of L5): VD collapsed, VOUT rang 1.07-1.31 V for 10 us; a step
       8 us later dipped 327 mV.
     - high
     - C_SET across M7, Miller capacitor on VMIR; VG still briefly reaches VIN.
     - undershoot_eco_entry
     - yes
   * - S4
     - Economy loop 1 had 33.5 deg at ff, 85 C, VIN 1.62 V: the PB leg's PMOS switch starved.
     - medium
     - NMOS switch below the leg, gate at VIN; a cascode from NB caps the leg.
     - pm_loopN_eco_supply_temp
     - yes
   * - S5
     - Start with 0.05-0.2 mA at ff, -20 C peaked at 1.37 V: the fixed window closed with M8 off.
     - high
     - Window ends when M8 first conducts, latched; start-up sink 30 uA.
     - startup_light and startup_light_cold rows
     - yes
   * - S6
     - Model checked on a linear edge against a mirrored one; defaults of an earlier core.
     - medium
     - Model driven by the transistors' own load current; boost acts on VOUT T_BOOST earlier.
     - model_agreement; defaults from the tt model bench
     - yes
   * - S7
     - Start with 0.8-1.2 mA at ff, -20 C, 1.98 V peaked at 1.31 V: SENSE left at VIN kept the pull-up off.
     - low
     - PMOS clamp from NB holds SENSE down once enabled.
     - startup_late_cold and startup_asleep_mid_cold rows
     - yes
   * - S8
     - EN as VIN and VDD_AO finish ramping, ss_cold, 1.62 V, 10 mA: settled in 5.26 us, bias delayed up to 2.5 us.
     - low
     - 69 fF from ENR_HB steps the detector node down at EN.
     - startup_supplies rows; bias_vddao
     - yes
