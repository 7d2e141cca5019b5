* sigrail core opened at VD

* VD_O carries the folding node's drains and VD_I everything that VD drives, so a probe between them
* opens the buffer loop. Sign-off's AC runs rebuild this cell from the extracted core's netlist.
.subckt core_open VIN VOUT VSET VA_P VA_B NB PB EN_H FAST VSS VD_O VD_I
XPASS VIN VOUT VSET VA_P VG IREP EN_H VSS pass_fvf
XBUF VIN VOUT VA_B VG VD_O VD_I IREP NB PB EN_H FAST VSS ffvf_buf
XZC VD_I VSS rc_net
.ends core_open
