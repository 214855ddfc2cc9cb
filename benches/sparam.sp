molvga sparam: two-port S-parameters in both ranges, 1 to 110 GHz
.include ip/molvga.sp

* PORTS
vport1 source1 0 dc 0 ac 1
rport1 source1 rfin 50
vport2 source2 0 dc 0 ac 0
rport2 source2 rfout 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc
xdut rfin rfout vcc vddd 0 iref range molvga

* Device currents are kept in the operating point for the post script, and in every AC plot too,
* since a save list cannot leave them out.
.options savecurrents

.control
set filetype=binary
set root = "$ROOT"
.include benches/start.inc

* OPERATING POINT, HIGH RANGE
* The post script sums the CE currents from this plot. It finds the CE devices in cells.spice by
* their ports, since extraction renumbers the devices of a drawn cell.
op
write sp_op.raw

* HIGH RANGE
ac lin 219 1e9 110e9
write sp_high_p1.raw v(rfin) v(rfout)
alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 219 1e9 110e9
write sp_high_p2.raw v(rfin) v(rfout)

* LOW RANGE
* The low range starts from a power-up of its own, and its copy of the deck starts in the high
* range with port 1 driven.
source power.sp
alter vrange dc = 0
.include benches/start.inc
alter vrange dc = 0
ac lin 219 1e9 110e9
write sp_low_p1.raw v(rfin) v(rfout)

* Dump ripple against the output, port 1 driven; point 118 is 60 GHz
let ripple = abs(v(xdut.xout.dump)/v(rfout))
let ripple60 = ripple[118]
echo "dump_ripple = $&ripple60"

alter vport1 acmag = 0
alter vport2 acmag = 1
ac lin 219 1e9 110e9
write sp_low_p2.raw v(rfin) v(rfout)

.endc
.end
