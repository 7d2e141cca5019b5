* sigrail ea1 and vset dc levels
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/ea1.sp
.include ../../spice/vset.sp

.param inb=1u ipb=1u isink=24u fast=1

* supplies and bias lines
VEA1 VIN_EA1 0 {vin}
VVSET VIN_VSET 0 {vin}
VVB VB 0 1.2
INB VIN_EA1 NB {inb}
IPB PB 0 {ipb}

X1 VIN_EA1 VB VMIR VOUT EAO NB 0 ea1
EFAST FAST 0 VIN_VSET 0 {fast}
X2 VIN_VSET EAO VMIR VSET PB FAST 0 0 vset

* FVF stand-in
* Four M8 units drain into a fixed VA, and an ideal integrator moves VOUT until they carry isink.
XM8A VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8B VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8C VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XM8D VA VSET VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
VSENSE VA VAQ 0
VAQ VAQ 0 0.6
ISET 0 LOOP1 {isink}
FLOOP1 LOOP1 0 VSENSE 1
CLOOP1 LOOP1 0 1p
RLOOP1 LOOP1 0 1e12
EOUT VOUT 0 LOOP1 0 1

.control
let modes = 2
let m = 0
while m < modes
  if m = 0
    alterparam inb=1u
    alterparam ipb=1u
    alterparam isink=24u
    alterparam fast=1
    set mode = fast
  else
    alterparam inb=0.19u
    alterparam ipb=0.17u
    alterparam isink=4u
    alterparam fast=0
    set mode = eco
  end
  reset
  op
  let offset = v(vmir)/4 + 3*v(vout)/4 - v(vb)
  let vout_err_mv = 1000*(v(vout) - v(vb))
  let offset_mv = 1000*offset
  let iq_ea1_ua = -1e6*i(vea1)
  let iq_vset_ua = 1e6*(-i(vvset))
  let m8_ua = 1e6*i(vsense)
  * in fast mode the switched share sits on its switch, so the worse of the two is printed
  let m6_margin_mv = 1000*(v(vset) - @n.x2.xm6.nsg13_hv_nmos[vdss])
  let m6f_margin_mv = 1000*(v(vset) - v(x2.m6_source) - @n.x2.xm6f.nsg13_hv_nmos[vdss])
  if m = 0 and m6f_margin_mv lt m6_margin_mv
    let m6_margin_mv = m6f_margin_mv
  end
  let m1_margin_mv = 1000*(v(x1.sidea) - v(x1.tail) - @n.x1.xm1.nsg13_hv_nmos[vdss])
  echo "vset_{$mode}_v = $&v(vset)"
  echo "vmir_{$mode}_v = $&v(vmir)"
  echo "eao_{$mode}_v = $&v(eao)"
  echo "vout_err_{$mode}_mv = $&vout_err_mv"
  echo "offset_{$mode}_mv = $&offset_mv"
  echo "m6_margin_{$mode}_mv = $&m6_margin_mv"
  echo "m1_margin_{$mode}_mv = $&m1_margin_mv"
  echo "iq_ea1_{$mode}_ua = $&iq_ea1_ua"
  echo "iq_vset_{$mode}_ua = $&iq_vset_ua"
  echo "m8_{$mode}_ua = $&m8_ua"
  let m = m + 1
end
.endc
.end
