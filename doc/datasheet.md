# sigrail datasheet

sigrail is a capacitor-less low-dropout regulator for the always-on domain of a wearable SoC on IHP
SG13G2. It takes 1.62 to 1.98 V to 1.20 V for up to 10 mA in fast mode and 1 mA in economy mode,
with 100 pF of cap_cmim on the output inside the IP. It is a multi-loop flipped-voltage-follower
regulator after "A Multi-Loop Low-Dropout FVF Voltage Regulator with Enhanced Load Regulation"
(Manda, Pakala and Furth), Sections II and III. A small controller on the always-on supply selects
the mode, holds fast mode through bursts and reports when the output is ready.

Every figure below says whether it comes from the extracted core, the model, the controller's RTL
or its routed layout, and names the run that made it. Every transistor bench simulates the whole regulator as
transistors, with the drawn core as its extracted layout (capacitance only).

## Pins

| Pin | Type | Range | Description |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input rail |
| VSS | ground | 0 V | |
| VOUT | output | 1.20 V, 0 to 10 mA | regulated output, 100 pF inside the IP |
| VREF | input | 1.20 V | reference, draws no DC current |
| VDD_AO | supply | 1.08 to 1.32 V | always-on logic supply of the controller and the level shifters |
| EN | input | VDD_AO logic | high enables the regulator |
| MODE | input | VDD_AO logic | high selects fast mode, low economy mode |
| CLK | input | VDD_AO logic, up to 16 MHz | controller clock |
| RST_N | input | VDD_AO logic | controller reset, active low |
| RDY | output | VDD_AO logic | high once the output has settled after EN |

VDD_AO must come from a separate supply that is valid before EN rises, and must never be connected
to VOUT. While VDD_AO is below about 0.9 V the regulator holds itself disabled, so a VDD_AO taken
from VOUT would keep the output at 0 V. The model reports both cases as errors.

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 1.62 to 1.98 V |
| VDD_AO | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Load, fast mode | 0 to 10 mA, steps of 10 mA in 10 ns |
| Load, economy mode | 0 to 1 mA, steps of 1 mA in 100 ns; stable up to 10 mA |
| VREF source | 1.20 V through 10 kOhm or less |
| Output capacitor | inside the IP; add none |

## Modes and start-up

In fast mode the regulator draws about 140 uA and carries 0 to 10 mA steps in 10 ns. In economy
mode it draws about 32 uA and is rated for 1 mA. Select fast mode before a burst. MODE high reaches
the regulator at once, and fast mode is held for N_HOLD + 2 clock cycles after MODE falls, so the
end of a burst never meets economy bias.

While EN is low every block is off, the pass device's gate is held at VIN and the output falls with
its load. In the first microsecond after EN falls the bias block draws up to 1.4 uA from VIN on
average while its VDD_AO detector settles. To start the regulator:

1. Bring up VIN and VDD_AO in any order. While VIN and VDD_AO ramp with EN low, VOUT stays below
   0.1 V and VIN draws under 1 uA. With EN low and no load, leakage through the pass device then
   charges VOUT well above 0.1 V.
2. Release RST_N with CLK running, or keep the controller running from an earlier start.
3. Raise EN with MODE high. The start-up figures hold in fast mode only, and a start with MODE low
   overshoots above 1.30 V. The bias starts within 0.5 us, also when EN rises just as VIN and
   VDD_AO reach their levels after ramping up together (0.18 us at most in that case). VOUT then
   ramps under soft start and settles within 2% of 1.20 V within 5 us, without rising above 1.30 V.
4. Wait for RDY, which rises N_RDY + 2 cycles after EN, before the output is relied on. The
   start-up figures hold with a load of 0, 0.05 to 0.2 or 10 mA already present, both right after
   the supplies come up and after any time spent disabled, and at ff with -20 C and VIN 1.98 V with
   0.8 to 1.2 mA present, with EN raised 38 us after the supplies come up or after a long disable.
   They also hold with 10 mA present when EN rises as VIN and VDD_AO reach their levels after
   ramping up together in 1 or 2 us, whether the load's gate follows a current mirror or sits at a
   fixed voltage.

