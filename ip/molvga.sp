.subckt molvga RFIN RFOUT VCC VDDD GND IREF RANGE
xbias IREF VCC GND ib_in ib_out ib_out_sense vcb1 vhi vlo molvga_bias
xrange RANGE VDDD VCC GND rsel rselb molvga_range
xmnin RFIN b1 GND molvga_mn_in
xin b1 c1 VCC GND ib_in vcb1 molvga_in
xmnmid c1 b2 VCC GND molvga_mn_mid
xout b2 c2 VCC GND ib_out ib_out_sense vhi vlo rsel rselb molvga_out
xmnout c2 RFOUT VCC GND molvga_mn_out
.ends molvga
