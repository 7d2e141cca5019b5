* sigrail ea2 clamp, reset and start ramp
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/ea2.sp

.param inb=1u vouts=1.2 en=1 follow=0 eco=0

* supplies, bias line, VREF through 10 kOhm
VVIN VIN 0 {vin}
INB VIN NB {inb*en}
VREFSRC REF_SRC 0 1.2
RREF REF_SRC VREF 10k

* VOUTS is either a fixed level or VB itself (unity follower)
EOUTS VOUTS FIXED VB 0 {follow}
VFIXED FIXED 0 {vouts*(1-follow)}
VEN EN_H 0 {vin*en}
VENB EN_HB 0 {vin*(1-en)}
VECO ECO 0 {vin*eco} $ mode line, high in economy mode
X1 VIN VREF VOUTS VB NB EN_H EN_HB ECO 0 ea2

* start from the disabled state, VOUTS following VB as VOUT does under loop 1
INBR VIN NBR pwl(0 0 0.2u 0 0.21u {inb})
VENR EN_HR 0 pwl(0 0 0.2u 0 0.21u {vin})
VENBR EN_HBR 0 pwl(0 {vin} 0.2u {vin} 0.21u 0)
EOUTSR VOUTSR 0 VBR 0 1
X2 VIN VREF VOUTSR VBR NBR EN_HR EN_HBR 0 0 ea2

.control
* fail values, kept where a case or a measure does not run
set upper_clamp_mv = 999
set eco_upper_clamp_mv = 999
set lower_clamp_mv = -999
set reset_v = 99
set follower_error_mv = 999

* clamp and reset levels
let cases = 7
let k = 0
while k < cases
  alterparam follow=0
  if k = 0
    alterparam vouts=0.6
    alterparam en=1
    echo "case = VOUTS far low"
  end
  if k = 1
    alterparam vouts=1.6
    alterparam en=1
    echo "case = VOUTS far high"
  end
  if k = 2
    alterparam vouts=0.6
    alterparam en=0
    echo "case = disabled"
  end
  if k = 3
    alterparam vouts=0
    alterparam en=1
    echo "case = VOUTS at 0 V"
  end
  if k = 4
    alterparam follow=1
    alterparam en=1
    echo "case = unity follower"
  end
  if k = 5
    alterparam follow=1
    alterparam en=1
    alterparam inb=0.25u
    alterparam eco=1
    echo "case = unity follower, economy bias"
  end
  if k = 6
    alterparam vouts=0.6
    alterparam en=1
    alterparam inb=0.25u
    alterparam eco=1
    echo "case = VOUTS far low, economy bias"
  end
  reset
  op
  let vb_minus_vref_mv = 1000*(v(vb) - v(vref))
  let iref_na = 1e9*i(vrefsrc)
  let iq_ea2_ua = -1e6*i(vvin)
  let clamp_sink_na = 1e9*@n.x1.xmsink.nsg13_hv_nmos[ids]
  let clamp_push_na = 1e9*@n.x1.xmpush.nsg13_hv_pmos[ids]
  print vb_minus_vref_mv iref_na iq_ea2_ua clamp_sink_na clamp_push_na
  if k = 0
    set upper_clamp_mv = "$&vb_minus_vref_mv"
  end
  if k = 1
    set lower_clamp_mv = "$&vb_minus_vref_mv"
  end
  if k = 2
    let reset_v = v(vb)
    set reset_v = "$&reset_v"
  end
  if k = 4
    set follower_error_mv = "$&vb_minus_vref_mv"
  end
  if k = 6
    set eco_upper_clamp_mv = "$&vb_minus_vref_mv"
  end
  let k = k + 1
end

* ramp from the reset level after enable, fast-mode bias
* The ramp time runs from EN to VB within 24 mV (2 %) of VREF.
alterparam follow=0
alterparam en=1
alterparam inb=1u
alterparam eco=0
reset
tran 5n 4u
let start_v = -1
let t_ramp = 99
let peak_v = 99
meas tran start_v find v(vbr) at=0.19u
meas tran t_ramp when v(vbr)=1.176 rise=1
meas tran peak_v max v(vbr) from=0.2u to=4u
let ramp_us = 1e6*(t_ramp - 0.2u)
let peak_mv = 1000*(peak_v - 1.2)

echo "upper_clamp_mv = $upper_clamp_mv"
echo "eco_upper_clamp_mv = $eco_upper_clamp_mv"
echo "lower_clamp_mv = $lower_clamp_mv"
echo "reset_v = $reset_v"
echo "follower_error_mv = $follower_error_mv"
echo "start_v = $&start_v"
echo "ramp_us = $&ramp_us"
echo "ramp_peak_mv = $&peak_mv"
.endc
.end
