* sigrail operating point from scratch
.include "../spice/sigrail.sp"
.include "fixture.sp"

.param fast=1 iload=0
* Raise the iteration limit, because the kit's MOS model has no Newton step limiting.
* Even a lone diode fed from a current source can take 30 to 170 iterations from zero.
.option gminsteps=0 srcsteps=0 itl1=500

* supplies at their final level with no ramp, enable high
vin vin 0 dc {vdd}
vao vdd_ao 0 dc {vdd_ao}
vdrv vdd_drive 0 dc {vdd_ao}
vrefs vref_source 0 dc 1.2
rref vref_source vref 10k
ven en_drive 0 dc {vdd_ao}
vmode mode_drive 0 dc {fast*vdd_ao}
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

* the analog regulator alone: the controller's XSPICE gates would decide the operating point's
* first Newton step before the enables are known (design notes)
xdut vin vout 0 vref vdd_ao en mode sigrail_analog
iset 0 gate dc {iload}
xref gate 0 load_reference
xload vout gate 0 load_sink

.control
* Newton from the initial guess alone: no gmin or source stepping and no transient fallback.
* A step size of zero deselects the transient operating point of ngspice.
optran 1 0 0 0 1u 0

* A failed op leaves an empty plot, so the assignment below fails and the fail values stay.
let op_vout_v = -1
let op_converged = 0
op
let op_vout_v = v(vout)
if op_vout_v gt 1.15 and op_vout_v lt 1.25
  let op_converged = 1
end
echo "op_vout_v = $&op_vout_v"
echo "op_converged = $&op_converged"
.endc
.end
