Transconductance stage with resistive feedback between 50 ohm ports, gm 50 mS high range and 10 mS low range
.param gm=0.05 drive1=1 drive2=0

* PORTS
v1 source1 0 dc 0 ac {drive1}
r1 source1 rfin 50
v2 source2 0 dc 0 ac {drive2}
r2 source2 rfout 50

* STAGE
rin rfin 0 100
rfeedback rfin rfout 500
gstage rfout 0 rfin 0 {gm}
rload rfout 0 200

.control
set num_threads=1
ac lin 12 1g 110g
write sp_high_p1.raw v(rfin) v(rfout)
alterparam drive1=0
alterparam drive2=1
reset
ac lin 12 1g 110g
write sp_high_p2.raw v(rfin) v(rfout)

alterparam gm=0.01
reset
ac lin 12 1g 110g
write sp_low_p2.raw v(rfin) v(rfout)
alterparam drive1=1
alterparam drive2=0
reset
ac lin 12 1g 110g
write sp_low_p1.raw v(rfin) v(rfout)
.endc

.end
