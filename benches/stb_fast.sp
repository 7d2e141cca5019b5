* sigrail loop stability, fast mode, Tian probes
.include "stb_open.inc"
.include "fixture.sp"

.param iload=0
vin vin 0 dc {vdd} pwl(0 0 0.5u {vdd})
vao vdd_ao 0 {vdd_ao}
vdrv vdd_drive 0 {vdd_ao}
vrefs vref_source 0 1.2
rref vref_source vref 10k

ven en_drive 0 {vdd_ao}
vmode mode_drive 0 {vdd_ao}
xen en_drive en vdd_drive 0 logic_driver
xmode mode_drive mode vdd_drive 0 logic_driver

xdut vin vout 0 vref vdd_ao en mode sigrail_open

* load, mirrored from the bench current
iload_ref 0 gate dc {iload}
xref gate 0 load_reference
xload vout gate 0 load_sink

.control
* operating point
op
let vout_v = v(vout)
let vg_v = v(xdut.xcore.vg)
let va_v = v(xdut.va_pass)
let vset_v = v(xdut.vset)
let vmir_v = v(xdut.vmir)
let vb_v = v(xdut.vb)
print vout_v vg_v va_v vset_v vmir_v vb_v

* every other loop closed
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

* loop 1 with VSET held
alter l.xdut.xhold_vset.lhold = 1e6
alter c.xdut.xhold_vset.chold = 1
foreach probe loop1
  alter v.xdut.vprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_1.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter v.xdut.vprobe_$probe acmag = 0
  alter i.xdut.iprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_2.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter i.xdut.iprobe_$probe acmag = 0
end
alter l.xdut.xhold_vset.lhold = 1e-12
alter c.xdut.xhold_vset.chold = 1e-18

* loop 2 with loops 3 and 4 held
alter l.xdut.xhold_loop3.lhold = 1e6
alter c.xdut.xhold_loop3.chold = 1
alter l.xdut.xhold_loop4.lhold = 1e6
alter c.xdut.xhold_loop4.chold = 1
foreach probe loop2
  alter v.xdut.vprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_1.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter v.xdut.vprobe_$probe acmag = 0
  alter i.xdut.iprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_2.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter i.xdut.iprobe_$probe acmag = 0
end
alter l.xdut.xhold_loop3.lhold = 1e-12
alter c.xdut.xhold_loop3.chold = 1e-18

* loop 3 with loop 4 held
foreach probe loop3
  alter v.xdut.vprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_1.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter v.xdut.vprobe_$probe acmag = 0
  alter i.xdut.iprobe_$probe acmag = 1
  ac dec 40 10 10g
  wrdata stb_{$probe}_held_2.txt v(xdut.probe_$probe) i(v.xdut.vprobe_$probe)
  alter i.xdut.iprobe_$probe acmag = 0
end
alter l.xdut.xhold_loop4.lhold = 1e-12
alter c.xdut.xhold_loop4.chold = 1e-18
.endc
.end
