* sigrail loop stability, economy mode, Tian probes
.include "stb_open.inc"
.include "fixture.sp"

.param iload=0
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 0
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode sigrail_open

xref gate 0 load_reference current={iload}
xload vout gate 0 load_sink

.control
op
let vout_v = v(vout)
let vg_v = v(xdut.vg)
let va_v = v(xdut.va_pass)
let vset_v = v(xdut.vset)
let vmir_v = v(xdut.vmir)
let vb_v = v(xdut.vb)
print vout_v vg_v va_v vset_v vmir_v vb_v
foreach probe loop1 loop2 loop3 loop4 ea1 buffer
  alter v.xdut.vprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_1.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter v.xdut.vprobe_$probe acmag = 0
  alter i.xdut.iprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_2.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter i.xdut.iprobe_$probe acmag = 0
end
.endc
.end
