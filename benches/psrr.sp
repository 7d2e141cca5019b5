* sigrail supply rejection, fast mode
.include "../spice/sigrail.sp"
.include "fixture.sp"

.param iload=0
vin vin 0 dc {vdd} ac 1 pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 {vdd_ao}
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

* the analog regulator alone, because the controller's XSPICE gates stop ngspice's operating point
* from converging at the settled point (design notes)
xdut vin vout 0 vref vdd_ao en mode sigrail_analog

* load, mirrored from the bench current
iload_ref 0 gate dc {iload}
xref gate 0 load_reference
xload vout gate 0 load_sink

.control
op
print v(vout)
ac dec 20 1k 1g
let rejection = -db(v(vout))
let psrr_100k_db = -999
let psrr_1m_db = -999
let psrr_10m_db = -999
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_10m_db find rejection at=10meg
print psrr_100k_db psrr_1m_db psrr_10m_db
.endc
.end
