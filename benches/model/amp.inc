* PORTS
vport_in port_in 0 dc 0 ac 1
rport_in port_in rfin 50
rport_out rfout 0 50

xdut rfin rfout vcc vddd 0 iref range molvga

.control
set num_threads=1
set filetype=binary

* EACH RANGE
* The operating point of each range starts the block runs in that range, whose netlists differ
* from this one only at the ports.
op
write amp_op_high.raw
ac lin 9 56e9 64e9
write amp_high.raw v(rfin) v(rfout)
alter vrange dc = 0
op
write amp_op_low.raw
ac lin 9 56e9 64e9
write amp_low.raw v(rfin) v(rfout)
.endc
