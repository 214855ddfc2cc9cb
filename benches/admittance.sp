molvga admittance: admittance looking into OUT of molvga_out in both ranges at 60 GHz
.include ip/molvga_bias.sp
.include ip/molvga_out.sp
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

* SOURCE: 50 OHM THROUGH A DC BLOCK, NO DRIVE AND THE INTERSTAGE
* The interstage holds the choke that feeds the CE base.
vport source 0 dc 0 ac 0
rport source port 50
xcblock port drive cap_cmim w=36.5u l=36.5u
xmnmid drive in vcc_cell 0 bias molvga_mn_mid

* RANGE SELECTS, HIGH RANGE FIRST
vsel rsel 0 {vdd}
vselb rselb 0 0

* OUTPUT COIL CELL AND LOAD
* The test current enters the joint; vout_probe carries what flows into OUT alone.
xdut in out vcc_cell 0 ib_out ib_out vhi vlo rsel rselb bias molvga_out
vout_probe joint out dc 0
xmnout joint rfout vcc_cell 0 molvga_mn_out
rload rfout 0 50
itest 0 joint dc 0 ac 1

.control
set root = "$ROOT"
.include benches/start.inc

op
set supply = "$&v(vcc_pad)"

* HIGH RANGE
ac lin 1 60e9 60e9
let y_out = i(vout_probe)/v(out)
let y_load = (1 - i(vout_probe))/v(joint)
let high_g_ms = real(y_out)*1e3
let high_b_ms = imag(y_out)*1e3
let load_g_ms = real(y_load)*1e3
let load_b_ms = imag(y_load)*1e3
echo "out_high_g_ms = $&high_g_ms"
echo "out_high_b_ms = $&high_b_ms"
echo "load_g_ms = $&load_g_ms"
echo "load_b_ms = $&load_b_ms"

* LOW RANGE
alter vsel dc = 0
alter vselb dc = $supply
ac lin 1 60e9 60e9
let y_out = i(vout_probe)/v(out)
let low_g_ms = real(y_out)*1e3
let low_b_ms = imag(y_out)*1e3
echo "out_low_g_ms = $&low_g_ms"
echo "out_low_b_ms = $&low_b_ms"
.endc
.end
