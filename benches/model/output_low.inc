* PORTS
* The output half alone is driven, from the 50 ohm port at c1 and from RFOUT.
vport_in port_in 0 dc 0 ac 0
rport_in port_in rfin_port 50 noisy=0
rport_load load 0 50 noisy=0
cport_load load c1_load 1n
vport_drive port_drive 0 dc 0 ac 1
rport_drive port_drive drive 50 noisy=0
cport_drive drive c1_port 1n
vport_out port_out 0 dc 0 ac 0
rport_out port_out rfout 50 noisy=0

.control
set num_threads=1
set filetype=binary

* LOW RANGE
alter vrange dc = 0
ac lin 9 56e9 64e9
write output_low_drive.raw v(c1) v(b2) v(c2) v(rfout) i(vsense_c1) i(vsense_b2) i(vsense_c2) i(vsense_rfout)
alter vport_drive acmag = 0
alter vport_out acmag = 1
ac lin 9 56e9 64e9
write output_low_out.raw v(c1) v(b2) v(c2) v(rfout) i(vsense_c1) i(vsense_b2) i(vsense_c2) i(vsense_rfout)
.endc