Economy mode needs CLK running, because the controller leaves fast mode only through its clocked
hold. During reset the controller selects fast mode.

When the hold ends the bias takes the economy level. At no load VOUT then stays within 1.164 and
1.236 V and is back within 10 mV of 1.20 V 1.7 us (ff_hot) to 3.4 us (ss_cold) later, while the pass
device's gate comes within 50 mV of VIN for 0.26 to 0.48 us (copies of the CI run's step_eco decks
with MODE falling, extracted core, nodes written out). A 0 to 1 mA step 8 or 11 us after MODE falls
dips 47.8 mV or less, as from settled economy mode.

## Controller timing

| Parameter | Default | At 16 MHz | Rule |
|---|---|---|---|
| EN to the regulator | no clock | gate delays | start-up never waits for CLK |
| MODE rising to fast mode | no clock | gate delays | a pulse shorter than a clock period also counts |
| Fast mode hold after MODE falls | N_HOLD = 16 | 1.1 us | N_HOLD + 2 cycles |
| RDY after EN | N_RDY = 96 | 6.1 us | N_RDY + 2 cycles, 5 us or more at the clock in use |
| RDY after EN falls | no clock | gate delays | any time with EN low restarts the count |

The controller (rtl/sigrail_ctrl.sv) is synthesisable SystemVerilog with parameters N_HOLD and
N_RDY. Every output is defined during and after reset. At a slower clock, set N_RDY to 5 us times
the clock frequency or more.

## Performance

The table holds every row of sign-off: the specification's rows and the project's own. Typical is
the worst figure at the typical corner, and worst the worst over the typical corner, ss_cold
(-20 C, VIN 1.62 V, VDD_AO 1.08 V) and ff_hot (85 C, VIN 1.98 V, VDD_AO 1.32 V), with mismatch
and both supply ends where a row asks for them. Where names the case of the worst figure.

The figures come from the clean-clone CI run of the commit "Bring the documents in line with the enable step on the VDD_AO detector", on 8 cores; the CI run named
above in the table. Every transistor figure simulates the whole
regulator with the drawn core as its extracted layout, except the last row, which is the drawn core
alone. The model row compares the model with those transistors; the controller rows come from its
RTL in Icarus and from its routed layout. The operating-point row has no figure because ngspice
finds no operating point by plain Newton at any corner; it is counted as missed.

