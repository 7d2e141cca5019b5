* core loop 1 load step, VSET held
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/core.sp

.param vset=0.6
VIN vin 0 1.8
VSET vset 0 {vset}
INB vin nb 2u
IPB pb 0 2u
XC vin vout vset va va nb pb vin 0 core
COUT vout 0 100p
ILOAD vout 0 pwl(0 0 100n 0 110n 10m)

.option reltol=1e-4 method=gear
.control
* find VSET for VOUT = 1.2 V at 0 mA
alter ILOAD pwl = [ 0 0 ]
dc vset 0.2 0.9 0.005
meas dc vsetx find v(vset) when v(vout)=1.2
alterparam vset = $&vsetx
reset

* 0 to 10 mA in 10 ns
echo "running fast_step"
alter ILOAD pwl = [ 0 0 100n 0 110n 10m ]
save v(vout) v(xc.vg) @n.xc.xbuf.xmpd.nsg13_hv_nmos[ids]
tran 0.1n 400n
meas tran v0 find v(vout) at=99n
meas tran vmin min v(vout) from=100n to=300n
meas tran idmax max @n.xc.xbuf.xmpd.nsg13_hv_nmos[ids] from=100n to=300n
let undershoot = (v0-vmin)*1000
let idpeak = idmax*1e6
echo "undershoot_fast_step_mv = $&undershoot"
echo "pulldown_peak_fast_step_ua = $&idpeak"
.endc
.end
