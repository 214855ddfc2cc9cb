molvga selfheating: CE currents and their junction temperature rise from an operating point
.include ip/molvga.sp

* PORTS
rport1 rfin 0 50
rport2 rfout 0 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc
xdut rfin rfout vcc vddd 0 iref range molvga

* The post script sums the CE currents and averages their thermal nodes, whose voltage is the
* rise above ambient in kelvin. It finds the CE devices in cells.spice by their ports.
.options savecurrents

.control
set filetype=binary
set root = "$ROOT"
.include benches/start.inc

op
write op.raw
.endc
.end
