* sigrail compensation network Z_C
.subckt rc_net P N
* Connect N to VSS, because it carries the resistor substrate pin and the MIM bottom plate.
XRC P MID N rppd w=1u l=100u b=0 m=1 $ 26 kOhm, damps the VG resonance
XCC MID N cap_cmim w=25u l=25u m=1 $ 0.94 pF, zero near 6.5 MHz below the light-load crossovers
.ends rc_net
