Resistive pi pads whose last analysis is aborted, so that the low range's port 1 file repeats its port 2 run
.param shunt=96.25 series=71.15 drive1=1 drive2=0

* PORTS
v1 source1 0 dc 0 ac {drive1}
r1 source1 rfin 50
v2 source2 0 dc 0 ac {drive2}
r2 source2 rfout 50

* PAD
rin rfin 0 {shunt}
rthrough rfin rfout {series}
rout rfout 0 {shunt}

.control
set num_threads=1
ac lin 200 1g 110g
write sp_high_p1.raw v(rfin) v(rfout)
alterparam drive1=0
alterparam drive2=1
reset
ac lin 200 1g 110g
write sp_high_p2.raw v(rfin) v(rfout)

alterparam shunt=61.11
alterparam series=247.5
reset
ac lin 200 1g 110g
write sp_low_p2.raw v(rfin) v(rfout)

* A sweep from 0 Hz is refused, which aborts the analysis as a failed operating point would
alterparam drive1=1
alterparam drive2=0
reset
ac dec 20 0 110g
write sp_low_p1.raw v(rfin) v(rfout)
.endc

.end
