* sigrail ea2 clamp and reset levels
.include ../../build/models/tt.inc
.include ../../spice/ea2.sp

.param vin=1.8 inb=1u vouts=1.2 en=1 follow=0
.temp 27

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

X1 VIN VREF VOUTS VB NB EN_H EN_HB 0 ea2

.control
let cases = 6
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
    echo "case = unity follower, economy bias"
  end
  reset
  op
  let vb_minus_vref_mv = 1000*(v(vb) - 1.2)
  let iref_na = 1e9*i(vrefsrc)
  let iq_ea2_ua = -1e6*i(vvin)
  let clamp_sink_na = 1e9*@n.x1.xmsink.nsg13_hv_nmos[ids]
  let clamp_push_na = 1e9*@n.x1.xmpush.nsg13_hv_pmos[ids]
  print vb_minus_vref_mv iref_na iq_ea2_ua clamp_sink_na clamp_push_na
  let k = k + 1
end
.endc
.end
