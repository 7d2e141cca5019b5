* sigrail DC regulation, both modes, every load
.include "../spice/sigrail.sp"
.include "fixture.sp"

vin vin 0 {vdd}
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 {vdd_ao}
xen en_drive en_mid vdd_drive 0 logic_driver
xen2 en_mid en vdd_drive 0 logic_driver
xmode mode_drive mode_mid vdd_drive 0 logic_driver
xmode2 mode_mid mode vdd_drive 0 logic_driver
vhigh mode_high 0 {vdd_ao}

xdut vin vout 0 vref vdd_ao en mode sigrail

xref gate 0 load_reference current=0
xload vout gate 0 load_sink

.control
op
let high = v(mode_high)

* fast 0
alter vmode dc = $&high
alter i.xref.iset dc = 0
op
let vout_fast_0 = v(vout)
let vg_fast_0 = v(xdut.xcore.vg)
let va_fast_0 = v(xdut.va)
let m8_margin_fast_0 = @n.xdut.xcore.xpass.xm8a.nsg13_hv_pmos[vsat]
let fold_margin_fast_0 = @n.xdut.xcore.xbuf.xmf.nsg13_hv_nmos[vsat]

* fast 1m
alter vmode dc = $&high
alter i.xref.iset dc = 1m
op
let vout_fast_1m = v(vout)
let vg_fast_1m = v(xdut.xcore.vg)
let va_fast_1m = v(xdut.va)
let m8_margin_fast_1m = @n.xdut.xcore.xpass.xm8a.nsg13_hv_pmos[vsat]
let fold_margin_fast_1m = @n.xdut.xcore.xbuf.xmf.nsg13_hv_nmos[vsat]

* fast 10m
alter vmode dc = $&high
alter i.xref.iset dc = 10m
op
let vout_fast_10m = v(vout)
let vg_fast_10m = v(xdut.xcore.vg)
let va_fast_10m = v(xdut.va)
let m8_margin_fast_10m = @n.xdut.xcore.xpass.xm8a.nsg13_hv_pmos[vsat]
let fold_margin_fast_10m = @n.xdut.xcore.xbuf.xmf.nsg13_hv_nmos[vsat]

* eco 0
alter vmode dc = 0
alter i.xref.iset dc = 0
op
let vout_eco_0 = v(vout)
let vg_eco_0 = v(xdut.xcore.vg)
let va_eco_0 = v(xdut.va)
let m8_margin_eco_0 = @n.xdut.xcore.xpass.xm8a.nsg13_hv_pmos[vsat]
let fold_margin_eco_0 = @n.xdut.xcore.xbuf.xmf.nsg13_hv_nmos[vsat]

* eco 1m
alter vmode dc = 0
alter i.xref.iset dc = 1m
op
let vout_eco_1m = v(vout)
let vg_eco_1m = v(xdut.xcore.vg)
let va_eco_1m = v(xdut.va)
let m8_margin_eco_1m = @n.xdut.xcore.xpass.xm8a.nsg13_hv_pmos[vsat]
let fold_margin_eco_1m = @n.xdut.xcore.xbuf.xmf.nsg13_hv_nmos[vsat]

* figures
let vout_err_mv = 1000*max(max(max(max(abs(vout_fast_0-1.2), abs(vout_fast_1m-1.2)), abs(vout_fast_10m-1.2)), abs(vout_eco_0-1.2)), abs(vout_eco_1m-1.2))
let loadreg_mv_per_ma = 1000*abs(vout_fast_0 - vout_fast_10m)/10
let m8_margin_min_v = min(min(min(min(m8_margin_fast_0, m8_margin_fast_1m), m8_margin_fast_10m), m8_margin_eco_0), m8_margin_eco_1m)
let fold_margin_min_v = min(min(min(min(fold_margin_fast_0, fold_margin_fast_1m), fold_margin_fast_10m), fold_margin_eco_0), fold_margin_eco_1m)
print vout_fast_0 vout_fast_1m vout_fast_10m vout_eco_0 vout_eco_1m
print vg_fast_0 vg_fast_1m vg_fast_10m vg_eco_0 vg_eco_1m
print va_fast_0 va_fast_1m va_fast_10m va_eco_0 va_eco_1m
print m8_margin_fast_0 m8_margin_fast_1m m8_margin_fast_10m m8_margin_eco_0 m8_margin_eco_1m
print fold_margin_fast_0 fold_margin_fast_1m fold_margin_fast_10m fold_margin_eco_0 fold_margin_eco_1m
print m8_margin_min_v fold_margin_min_v
print vout_err_mv loadreg_mv_per_ma
.endc
.end
