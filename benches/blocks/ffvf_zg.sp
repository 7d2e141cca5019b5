* ffvf_buf gate impedance on the pass gate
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

* loop 1 closed at DC only, M8 current shunted to ground at AC
LBRK va_p va_b 1
CBRK va_p 0 1u
IG 0 xc.vg dc 0 ac 1

.option reltol=1e-4
.control
set names = ( fast_10ma fast_0ma eco_1ma eco_0ma )
set loads = ( 10m 0 1m 0 )
set nbs = ( 2u 2u 0.33u 0.33u )
set pbs = ( 2u 2u 0.32u 0.32u )
set fasts = ( 1 1 0 0 )
let i = 1
while i le 4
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
  let fpkm = 0
  let zpk = 0
  let fresm = 0
  let zres = 0

  * find VSET for VOUT = 1.2 V
  dc vset 0.05 1 0.005
  meas dc vsetx find v(vset) when v(vout)=1.2
  if vsetx lt 0
    echo "VSET search found no 1.20 V point for $case"
  else
    alterparam vset = $&vsetx
    reset

    * highest peak from 10 kHz
    ac dec 40 1e4 1e10
    let zm = mag(v(xc.vg))
    let f = real(frequency)
    let zpk = vecmax(zm)
    let fpkm = vecmax(f*(zm ge zpk))/1e6
    if zm[0] ge zpk
      echo "gate impedance of $case peaks at or below 10 kHz"
    end

    * highest-frequency local peak, the VG resonance where it shows
    let n = length(zm)
    let j = 1
    while j lt n - 1
      if zm[j] gt zm[j-1] and zm[j] ge zm[j+1]
        let fresm = f[j]/1e6
        let zres = zm[j]
      end
      let j = j + 1
    end
  end

  echo "zg_peak_mhz_{$case} = $&fpkm"
  echo "zg_peak_ohm_{$case} = $&zpk"
  echo "zg_last_peak_mhz_{$case} = $&fresm"
  echo "zg_last_peak_ohm_{$case} = $&zres"
  destroy all
  let i = i + 1
end
.endc
.end
