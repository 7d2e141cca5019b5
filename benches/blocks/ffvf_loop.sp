* ffvf_buf local loop gain, Tian probe at VD
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/cout.sp

.param iload=0 inb=2u ipb=2u vset=0.6 fast=1
VIN vin 0 {vin}
VSET vset 0 {vset}
INB vin nb {inb}
IPB pb 0 {ipb}
XCOUT vout 0 cout
ILOAD vout 0 {iload}

* core wiring with VD split at the buffer
XPASS vin vout vset va vg irep vin 0 pass_fvf
XBUF vin vout va vg vd_o vd_i irep nb pb vin fast 0 ffvf_buf
EFAST fast 0 vin 0 {fast} $ mode line at VIN in fast mode, at VSS in economy mode
XZC vd_o 0 rc_net

* Tian probe, series voltage then shunt current
* Loop 1 also closes through VD, so this return ratio holds loop 1 and the sense loop in parallel, as the stability deck sees them.
VT vd_i vd_o dc 0 ac 0
IT 0 vd_i dc 0 ac 0

.option reltol=1e-4
.control
set names = ( fast_0ma fast_1ma fast_10ma eco_0ma eco_1ma )
set loads = ( 0 1m 10m 0 1m )
set nbs = ( 2u 2u 2u 0.33u 0.33u )
set pbs = ( 2u 2u 2u 0.32u 0.32u )
set fasts = ( 1 1 1 0 0 )
let i = 1
while i le 5
  set k = "$&i"
  set case = $names[$k]
  echo "running $case"
  alterparam iload = $loads[$k]
  alterparam inb = $nbs[$k]
  alterparam ipb = $pbs[$k]
  alterparam fast = $fasts[$k]
  alterparam vset = 0.6
  reset

  * fail values, kept where a measure finds no event
  let vsetx = -1
  let dcgain = -999
  let fc = 0
  let phc = 0
  set ibuf_text = -1

  * find VSET for VOUT = 1.2 V
  dc vset 0.05 1 0.005
  meas dc vsetx find v(vset) when v(vout)=1.2
  if vsetx lt 0
    echo "VSET search found no 1.20 V point for $case"
  else
    alterparam vset = $&vsetx
    reset

    * buffer supply current
    op
    let ibuf = (-i(vin) - @n.xpass.xmp.nsg13_hv_pmos[ids] - @n.xpass.xmrep.nsg13_hv_pmos[ids])*1e6
    set ibuf_text = "$&ibuf"

    * probe runs
    alter vt acmag=1
    alter it acmag=0
    ac dec 40 1e4 1e10
    set voltplot = $curplot
    alter vt acmag=0
    alter it acmag=1
    ac dec 40 1e4 1e10
    let tv = -{$voltplot}.v(vd_o)/{$voltplot}.v(vd_i)
    let ti = i(vt)/(1-i(vt))
    let tt = (tv*ti-1)/(tv+ti+2)
    let tdb = db(tt)

    * continuous phase, wrapped only at the crossover
    let tph = 180/pi*cph(tt)
    meas ac dcgain find tdb at=1e4
    meas ac fc when tdb=0 fall=last
    if fc gt 0
      meas ac phc find tph at=fc
    else
      echo "buffer loop gain never crosses 0 dB for $case"
    end
  end

  let fcm = fc/1e6
  let phw = phc - 360*floor((phc + 180)/360)
  let pm = 180 - abs(phw)
  if fc le 0
    let pm = -180
  end
  echo "ibuf_{$case}_ua = $ibuf_text"
  echo "buffer_dc_{$case}_db = $&dcgain"
  echo "buffer_fc_{$case}_mhz = $&fcm"
  echo "buffer_pm_{$case}_deg = $&pm"
  destroy all
  let i = i + 1
end
.endc
.end
