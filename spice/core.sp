* sigrail regulator core
.subckt core VIN VOUT VSET VA_P VA_B NB PB EN_H FAST VSS
XPASS VIN VOUT VSET VA_P VG IREP EN_H VSS pass_fvf
XBUF VIN VOUT VA_B VG VD VD IREP NB PB EN_H FAST VSS ffvf_buf
XZC VD VSS rc_net
.ends core
