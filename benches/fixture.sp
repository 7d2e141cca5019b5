* sigrail testbench fixtures

* logic driver on VDD_AO
.subckt logic_driver A Y VDD VSS
xn1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 Y mid VSS VSS sg13_lv_nmos w=2u l=0.13u
xp2 Y mid VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends logic_driver

* load sink and its gate reference
* The reference is a copy of the sink run as a diode, so its gate voltage sinks the same current at VOUT.
.subckt load_sink OUT GATE VSS
xn OUT GATE VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
.ends load_sink

.subckt load_reference GATE VSS params: current=0
xn GATE GATE VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20
iset 0 GATE {current}
* keeps the gate defined at zero current
rleak GATE VSS 100meg
.ends load_reference
