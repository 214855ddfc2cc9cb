molvga sparam: two-port S-parameters in both ranges, 1 to 110 GHz
.include ip/molvga.sp

* PORTS
vport1 source1 0 dc 0 ac 1
rport1 source1 rfin 50
vport2 source2 0 dc 0 ac 0
rport2 source2 rfout 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc

.control
set filetype=binary

* OPERATING POINT, HIGH RANGE
op
* The extracted core renumbers its devices, so each stage current is read in its collector coil,
* which carries the CE current less the CB base current in the high range.
let ce_out = -@l.xdut.xmnout.xlload.l1[i]
let ce_in = -@l.xdut.xmnmid.xlload.l1[i]
let ce_out_ma = ce_out*1e3
let ce_in_ma = ce_in*1e3
let supply_ma = i(lbond_vcc)*1e3
echo "ce_out_ma = $&ce_out_ma"
echo "ce_in_ma = $&ce_in_ma"
echo "supply_ma = $&supply_ma"

* HIGH RANGE
ac lin 219 1e9 110e9
write sp_high_p1.raw v(rfin) v(rfout)
alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 219 1e9 110e9
write sp_high_p2.raw v(rfin) v(rfout)

* LOW RANGE
alter vrange dc = 0
ac lin 219 1e9 110e9
write sp_low_p2.raw v(rfin) v(rfout)
alter vport2 acmag = 0
alter vport1 acmag = 1
ac lin 219 1e9 110e9
write sp_low_p1.raw v(rfin) v(rfout)

* Dump ripple against the output, port 1 driven, low range; point 118 is 60 GHz
let ripple = abs(v(xdut.xout.dump)/v(rfout))
let ripple60 = ripple[118]
echo "dump_ripple = $&ripple60"
.endc
.end
