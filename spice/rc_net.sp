* sigrail compensation network Z_C
.subckt rc_net P N
* Connect N to VSS, because it carries the resistor substrate pin and the MIM bottom plate.
XRC P MID N rppd w=1u l=100u b=0 m=1 $ 26 kOhm, damps the VG resonance
XCC MID N cap_cmim w=36u l=36u m=1 $ 1.9 pF, zero near 3 MHz so that economy mode holds 1 mA
.ends rc_net
