* sigrail VMIR clamp in overload and at release
.include ../../build/models/tt.inc
.include ../../spice/ea1.sp
.include ../../spice/vset.sp

.param vin=1.8 inb=1u ipb=1u isink=24u vforce=0.9 force=0 vb=1.2 fast=1
.temp 27

* supplies and bias lines
VEA1 VIN_EA1 0 {vin}
VVSET VIN_VSET 0 {vin}
VVB VB 0 {vb}
INB VIN_EA1 NB {inb}
IPB PB 0 {ipb}

X1 VIN_EA1 VB VMIR VOUT EAO NB 0 ea1
EFAST FAST 0 VIN_VSET 0 {fast}
X2 VIN_VSET EAO VMIR VSET PB FAST 0 0 vset

* FVF stand-in
* Four M8 units drain into a fixed VA, and an ideal integrator moves VOUT until they carry isink.
* In overload VOUT is forced instead, as the current limit holds it.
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
BOUT VOUT 0 V = {force} ? {vforce} : v(loop1)

* release level
* Loop 1 brings VOUT to VSET plus M8's source-gate voltage at its sink current within nanoseconds
* of release, long before ea1 moves VSET, so a replica of M8 at that current gives the release level.
EGATE GATE_R 0 VSET 0 1
XM8RA DRAIN_R GATE_R SOURCE_R SOURCE_R sg13_hv_pmos w=2u l=0.4u ng=1
XM8RB DRAIN_R GATE_R SOURCE_R SOURCE_R sg13_hv_pmos w=2u l=0.4u ng=1
XM8RC DRAIN_R GATE_R SOURCE_R SOURCE_R sg13_hv_pmos w=2u l=0.4u ng=1
XM8RD DRAIN_R GATE_R SOURCE_R SOURCE_R sg13_hv_pmos w=2u l=0.4u ng=1
VDRAIN_R DRAIN_R 0 0.6
ISOURCE_R 0 SOURCE_R {isink}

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

  * regulation: the clamp must stay off
  alterparam force=0
  alterparam vb=1.2
  reset
  op
  let vmir_minus_vout_mv = 1000*(v(vmir) - v(vout))
  let clamp_na = 1e9*@n.x1.xmcpc.nsg13_hv_pmos[ids]
  let iq_ea1_ua = -1e6*i(vea1)
  echo "{$mode}_regulation_vmir_minus_vout_mv = $&vmir_minus_vout_mv"
  echo "{$mode}_regulation_clamp_na = $&clamp_na"
  echo "{$mode}_iq_ea1_ua = $&iq_ea1_ua"

  * overload with VB at its upper clamp: VOUT forced low, then the release level
  alterparam force=1
  alterparam vb=1.245
  foreach level 1.19 1.1 0.6 0.0
    alterparam vforce=$level
    reset
    op
    let vmir_v = v(vmir)
    let vset_v = v(vset)
    let release_v = v(source_r)
    echo "{$mode}_vout_{$level}_vmir_v = $&vmir_v"
    echo "{$mode}_vout_{$level}_vset_v = $&vset_v"
    echo "{$mode}_vout_{$level}_release_v = $&release_v"
  end
  let m = m + 1
end
.endc
.end
