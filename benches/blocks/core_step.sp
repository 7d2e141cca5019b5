* core load step and VG slew, VSET held
.param vin=1.8
.include ../../build/models/tt.inc
.include ../../spice/pass_fvf.sp
.include ../../spice/ffvf_buf.sp
.include ../../spice/rc_net.sp
.include ../../spice/core.sp
.include ../../spice/cout.sp

.param vset=0.6 inb=2u ipb=2u istep=10m tedge=10n ton=100n toff=600n fast=1
VIN vin 0 {vin}
VSET vset 0 {vset}
INB vin nb {inb}
IPB pb 0 {ipb}
XC vin vout vset va va nb pb vin fast 0 core
EFAST fast 0 vin 0 {fast} $ mode line at VIN in fast mode, at VSS in economy mode
XCOUT vout 0 cout

* load current, linear edges, read through the ammeter
VLOAD vout load 0
ILOAD load 0 pwl(0 0 {ton} 0 {ton+tedge} {istep} {toff} {istep} {toff+tedge} 0)

.option reltol=1e-4 method=gear
.control
set modes = ( fast eco )
set nbs = ( 2u 0.33u )
set pbs = ( 2u 0.32u )
set fasts = ( 1 0 )
set steps = ( 10m 1m )
set edges = ( 10n 100n )
set onsets = ( 100n 200n )
set releases = ( 600n 3.2u )
set stops = ( 1.1u 6.2u )
set maxsteps = ( 0.05n 0.2n )
let k = 1
while k le 2
  set n = "$&k"
  set mode = $modes[$n]
  set tstep = $maxsteps[$n]
  set tstop = $stops[$n]
  echo "running $mode"
  alterparam inb = $nbs[$n]
  alterparam ipb = $pbs[$n]
  alterparam fast = $fasts[$n]
  alterparam istep = $steps[$n]
  alterparam tedge = $edges[$n]
  alterparam ton = $onsets[$n]
  alterparam toff = $releases[$n]
  alterparam vset = 0.6
  reset
  let ton = $onsets[$n]
  let toff = $releases[$n]
  let tstop = $stops[$n]
  let istep = $steps[$n]

  * fail values, kept where a measure finds no event
  let vsetx = -1
  let v0 = 99
  let vmin = -99
  let vmax = 99
  let dvg_min = 0
  let dvg_max = 0
  let t_dip = -1
  let ipd_max = 0
  let t10 = -1
  let t90 = -1

  * find VSET for VOUT = 1.20 V at 0 mA
  dc vset 0.05 1 0.005
  meas dc vsetx find v(vset) when v(vout)=1.2
  set vset_text = "$&vsetx"
  if vsetx lt 0
    echo "VSET search found no 1.20 V point in $mode mode"
  else
    alterparam vset = $&vsetx
    reset

    * step out and back
    save v(vout) v(xc.vg) i(vload) @n.xc.xbuf.xmpd.nsg13_hv_nmos[ids] @n.xc.xbuf.xmpd2.nsg13_hv_nmos[ids]
    tran $tstep $tstop 0 $tstep
    let t_before = ton - 20n
    let t_end = tstop
    meas tran v0 avg v(vout) from=t_before to=ton
    meas tran vmin min v(vout) from=ton to=toff
    meas tran vmax max v(vout) from=toff to=t_end

    * VG slew both ways
    let dvg = deriv(v(xc.vg))
    meas tran dvg_min min dvg from=ton to=toff
    meas tran dvg_max max dvg from=toff to=t_end

    * pull-down current within 1 ns of a 30 mV dip
    let ipd = @n.xc.xbuf.xmpd.nsg13_hv_nmos[ids] + @n.xc.xbuf.xmpd2.nsg13_hv_nmos[ids]
    let vdip = v0 - 0.03
    meas tran t_dip when v(vout)=vdip fall=1 td=ton
    if t_dip gt 0
      let t_window = t_dip + 1n
      meas tran ipd_max max ipd from=t_dip to=t_window
    else
      echo "VOUT never dipped 30 mV in $mode mode"
    end

    * load current 10 to 90%
    let level_10 = 0.1*istep
    let level_90 = 0.9*istep
    meas tran t10 when i(vload)=level_10 rise=1 td=ton
    meas tran t90 when i(vload)=level_90 rise=1 td=ton
  end

  let undershoot_mv = 1000*(v0 - vmin)
  let overshoot_mv = 1000*(vmax - v0)
  let slew_down = -1e-6*dvg_min
  let slew_up = 1e-6*dvg_max
  let pulldown_ma = 1e3*ipd_max
  let load_rise_ns = 999
  if t10 gt 0 and t90 gt t10
    let load_rise_ns = 1e9*(t90 - t10)
  end
  echo "vset_{$mode}_v = $vset_text"
  echo "undershoot_{$mode}_mv = $&undershoot_mv"
  echo "overshoot_{$mode}_mv = $&overshoot_mv"
  echo "vg_slew_down_{$mode}_mv_per_ns = $&slew_down"
  echo "vg_slew_up_{$mode}_mv_per_ns = $&slew_up"
  echo "pulldown_1ns_{$mode}_ma = $&pulldown_ma"
  echo "load_rise_{$mode}_ns = $&load_rise_ns"
  destroy all
  let k = k + 1
end
.endc
.end
