molvga selfheating: CE currents and the output CE junction temperature rise from an operating point
.include ip/molvga.sp

* PORTS
rport1 rfin 0 50
rport2 rfout 0 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc

.control
op

* CE CURRENTS
let ce_out = @q.xdut.xout.xqce1.qnpn13g2[ic] + @q.xdut.xout.xqce2.qnpn13g2[ic] + @q.xdut.xout.xqce3.qnpn13g2[ic]
+ + @q.xdut.xout.xqce4.qnpn13g2[ic] + @q.xdut.xout.xqce5.qnpn13g2[ic] + @q.xdut.xout.xqce6.qnpn13g2[ic]
+ + @q.xdut.xout.xqce7.qnpn13g2[ic] + @q.xdut.xout.xqce8.qnpn13g2[ic]
let ce_in = @q.xdut.xin.xqce1.qnpn13g2[ic] + @q.xdut.xin.xqce2.qnpn13g2[ic] + @q.xdut.xin.xqce3.qnpn13g2[ic]
let ce_out_ma = ce_out*1e3
let ce_in_ma = ce_in*1e3
let supply_ma = i(lbond_vcc)*1e3

* JUNCTION TEMPERATURE RISE
* The model's thermal node sits at the rise above ambient, in volts for kelvin.
let rise_out = (v(xdut.xout.xqce1.t) + v(xdut.xout.xqce2.t) + v(xdut.xout.xqce3.t) + v(xdut.xout.xqce4.t)
+ + v(xdut.xout.xqce5.t) + v(xdut.xout.xqce6.t) + v(xdut.xout.xqce7.t) + v(xdut.xout.xqce8.t))/8
let rise_in = (v(xdut.xin.xqce1.t) + v(xdut.xin.xqce2.t) + v(xdut.xin.xqce3.t))/3
echo "ce_out_ma = $&ce_out_ma"
echo "ce_in_ma = $&ce_in_ma"
echo "supply_ma = $&supply_ma"
echo "rise_out_k = $&rise_out"
echo "rise_in_k = $&rise_in"
.endc
.end