<!-- rows: generated by scripts/datasheet_table.py; do not edit -->
| Row | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Whole regulator from enable, fast mode, loads 0/1/10 mA: worst \|VOUT - 1.20 V\| (typical) | at most 20 mV | 0.242 | 0.242 | tt | extracted core | met |
| Whole regulator from enable, fast mode, loads 0/1/10 mA: worst \|VOUT - 1.20 V\| | at most 20 mV | 0.242 | 1.185 | ss_cold | extracted core | met |
| Fast mode, 0 to 10 mA transistor load step, 10 ns edge: undershoot (on the extracted core once drawn) | at most 120 mV | 126.2 | 227.6 | ss_cold | extracted core | missed |
| Economy mode, 0 to 1 mA transistor load step, 100 ns edge: undershoot | at most 100 mV | 48.52 | 48.68 | ss_cold | extracted core | met |
| DC load regulation, fast mode, 0 to 10 mA | at most 0.3 mV/mA | 0.0078 | 0.0116 | ff_hot | extracted core | met |
| Worst \|VOUT - 1.20 V\| over line, load (fast 0/1/10 mA, economy 0/1 mA), corners and mismatch, no trim | at most 20 mV | 37.7 | 59.68 | ss_cold vdd=1.98 sample 11 | extracted core | missed |
| Loop 1 (FVF fast loop) phase margin, fast mode, Tian injection at VA | at least 35 deg | 40.15 | 37.02 | ff_hot iload=0.001 | extracted core | met |
| Loop 2 (VSET generation) phase margin, fast mode, injection at VMIR | at least 35 deg | 89.21 | 89.03 | ff_hot iload=0 | extracted core | met |
| Loop 3 (VOUT into the triple-input amplifier) phase margin, fast mode, injection at its VOUT sense | at least 35 deg | 98.91 | 97.99 | ff_hot iload=0 | extracted core | met |
| Loop 4 (second amplifier and integrator) phase margin, fast mode, injection at VB | at least 35 deg | 69.13 | 68.46 | ff_hot iload=0.01 | extracted core | met |
| Loop 1 phase margin, economy mode | at least 35 deg | 41.23 | 36.84 | ff_hot iload=0.001 | extracted core | met |
| Loop 2 phase margin, economy mode | at least 35 deg | 87.7 | 87.43 | ff_hot iload=0 | extracted core | met |
| Loop 3 phase margin, economy mode | at least 35 deg | 87.95 | 85.4 | ff_hot iload=0 | extracted core | met |
| Loop 4 phase margin, economy mode | at least 35 deg | 71.62 | 70.86 | ff_hot iload=0.001 | extracted core | met |
| Folded-FVF buffer's local loop phase margin, fast mode | at least 35 deg | 41.27 | 41.2 | ff_hot iload=0.001 | extracted core | met |
| Folded-FVF buffer's local loop phase margin, economy mode | at least 35 deg | 56.2 | 56.2 | tt iload=0.001 | extracted core | met |
| Quiescent current at zero load, fast mode, all supplies, from a transient | at most 150 uA | 137.4 | 137.4 | tt | extracted core | met |
| Quiescent current at zero load, economy mode, all supplies, from a transient | at most 20 uA | 32.27 | 32.27 | tt | extracted core | missed |
| From enable in fast mode to VOUT within 2% of 1.20 V, both supply ends, no load and full load | at most 5 us | 2.001 | 3.532 | ss_cold iload=0.01 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode, both supply ends, no load and full load | at most 1.3 V | 1.222 | 1.223 | ss_cold iload=0 vdd=1.62 | extracted core | met |
| Real-number model's fast-mode undershoot against the transistors, parameters from block simulations at the same corner | at most 20 % | 2.992 | 6.237 | ff_hot | model and extracted core | met |
| Self-checking bench of the control logic: failed checks | at most 0  | 0 | 0 | tt | RTL in Icarus | met |
| Unknown outputs after reset, in Icarus | at most 0  | 0 | 0 | tt | RTL in Icarus | met |
| Worst setup slack of the routed control logic at the kit's slow and fast libraries, 5% derate | at least 0 ns | 3.8 | 3.8 | tt | routed controller | met |
| Worst hold slack of the routed control logic at the kit's slow and fast libraries, 5% derate | at least 0 ns | 0.1239 | 0.1239 | tt | routed controller | met |
| Routing and DRC violations of the control logic after the stock flow | at most 0  | 0 | 0 | tt | routed controller | met |
| Loop 1 phase margin of 50 degrees, fast mode | at least 50 deg | 40.15 | 37.02 | ff_hot iload=0.001 | extracted core | missed (stretch) |
| Supply rejection at 100 kHz, fast mode | at least 30 dB | 35.75 | 28.59 | ss_cold iload=0.01 | extracted core | missed (stretch) |
| Worst terminal difference of any sg13_lv device from enable through settling, both supply ends, no load and full load | at most 1.32 V | 0 | 0 | tt iload=0 vdd=1.62 | extracted core | met |
| Loop 1 DC return ratio, fast mode | at least 20 dB | 42.77 | 35.1 | ss_cold iload=0.01 | extracted core | met |
| Loop 1 DC return ratio, economy mode | at least 20 dB | 38.89 | 38.42 | ss_cold iload=0.001 | extracted core | met |
| Loop 4 DC return ratio, fast mode | at least 40 dB | 49.47 | 42.59 | ff_hot iload=0 | extracted core | met |
| Loop 4 DC return ratio, economy mode | at least 40 dB | 52.52 | 46.53 | ff_hot iload=0 | extracted core | met |
| ea1 loop (loops 2, 3 and 4 at once) phase margin, fast mode, Tian injection on the EAO wire | at least 35 deg | 70.85 | 66.73 | ff_hot iload=0 | extracted core | met |
| ea1 loop phase margin, economy mode, Tian injection on the EAO wire | at least 35 deg | 61.42 | 60.26 | ff_hot iload=0 | extracted core | met |
| Highest VOUT after VDD_AO is lost at 10 mA in fast mode and the load then stops | at most 1.3 V | 1.222 | 1.235 | ss_cold | extracted core | met |
| VIN - VG once VDD_AO is lost: the disabled state holds VG at VIN | at most 0.1 V | 1e-06 | 1e-06 | ss_cold | extracted core | met |
| 0 to 10 mA step in 10 ns, 1 us after MODE rises from economy mode at no load: undershoot | at most 120 mV | 129.2 | 258.1 | ss_cold | extracted core | missed |
| Largest VOUT excursion in the 8 us after MODE falls at 10 mA, held to the fast-mode undershoot limit | at most 120 mV | 60.16 | 63.52 | ss_cold | extracted core | met |
| Economy mode, 0 to 1 mA step in 100 ns, 8 us and 11 us after MODE falls from fast mode settled at no load: undershoot (the bench prints VOUT's lowest and highest between MODE falling and the step) | at most 100 mV | 47.76 | 47.76 | tt entry=1.1e-05 | extracted core | met |
| Loop 1 phase margin, economy mode, at both supply ends and both temperature ends with each corner's process | at least 35 deg | 38.06 | 36.84 | ff_hot iload=0.001 temp=85 vdd=1.98 | extracted core | met |
| Loop 2 phase margin, economy mode, at both supply ends and both temperature ends with each corner's process | at least 35 deg | 87.58 | 87.24 | ff_hot iload=0 temp=-20 vdd=1.98 | extracted core | met |
| Loop 3 phase margin, economy mode, at both supply ends and both temperature ends with each corner's process | at least 35 deg | 86.94 | 85.4 | ff_hot iload=0 temp=85 vdd=1.98 | extracted core | met |
| Loop 4 phase margin, economy mode, at both supply ends and both temperature ends with each corner's process | at least 35 deg | 71.33 | 70.86 | ff_hot iload=0.001 temp=85 vdd=1.98 | extracted core | met |
| Loop 1 phase margin, economy mode above its rated load | at least 35 deg | 45.22 | 38.23 | ff_hot iload=0.003 | extracted core | met |
| Loop 2 phase margin, economy mode above its rated load | at least 35 deg | 89.52 | 89.23 | ff_hot iload=0.003 | extracted core | met |
| Loop 3 phase margin, economy mode above its rated load | at least 35 deg | 86.51 | 85.79 | ff_hot iload=0.01 | extracted core | met |
| Loop 4 phase margin, economy mode above its rated load | at least 35 deg | 70.54 | 69.79 | ff_hot iload=0.01 | extracted core | met |
| ea1 loop phase margin, economy mode above its rated load | at least 35 deg | 70.27 | 68.87 | ff_hot iload=0.01 | extracted core | met |
| Folded-FVF buffer's local loop phase margin, economy mode above its rated load | at least 35 deg | 47.91 | 47.91 | tt iload=0.003 | extracted core | met |
| Highest VOUT after 15 mA for 5 us is released in 10 ns, fast mode | at most 1.3 V | 1.659 | 1.659 | tt | extracted core | missed |
| Highest VOUT after a 1 Ohm short to ground for 5 us is released, fast mode | at most 1.3 V | 1.207 | 1.28 | ff_hot | extracted core | met |
| Highest current into a 1 Ohm short, from 0.5 us after it starts, once the output capacitor has discharged | at most 30 mA | 25.07 | 27.32 | ff_hot | extracted core | met |
| Worst terminal difference of any sg13_lv device through the overload, the short and their release | at most 1.32 V | 0 | 0 | tt | extracted core | met |
| Highest VOUT with EN low while VIN ramps (1 us and 15 us) with VDD_AO at 0, and while VDD_AO ramps at VIN 1.98 V | at most 0.1 V | 0.0115 | 0.0156 | ff_hot | extracted core | met |
| Any instant in those ramps, with VIN above 1.5 V, at which EN_H is not low or EN_HB not high (1 if so) | at most 0  | 0 | 0 | tt | extracted core | met |
| Worst 1 us average of I(VIN) in those runs once VIN is up (from 2 us on, from 16 us for the 15 us ramp) | at most 1 uA | 0.7911 | 0.8892 | ff_hot | extracted core | met |
| Worst undershoot of six 2 us bursts of 0 to 10 mA (10 ns edges) with gaps of 2, 1, 0.5, 0.2 and 0.1 us, fast mode | at most 120 mV | 482.1 | 682.4 | ss_cold | extracted core | missed |
| From enable in fast mode, after a disable long enough for every floating node to reach its DC level, to VOUT within 2% of 1.20 V, both supply ends, no load and full load | at most 5 us | 2.472 | 4.806 | ss_cold asleep=1 iload=0.01 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode from that long disable, both supply ends, no load and full load | at most 1.3 V | 1.233 | 1.233 | tt asleep=1 iload=0.01 vdd=1.98 | extracted core | met |
| From enable in fast mode after the supply ramp to VOUT within 2% of 1.20 V, both supply ends, light loads of 0.05 to 0.2 mA | at most 5 us | 1.277 | 2.027 | ss_cold iload=5e-05 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode after the supply ramp, both supply ends, light loads of 0.05 to 0.2 mA | at most 1.3 V | 1.223 | 1.223 | tt iload=0.0001 vdd=1.98 | extracted core | met |
| From enable in fast mode after a long disable to VOUT within 2% of 1.20 V, both supply ends, light loads of 0.05 to 0.2 mA | at most 5 us | 1.254 | 1.947 | ss_cold asleep=1 iload=5e-05 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode after a long disable, both supply ends, light loads of 0.05 to 0.2 mA | at most 1.3 V | 1.224 | 1.224 | tt asleep=1 iload=5e-05 vdd=1.62 | extracted core | met |
| From enable in fast mode after the supply ramp to VOUT within 2% of 1.20 V, fast transistors at -20 C, both supply ends, light loads of 0.05 to 0.2 mA | at most 5 us |  | 1.388 | ff_hot iload=0.0002 temp=-20 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode after the supply ramp, fast transistors at -20 C, both supply ends, light loads of 0.05 to 0.2 mA | at most 1.3 V |  | 1.242 | ff_hot iload=0.0002 temp=-20 vdd=1.62 | extracted core | met |
| From enable in fast mode after a long disable to VOUT within 2% of 1.20 V, fast transistors at -20 C, both supply ends, light loads of 0.05 to 0.2 mA | at most 5 us |  | 1.076 | ff_hot asleep=1 iload=5e-05 temp=-20 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode after a long disable, fast transistors at -20 C, both supply ends, light loads of 0.05 to 0.2 mA | at most 1.3 V |  | 1.22 | ff_hot asleep=1 iload=0.0002 temp=-20 vdd=1.98 | extracted core | met |
| From enable in fast mode, 38 us after the supply ramp, to VOUT within 2% of 1.20 V, fast transistors at -20 C, VIN 1.98 V, loads of 0.8 to 1.2 mA | at most 5 us |  | 1.201 | ff_hot en_delay=3.8e-05 iload=0.0012 temp=-20 vdd=1.98 | extracted core | met |
| Highest VOUT after enable in fast mode, 38 us after the supply ramp, fast transistors at -20 C, VIN 1.98 V, loads of 0.8 to 1.2 mA | at most 1.3 V |  | 1.205 | ff_hot en_delay=3.8e-05 iload=0.0008 temp=-20 vdd=1.98 | extracted core | met |
| From enable in fast mode after a long disable to VOUT within 2% of 1.20 V, fast transistors at -20 C, VIN 1.98 V, loads of 0.8 to 1.2 mA | at most 5 us |  | 0.8122 | ff_hot asleep=1 iload=0.0008 temp=-20 vdd=1.98 | extracted core | met |
| Highest VOUT after enable in fast mode after a long disable, fast transistors at -20 C, VIN 1.98 V, loads of 0.8 to 1.2 mA | at most 1.3 V |  | 1.219 | ff_hot asleep=1 iload=0.0008 temp=-20 vdd=1.98 | extracted core | met |
| From enable in fast mode, raised as VIN and VDD_AO reach their levels after ramping together from zero in 1 or 2 us, to VOUT within 2% of 1.20 V, both supply ends, 10 mA by the mirrored sink and by a sink with its gate at a fixed voltage | at most 5 us | 2.033 | 4.377 | ss_cold ao_ramp=1 en_delay=0 iload=0.01 sink=1 t_ramp=2e-06 vdd=1.62 | extracted core | met |
| Highest VOUT after enable in fast mode, raised as VIN and VDD_AO reach their levels after ramping together from zero in 1 or 2 us, both supply ends, 10 mA by the mirrored sink and by a sink with its gate at a fixed voltage | at most 1.3 V | 1.211 | 1.225 | ss_cold ao_ramp=1 en_delay=0 iload=0.01 sink=1 t_ramp=2e-06 vdd=1.62 | extracted core | met |
| From EN rising to the bias core's current within 10% of its final value: the self-biased block's start-up | at most 0.5 us | 0.1695 | 0.1818 | ss_cold iload=0.01 vdd=1.62 | extracted core | met |
| The whole regulator's operating point converges by plain Newton from zero, with no gmin or source stepping, no transient fallback and no nodesets, and VOUT lies within 50 mV of 1.20 V (1 if so) | | | | | | no figure in the CI run named above, so not met |
| Drawn core alone, extracted, fast-mode bias, 100 pF cap_cmim on VOUT: VOUT undershoot for a 0 to 10 mA load step with a 10 ns edge | at most 120 mV | 125.4 | 227.1 | ss_cold | extracted core | missed |
<!-- end of rows -->

## Plots

The plots are made by scripts/plots.py (`make plots`, which needs matplotlib) from `signoff sim`
runs of step_fast, step_eco, stb_fast, psrr and startup at the typical corner, extracted core, on the
sources of the commit "Bring the documents in line with the sense clamp, and take the model's defaults again from the tt model bench". The core layout picture is
written by scripts/layout_core.py (`make layout`) beside the GDS that it draws.

![Fast load step](plot_step_fast.png)

The fast 0 to 10 mA step dips 126.2 mV about 6 ns after the edge, against the specification's
120 mV, and overshoots to about 1.34 V at 45 ns as the pull-down boost lets go.

When an ordinary 10 mA load is released in 10 ns, VOUT rises to about 1.45 V at tt and the pass
device turns off until the output has fallen back. The step_fast deck of the CI run named under
Performance, run again at tt with its nodes written out (extracted core), peaks at 1.455 V 14 ns
after the release, and at 1.514 V at ss_cold.

![Economy load step](plot_step_eco.png)

The economy 0 to 1 mA step in 100 ns dips 48.3 mV, and VOUT then rises to about 1.30 V some 180 ns
after the edge while the load stays on, because M8's current, and with it the set point, rises with
the load.

![Loop 1](plot_loop1.png)

Loop 1 crosses at 6.1, 31.5 and 47.8 MHz at 0, 1 and 10 mA, with 63, 40 and 46 degrees of
margin, every other loop closed.

![Supply rejection](plot_psrr.png)

Supply rejection is about 49 dB at 1 kHz and 36 to 41 dB at 100 kHz. Between 1 and 100 MHz it
falls to a few dB, and at 10 mA VIN ripple near 50 MHz reaches VOUT amplified by 5.2 dB.

![Start-up](plot_startup.png)

Right after the supply ramp, the output settles within 2% in 1.2 to 2.0 us from EN at both supply
ends, with and without a 10 mA load, and peaks at 1.222 V. After a long disable it settles in 1.2
to 2.5 us and peaks at 1.233 V. The start-up window ends when the FVF control device first
conducts, so a light load that drains the output early in the start cannot leave the loop open as
the pull-downs are released. With no load it then starts from about 0.24 V, to which the pass
device's leakage has charged the output.

When EN rises as VIN and VDD_AO reach their levels after ramping up together, a 10 mA start at
ss_cold and VIN 1.62 V enters the 2% band 3.6 us after EN. With a fixed-gate load, loop 4's trim
then carries the output 0.7 mV above the band from 4.2 to 4.4 us, so that start settles in 4.4 us.

![The drawn core](core_layout.png)

The drawn core (pass device, buffer and RC network) takes 70,131 um2.

## The model

model/sigrail_rnm.sv is a real-number SystemVerilog model of the whole IP for SoC simulations. It
has the top level's ports, with VIN, VSS, VREF and VDD_AO as reals, the load current ILOAD (in A) as
a real input and VOUT as a real output, and it contains the controller's RTL:

    iverilog -g2012 -o sim.vvp rtl/sigrail_ctrl.sv model/sigrail_rnm.sv my_tb.sv
    vvp -n sim.vvp +IQ_FAST=137.1e-6

It has been run in Icarus 12 and 13. It models VOUT's DC level with load regulation, loop 1 with its
crossover and integrator zero, VG's slew limits and the pull-down boost, loop 4's slow trim, each
mode's quiescent current, the enable with the bias start and the soft start, and the disabled
state. While EN is high it reports VDD_AO below 0.8 V, or VDD_AO following VOUT, with `$error` and
counts each case in `vddao_faults`.

Each parameter can be set by a plusarg of its name. The defaults are:

| Parameters | Source of the default |
|---|---|
| COUT, FC_FAST, ZERO_RATIO, VT_PASS, K_PASS, I_FVF, SR_BOOST_FAST, G_BOOST_FAST, V_BOOST, T_BOOST, IQ_FAST, IQ_ECO | the model bench at the typical corner, extracted core |
| SLOPE_PASS | 2 n kT/q, n = 1.3, at 27 C |
| FC_ECO, ZERO_RATIO_ECO, I_FVF_ECO, SR_BOOST_ECO, SR_RISE_ECO, SR_RISE_FAST | core block benches at the typical corner, schematic core |
| RREG | worst load regulation of a CI run (ff_hot) |
| VOS, IOFF, SR_FALL_FAST, SR_FALL_ECO, DVDT_BOOST, F_TRIM, T_SOFT, T_BIAS, VDDAO_GOOD, G_BOOST_ECO | chosen, not measured |

For another corner, take the model bench's printed `model_*` figures at that corner
(`signoff sim signoff/sigrail.toml model --corner ss_cold`) as plusargs.

The model leaves out loops 2 and 3 (its set point follows VREF at once), supply rejection, the
current limit and the short, the clamps of the bias and set-point lines, mismatch (VOS is 0), the
transistors' excursion while the bias changes to economy mode, and temperature. Its soft start
takes 3.5 us, where the transistors settle in 1.6 to 2.7 us at the typical corner, so it is
conservative there. Its economy-mode figures come from the schematic core at the typical corner
only.

Agreement on the fast 0 to 10 mA step in 10 ns, from the `model` bench of the CI run named under
Performance, extracted core (row model_agreement, 20% or less). The model is driven by the load
current that the transistor sink drew in the same run, so both see the same edge:

| Corner | Model (mV) | Transistors (mV) | Difference |
|---|---|---|---|
| tt | 122.4 | 126.2 | 3.0% |
| ss_cold | 223.0 | 227.7 | 2.0% |
| ff_hot | 122.3 | 130.4 | 6.2% |

At its default parameters the model dips 122.3 mV on the tt load of that run and 124.6 mV on a
linear 0.5 uA to 10 mA ramp in 10 ns.

Records on the model at its default parameters (`make model`, Icarus 13, on the sources of the commit
"Bring the documents in line with the sense clamp, and take the model's defaults again from the tt
model bench"):

| Record | Result |
|---|---|
| enable at 0, 1 and 10 mA | settles in 3.73 us, peaks at 1.205 V or less; VDD_AO at 0 V and VDD_AO tied to VOUT each reported |
| MODE sequence | fast mode held 1.09 us after MODE falls; 0.27 mV excursion as MODE falls at 10 mA; the 10 mA step 1 us after MODE rises dips 126.1 mV, over the 120 mV limit; 10 mA released in economy mode, outside its 1 mA rating, peaks at 1.788 V |
| 2 ms of 10 mA bursts with gaps of 0.1 to 2 us | 722 of 722 bursts dip more than 120 mV, worst 520.8 mV: each release overshoots by 356 mV and loop 4 trims the set point down through the gap |

The model's undershoots agree with the transistors within the limit at every corner, and both miss
the 120 mV of the fast step; its records are predictions of the model, not of the transistors.

## Known shortfalls

These rows are not met in the run above. signoff/pending lists each with its reason, and the design
notes record the attempts made on each.

| Row | Figure | Limit |
|---|---|---|
| Fast 0 to 10 mA step in 10 ns | 126.2 mV at tt, 227.6 mV at ss_cold | 120 mV |
| The drawn core alone on that step | 125.4 mV at tt, 227.1 mV at ss_cold | 120 mV |
| Output accuracy with mismatch | 59.7 mV, 3 of 120 samples outside, at economy 0 mA after a released 10 mA load | 20 mV |
| Quiescent current, economy mode | 32.3 uA | 20 uA |
| Step 1 us after MODE rises | 129.2 mV at tt, 258.1 mV at ss_cold | 120 mV |
| Release after 15 mA for 5 us | 1.659 V | 1.30 V |
| Bursts of 10 mA | 482.1 mV at tt, 682.4 mV at ss_cold | 120 mV |
| Operating point by plain Newton | none found | converges |

In the accuracy samples outside the limit, economy mode begins 1.1 us after a 10 mA load's release,
and the set-point amplifier's VMIR clamp then drags VMIR and VSET down with VOUT, which drifts down
at about 17 mV/us with the pass device's gate near VIN (a copy of the worst sample's run deck at
ss_cold, 1.98 V, read with its nodes written out). The samples outside are sample 11 at tt and
ss_cold and sample 17 at ss_cold, all at 1.98 V; the other 117 settle within 14.8 mV. The burst row meets the set-point lines still
recovering after each release. Two stretch aims are also missed: loop 1's 50 degrees (37.02 deg at
ff_hot) and 30 dB of supply rejection at 100 kHz (28.6 dB at ss_cold, 10 mA). The drawn core takes 70,131 um2, against 22,500 um2 in the plan.
