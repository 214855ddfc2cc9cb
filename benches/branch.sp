molvga branch: step and phase with unequal collector-tree branches
.include ip/molvga.sp

vport1 source1 0 dc 0 ac 1
rport1 source1 rfin 50
rport2 rfout 0 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc

.control
* BRANCH SKEW
* The fixed pairs sit at the centre of the row, so a drawn tree gives them the shortest branches.
* They are set 2 pH short and the outer pairs 2 pH long of the 10 pH estimate.
alter @l.xdut.xout.lbranch4[inductance] = 8p
alter @l.xdut.xout.lbranch5[inductance] = 8p
alter @l.xdut.xout.lbranch1[inductance] = 12p
alter @l.xdut.xout.lbranch2[inductance] = 12p
alter @l.xdut.xout.lbranch3[inductance] = 12p
alter @l.xdut.xout.lbranch6[inductance] = 12p
alter @l.xdut.xout.lbranch7[inductance] = 12p
alter @l.xdut.xout.lbranch8[inductance] = 12p

ac lin 1 60e9 60e9
let high_db = db(v(rfout))
let high_deg = 180/pi*cph(v(rfout))
set high_db = "$&high_db"
set high_deg = "$&high_deg"

alter vrange dc = 0
ac lin 1 60e9 60e9
let step = $high_db - db(v(rfout))
let turn = $high_deg - 180/pi*cph(v(rfout))
let phase = abs(turn - 360*floor((turn + 180)/360))
echo "branch_step_db = $&step"
echo "branch_phase_deg = $&phase"
.endc
.end
