* core loop 1 open-loop gain, Tian probe at VA
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/core.sp
.include ../../spice/cout.sp

.param iload=0 inb=2u ipb=2u vset=0.6 fast=1
VIN vin 0 {vin}
VSET vset 0 {vset}
INB vin nb {inb}
IPB pb 0 {ipb}
XC vin vout vset va_p va_b nb pb vin fast 0 core
EFAST fast 0 vin 0 {fast} $ mode line at VIN in fast mode, at VSS in economy mode
XCOUT vout 0 cout
ILOAD vout 0 {iload}

* Tian probe, series voltage then shunt current
VT va_b va_p dc 0 ac 0
IT 0 va_b dc 0 ac 0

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
  set vset_text = -1
  set vg_text = -1
  set va_text = -1
  set vd_text = -1
  set im8_text = -1

  * find VSET for VOUT = 1.2 V
  dc vset 0.05 1 0.005
  meas dc vsetx find v(vset) when v(vout)=1.2
  if vsetx lt 0
    echo "VSET search found no 1.20 V point for $case"
  else
    alterparam vset = $&vsetx
    reset
    op
    let im8 = -i(vt)*1e6
    set vset_text = "$&v(vset)"
    set vg_text = "$&v(xc.vg)"
    set va_text = "$&v(va_p)"
    set vd_text = "$&v(xc.vd)"
    set im8_text = "$&im8"

    * probe runs
    alter vt acmag=1
    alter it acmag=0
    ac dec 40 1e4 1e10
    set voltplot = $curplot
    alter vt acmag=0
    alter it acmag=1
    ac dec 40 1e4 1e10
    let tv = -{$voltplot}.v(va_p)/{$voltplot}.v(va_b)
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
      echo "loop 1 gain never crosses 0 dB for $case"
    end
  end

  let fcm = fc/1e6
  let phw = phc - 360*floor((phc + 180)/360)
  let pm = 180 - abs(phw)
  if fc le 0
    let pm = -180
  end
  echo "vset_{$case}_v = $vset_text"
  echo "vg_{$case}_v = $vg_text"
  echo "va_{$case}_v = $va_text"
  echo "vd_{$case}_v = $vd_text"
  echo "im8_{$case}_ua = $im8_text"
  echo "loop1_dc_{$case}_db = $&dcgain"
  echo "loop1_fc_{$case}_mhz = $&fcm"
  echo "loop1_pm_{$case}_deg = $&pm"
  destroy all
  let i = i + 1
end
.endc
.end
