* sigrail output capacitor
.subckt cout P N

* sixteen 6.25 pF units
* Units stay below the kit's 8 pF limit and are repeated rather than multiplied, so each
* draws its own mismatch.
XC1 P N cap_cmim w=64.5u l=64.5u m=1
XC2 P N cap_cmim w=64.5u l=64.5u m=1
XC3 P N cap_cmim w=64.5u l=64.5u m=1
XC4 P N cap_cmim w=64.5u l=64.5u m=1
XC5 P N cap_cmim w=64.5u l=64.5u m=1
XC6 P N cap_cmim w=64.5u l=64.5u m=1
XC7 P N cap_cmim w=64.5u l=64.5u m=1
XC8 P N cap_cmim w=64.5u l=64.5u m=1
XC9 P N cap_cmim w=64.5u l=64.5u m=1
XC10 P N cap_cmim w=64.5u l=64.5u m=1
XC11 P N cap_cmim w=64.5u l=64.5u m=1
XC12 P N cap_cmim w=64.5u l=64.5u m=1
XC13 P N cap_cmim w=64.5u l=64.5u m=1
XC14 P N cap_cmim w=64.5u l=64.5u m=1
XC15 P N cap_cmim w=64.5u l=64.5u m=1
XC16 P N cap_cmim w=64.5u l=64.5u m=1
.ends cout
