* sigrail level shifter
.subckt lvl VIN VDD_AO A Y YB VSS

* input inverter on VDD_AO
* hv devices, because VDD_AO reaches 1.32 V and the pair's drain couples ab above it at ff hot.
XMI1 ab A VDD_AO VDD_AO sg13_hv_pmos w=1u l=0.4u ng=1  $ 2x NMOS width for a symmetric edge
XMI2 ab A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Cw_ab ab VSS 2f  $ estimated wire load

* current limits
* On a slow VDD_AO ramp with A high, the pair fights the latch and then n1 crawls through
* mid-rail at the flip. Feed the latch through a long PMOS limiter, so that it cannot draw more
* than about 0.15 uA from VIN while VDD_AO is still low.
XML1 latch_supply VSS VIN VIN sg13_hv_pmos w=0.3u l=48u ng=1
Cw_latch_supply latch_supply VSS 2f  $ estimated wire load

* hv input pair and cross-coupled load
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN2 n2 ab VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMP1 n1 n2 latch_supply VIN sg13_hv_pmos w=0.3u l=0.5u ng=1
XMP2 n2 n1 latch_supply VIN sg13_hv_pmos w=0.3u l=0.5u ng=1
Cw_n1 n1 VSS 2f  $ estimated wire load
Cw_n2 n2 VSS 2f  $ estimated wire load

* power-up state
* With VDD_AO absent both inputs are low and the latch would float to a mid level, where the
* buffers conduct. Coupling n1 to VIN settles it with n1 high (Y low) as VIN ramps.
XC1 n1 VIN cap_cmim w=2.5u l=2.5u m=1  $ 10 fF, bottom plate on VIN

* output buffers on VIN
* The first stage is long instead of current limited, because a limited output left the enables
* too weak for the operating point to converge. Its shoot-through while n1 crawls is a few uA at most.
XMY1 y_first n1 VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1
XMY2 y_first n1 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
XMB1 YB y_first VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMB2 YB y_first VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMO1 Y YB VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1
XMO2 Y YB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Cw_y_first y_first VSS 2f  $ estimated wire load
Cw_y Y VSS 2f  $ estimated wire load
.ends lvl
