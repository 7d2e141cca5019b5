* sigrail ea1 loop and loop 4 gains
.include ../../build/models/tt.inc
.include ../../spice/ea1.sp
.include ../../spice/vset.sp
.include ../../spice/ea2.sp

.param vin=1.8 inb1=1u ipb=1u inb2=1u isink=24u fast=1
.temp 27

* supplies and bias lines
VVIN VIN 0 {vin}
VVB VB 0 1.2
VREFSRC REF_SRC 0 1.2
RREF REF_SRC VREF 10k
INB1 VIN NB1 {inb1}
IPB PB 0 {ipb}
INB1B VIN NB1B {inb1}
IPBB PBB 0 {ipb}
INB2 VIN NB2 {inb2}

* ea1 loop, opened on the EAO wire with VB held
X1 VIN VB VMIR VOUT EAO_A NB1 0 ea1
VPROBE EAO_B EAO_A 0 AC 0
IPROBE 0 EAO_A 0 AC 0
EFAST FAST 0 VIN 0 {fast}
EECO ECO 0 VIN 0 {1-fast}
X2 VIN EAO_B VMIR VSET PB FAST 0 0 vset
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
EPOLE POLE_IN 0 LOOP1 0 1
RPOLE POLE_IN POLE 1k
CPOLE POLE 0 1p
EOUT VOUT 0 POLE 0 1

* loop 4, opened on the VB wire from ea2 to ea1
X3 VIN VREF VOUT4 VB4_A NB2 VIN 0 ECO 0 ea2
VPROBE4 VB4_B VB4_A 0 AC 0
IPROBE4 0 VB4_A 0 AC 0
X4 VIN VB4_B VMIR4 VOUT4 EAO4 NB1B 0 ea1
X5 VIN EAO4 VMIR4 VSET4 PBB FAST 0 0 vset
XM8E VA4 VSET4 VOUT4 VOUT4 sg13_hv_pmos w=2u l=0.4u ng=1
XM8F VA4 VSET4 VOUT4 VOUT4 sg13_hv_pmos w=2u l=0.4u ng=1
XM8G VA4 VSET4 VOUT4 VOUT4 sg13_hv_pmos w=2u l=0.4u ng=1
XM8H VA4 VSET4 VOUT4 VOUT4 sg13_hv_pmos w=2u l=0.4u ng=1
VSENSE4 VA4 VAQ 0
ISET4 0 LOOP14 {isink}
FLOOP14 LOOP14 0 VSENSE4 1
CLOOP14 LOOP14 0 1p
RLOOP14 LOOP14 0 1e12
EPOLE4 POLE_IN4 0 LOOP14 0 1
RPOLE4 POLE_IN4 POLE4 1k
CPOLE4 POLE4 0 1p
EOUT4 VOUT4 0 POLE4 0 1

.control
let modes = 2
let m = 0
while m < modes
  if m = 0
    alterparam inb1=1u
    alterparam ipb=1u
    alterparam inb2=1u
    alterparam isink=24u
    alterparam fast=1
    let f_loop1 = 30e6
    echo "mode = fast"
  else
    alterparam inb1=0.19u
    alterparam ipb=0.17u
    alterparam inb2=0.25u
    alterparam isink=4u
    alterparam fast=0
    let f_loop1 = 3e6
    echo "mode = eco"
  end
  reset

  * set the stand-in loop 1 to its 0 mA crossover, second pole at 1.2 times it
  op
  let gm8 = 4*@n.xm8a.nsg13_hv_pmos[gm]
  let gm8_4 = 4*@n.xm8e.nsg13_hv_pmos[gm]
  alter cloop1 c = gm8/(2*pi*f_loop1)
  alter cloop14 c = gm8_4/(2*pi*f_loop1)
  alter cpole c = 1/(2*pi*1.2*f_loop1*1e3)
  alter cpole4 c = 1/(2*pi*1.2*f_loop1*1e3)
  let vb4_mv = 1000*(v(vb4_a) - 1.2)
  let vout4_mv = 1000*(v(vout4) - 1.2)
  print vb4_mv vout4_mv

  * Tian probe: series voltage run, then shunt current run
  alter vprobe ac = 1
  alter vprobe4 ac = 1
  alter iprobe ac = 0
  alter iprobe4 ac = 0
  ac dec 40 1 1g
  let va1 = v(eao_b)
  let ia1 = -i(vprobe)
  let va4 = v(vb4_b)
  let ia4 = -i(vprobe4)
  set injection = $curplot
  alter vprobe ac = 0
  alter vprobe4 ac = 0
  alter iprobe ac = 1
  alter iprobe4 ac = 1
  ac dec 40 1 1g

  * return ratio from load and source impedances
  let zl1 = {$injection}.va1/{$injection}.ia1
  let zs1 = v(eao_b)/{$injection}.va1
  let t1 = (1/{$injection}.va1 - 1 - zs1/zl1)*zl1/(zl1 + zs1)
  let zl4 = {$injection}.va4/{$injection}.ia4
  let zs4 = v(vb4_b)/{$injection}.va4
  let t4 = (1/{$injection}.va4 - 1 - zs4/zl4)*zl4/(zl4 + zs4)
  let mag1 = db(t1)
  let ph1 = 180/pi*cph(t1)
  let mag4 = db(t4)
  let ph4 = 180/pi*cph(t4)
  meas ac f_ea1 when mag1=0 fall=1
  meas ac ph_ea1 find ph1 at=f_ea1
  meas ac f_loop4 when mag4=0 fall=1
  meas ac ph_loop4 find ph4 at=f_loop4
  let dc_ea1_db = mag1[0]
  let pm_ea1 = 180 + ph_ea1
  let dc_loop4_db = mag4[0]
  let pm_loop4 = 180 + ph_loop4
  let ratio_ea1_loop4 = f_ea1/f_loop4
  print f_ea1 pm_ea1 dc_ea1_db f_loop4 pm_loop4 dc_loop4_db ratio_ea1_loop4
  let m = m + 1
end
.endc
.end
