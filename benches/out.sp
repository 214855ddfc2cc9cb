molvga out: range step of the output stage alone at 60 GHz
.include ip/molvga_bias.sp
.include ip/molvga_mn_mid.sp
.include ip/molvga_mn_out.sp

* SUPPLY THROUGH A BOND WIRE
vsupply vcc_pad 0 {vdd}
lbond_vcc vcc_pad vcc 0.5n
rbond_vcc vcc vcc_cell 0.2
* 100 uA from a source with 1 Mohm of output resistance, as a reference mirror has. An ideal source
* leaves IREF with no DC path but the helper loop, and the operating point can fail to converge.
iref vcc_pad iref 100u
riref vcc_pad iref 1meg

* RAILS AND CURRENT FROM THE BIAS CELL
xbias iref vcc_cell 0 ib_in ib_out vcb1 vhi vlo iref high_gate high_gate cascode_gate cascode_gate low_gate low_gate molvga_bias
rib_in ib_in 0 500

* SOURCE: 50 OHM THROUGH A DC BLOCK AND THE INTERSTAGE
* The interstage holds the choke that feeds the CE base.
vport source 0 dc 0 ac 1
rport source port 50
xcblock port drive cap_cmim w=36.5u l=36.5u
xmnmid drive in vcc_cell 0 bias molvga_mn_mid

* RANGE SELECTS, HIGH RANGE FIRST
vsel rsel 0 {vdd}
vselb rselb 0 0

xdut in c2 vcc_cell 0 ib_out ib_out vhi vlo rsel rselb bias molvga_out
xmnout c2 rfout vcc_cell 0 molvga_mn_out
rload rfout 0 50

.control
set root = "$ROOT"
.include benches/start.inc

op
set supply = "$&v(vcc_pad)"
ac lin 1 60e9 60e9
let high_db = db(v(rfout))
let high_rad = cph(v(rfout))
set high_db = "$&high_db"
set high_rad = "$&high_rad"
alter vsel dc = 0
alter vselb dc = $supply
ac lin 1 60e9 60e9
let step = $high_db - db(v(rfout))
let turn = ($high_rad - cph(v(rfout)))*180/pi
let phase = abs(turn - 360*floor((turn + 180)/360))
echo "step_db = $&step"
echo "phase_change_deg = $&phase"
.endc
.end
