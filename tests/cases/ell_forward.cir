Series 50 ohm then shunt 50 ohm between 50 ohm ports, written as the high range
.param drive1=1 drive2=0

* PORTS
v1 source1 0 dc 0 ac {drive1}
r1 source1 rfin 50
v2 source2 0 dc 0 ac {drive2}
r2 source2 rfout 50

* SERIES THEN SHUNT
rseries rfin rfout 50
rshunt rfout 0 50

.control
set num_threads=1
ac lin 12 1g 110g
write sp_high_p1.raw v(rfin) v(rfout)
alterparam drive1=0
alterparam drive2=1
reset
ac lin 12 1g 110g
write sp_high_p2.raw v(rfin) v(rfout)
.endc

.end
