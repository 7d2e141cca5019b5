* ffvf_buf gate impedance on the pass gate
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/core.sp

.param vin=1.8 iload=0 inb=2u ipb=2u vset=0.6
VIN vin 0 {vin}
VSET vset 0 {vset}
INB vin nb {inb}
IPB pb 0 {ipb}
XC vin vout vset va_p va_b nb pb vin 0 core
COUT vout 0 100p
ILOAD vout 0 {iload}

* loop 1 closed at DC only, M8 current shunted to ground at AC
LBRK va_p va_b 1
CBRK va_p 0 1u
IG 0 xc.vg dc 0 ac 1

.option reltol=1e-4
.control
set names = ( fast_10ma fast_0ma eco_1ma eco_0ma )
set loads = ( 10m 0 1m 0 )
set nbs = ( 2u 2u 0.33u 0.33u )
set pbs = ( 2u 2u 0.16u 0.16u )
let i = 1
while i le 4
  set k = "$&i"
  set case = $names[$k]
  echo "running $case"
  alterparam iload = $loads[$k]
  alterparam inb = $nbs[$k]
  alterparam ipb = $pbs[$k]
  alterparam vset = 0.6
  reset

  * find VSET for VOUT = 1.2 V
  dc vset 0.2 0.9 0.005
  meas dc vsetx find v(vset) when v(vout)=1.2
  alterparam vset = $&vsetx
  reset

  * peak above 10 MHz
  * Start the search above the C_S corner, because below it the gate impedance rises again as the local loop opens.
  ac dec 40 1e5 1e10
  let zm = mag(v(xc.vg))
  let zhigh = zm*(frequency ge 1e7)
  let zpk = vecmax(zhigh)
  let fpk = vecmax(real(frequency)*(zhigh ge zpk))
  let fpkm = fpk/1e6
  echo "zg_peak_mhz_{$case} = $&fpkm"
  echo "zg_peak_ohm_{$case} = $&zpk"
  destroy all
  let i = i + 1
end
.endc
.end
