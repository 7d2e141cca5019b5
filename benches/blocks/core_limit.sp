* core current limit, VSET held
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/core.sp
.include ../../spice/cout.sp
.include ../../benches/fixture.sp

.param vset=0.6 inb=2u ipb=2u fast=1
VIN vin 0 {vin}
VSET vset 0 {vset}
INB vin nb {inb}
IPB pb 0 {ipb}
XC vin vout vset va va nb pb vin fast 0 core
EFAST fast 0 vin 0 {fast} $ mode line at VIN in fast mode, at VSS in economy mode
XCOUT vout 0 cout

* load: 0.5 uA idle, then 0 to 40 mA over 40 us
* The sink is a transistor, so it lets go as VOUT falls rather than driving VOUT below VSS.
IRAMP 0 gate pwl(0 0.5u 2u 0.5u 42u 40m 43u 0.5u)
XREF gate 0 load_reference
XLOAD vout gate 0 load_sink

* short: 1 Ohm to VSS from 50 to 55 us, switched in and out over 10 ns by a ramped conductance
VSHORT short_conductance 0 pwl(0 0 50u 0 50.01u 1 55u 1 55.01u 0 55.02u 0 55.05u 0 55.1u 0 55.2u 0 55.4u 0)
BSHORT vout 0 i=v(vout)*v(short_conductance)

.option reltol=1e-4 method=gear
.control
* find VSET for VOUT = 1.20 V at 0 mA, where the load idles and the short is open
let vsetx = -1
dc VSET 0.05 1 0.005
meas dc vsetx find v(vset) when v(vout)=1.2
if vsetx lt 0
  echo "VSET search found no 1.20 V point"
  quit 1
end
alterparam vset = $&vsetx
reset

* fail values, kept where a measure finds no event
let onset = 0
let limit = 0
let short_ma = 999
let short_peak = 999
let vpeak = 99
let vout_10 = 0
let vout_15 = 0
let vout_20 = 0
let pullup_10 = 1
let pullup_15 = 1

* load ramp, then the short and its release
save v(vout) v(xc.vg) @n.xload.xn.nsg13_hv_nmos[ids] v(short_conductance) @n.xc.xpass.xmlpu.nsg13_hv_pmos[ids]
tran 10n 60u 0 10n
let load = @n.xload.xn.nsg13_hv_nmos[ids]
let short = v(vout)*v(short_conductance)
let pullup = @n.xc.xpass.xmlpu.nsg13_hv_pmos[ids]
meas tran vout_10 find v(vout) when load=10m rise=1
meas tran vout_15 find v(vout) when load=15m rise=1
meas tran vout_20 find v(vout) when load=20m rise=1
meas tran pullup_10 find pullup when load=10m rise=1
meas tran pullup_15 find pullup when load=15m rise=1
meas tran onset find load when pullup=10u rise=1 td=2u
meas tran limit max load from=2u to=43u
meas tran short_ma avg short from=54u to=55u
meas tran short_peak max short from=50.5u to=55u
meas tran vpeak max v(vout) from=55u to=60u

let onset_ma = 1e3*onset
let limit_ma = 1e3*limit
let pullup_10ma_ua = 1e6*pullup_10
let pullup_15ma_ua = 1e6*pullup_15
let short_current_ma = 1e3*short_ma
let short_peak_ma = 1e3*short_peak
echo "vset_v = $&vsetx"
echo "vout_10ma_v = $&vout_10"
echo "vout_15ma_v = $&vout_15"
echo "vout_20ma_v = $&vout_20"
echo "pullup_10ma_ua = $&pullup_10ma_ua"
echo "pullup_15ma_ua = $&pullup_15ma_ua"
echo "limit_onset_ma = $&onset_ma"
echo "limit_ma = $&limit_ma"
echo "short_ma = $&short_current_ma"
echo "short_peak_ma = $&short_peak_ma"
echo "short_release_peak_v = $&vpeak"

* economy mode: the same ramp, short and release on the economy bias
alterparam inb = 0.33u
alterparam ipb = 0.32u
alterparam fast = 0
alterparam vset = 0.6
reset
let vsetx = -1
dc VSET 0.05 1 0.005
meas dc vsetx find v(vset) when v(vout)=1.2
if vsetx lt 0
  echo "VSET search found no 1.20 V point in economy mode"
  quit 1
end
alterparam vset = $&vsetx
reset
let vpeak = 99
let short_ma = 999
tran 10n 60u 0 10n
let short = v(vout)*v(short_conductance)
meas tran short_ma avg short from=54u to=55u
meas tran vpeak max v(vout) from=55u to=60u
let short_current_ma = 1e3*short_ma
echo "eco_short_ma = $&short_current_ma"
echo "eco_short_release_peak_v = $&vpeak"
.endc
.end
