* sigrail testbench fixtures

* logic driver on VDD_AO
.subckt logic_driver A Y VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 Y mid VSS VSS sg13_lv_nmos w=2u l=0.13u
xp2 Y mid VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends logic_driver

* load sink and its reference
* The bench drives a current into GATE, and the diode-connected copy turns it into the gate voltage
* at which the sink draws the same current from VOUT. Save @n.xload.xn.nsg13_hv_nmos[ids] for the load.
* L is 1 um because at 0.45 um the sink, whose drain sits at VOUT, drew 8 to 11% more than its
* reference at 1 mA. Longer devices lag the first nanoseconds of a 10 ns ramp from their gate charge.
.subckt load_sink OUT GATE VSS
xn OUT GATE VSS VSS sg13_hv_nmos w=400u l=1u ng=40
.ends load_sink

.subckt load_reference GATE VSS
xn GATE GATE VSS VSS sg13_hv_nmos w=400u l=1u ng=40
* keeps the gate defined at zero current
rleak GATE VSS 100meg
.ends load_reference

* fixed-bias load sink and its reference
* A sink whose gate sits through 50 Ohm at a DC voltage, as a load biased from elsewhere. Its current
* follows VOUT through its output conductance at L 0.45 um, where the mirrored sink's hardly does.
.subckt fixed_sink OUT GATE VSS
rg GATE g 50
xn OUT g VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
.ends fixed_sink

* The bench drives a current into GATE. A copy of the sink with its drain held at 1.20 V returns its
* drain current against it, so GATE settles at the gate voltage that draws that current at 1.20 V,
* and HELD gives that voltage from a stiff source.
.subckt fixed_sink_reference GATE HELD VSS
vdrain drain VSS 1.2
xn drain GATE VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
fcopy GATE VSS vdrain -1
cgate GATE VSS 1p
* keeps the gate defined at zero current
rleak GATE VSS 100meg
egate HELD VSS GATE VSS 1
.ends fixed_sink_reference
