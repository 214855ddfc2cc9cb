.subckt molvga RFIN RFOUT VCC VDDD GND IREF RANGE
xbias IREF VCC GND ib_in ib_out vcb1 vhi vlo IREF high_gate high_gate cascode_gate cascode_gate low_gate low_gate molvga_bias
xrange RANGE VDDD VCC GND rsel rselb molvga_range
xmnin RFIN b1 GND bias_in molvga_mn_in
xin b1 c1 VCC GND ib_in ib_in vcb1 bias_in molvga_in
xmnmid c1 b2 VCC GND bias_out molvga_mn_mid
xout b2 c2 VCC GND ib_out ib_out vhi vlo rsel rselb bias_out molvga_out
xmnout c2 RFOUT VCC GND molvga_mn_out
.ends molvga
