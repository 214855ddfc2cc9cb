* PORTS
* The amplifier is opened between the input stage and the interstage. Each half sits between two
* 50 ohm ports. Both ports at c1 are AC coupled: the interstage feeds its own side, and the model's
* collector feed holds the input stage's side at its DC voltage.
vport_in port_in 0 dc 0 ac 0
rport_in port_in rfin_port 50 noisy=0
vport_load port_load 0 dc 0 ac 0
rport_load port_load load 50 noisy=0
cport_load load c1_load 1n
vport_drive port_drive 0 dc 0 ac 1
rport_drive port_drive drive 50 noisy=0
cport_drive drive c1_port 1n
vport_out port_out 0 dc 0 ac 0
rport_out port_out rfout 50 noisy=0

.control
set num_threads=1
set filetype=binary

* LOW RANGE, OUTPUT HALF DRIVEN FROM EITHER END
alter vrange dc = 0
ac lin 9 56e9 64e9
write blocks_low_drive.raw v(rfin) v(b1) v(c1_load) v(c1) v(b2) v(c2) v(rfout) i(vsense_rfin) i(vsense_b1) i(vsense_c1_load) i(vsense_c1) i(vsense_b2) i(vsense_c2) i(vsense_rfout)
alter vport_drive acmag = 0
alter vport_out acmag = 1
ac lin 9 56e9 64e9
write blocks_low_out.raw v(rfin) v(b1) v(c1_load) v(c1) v(b2) v(c2) v(rfout) i(vsense_rfin) i(vsense_b1) i(vsense_c1_load) i(vsense_c1) i(vsense_b2) i(vsense_c2) i(vsense_rfout)
.endc
