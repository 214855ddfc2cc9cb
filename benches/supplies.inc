* SUPPLIES THROUGH BOND WIRES
vsupply vcc_pad 0 {vdd}
lbond_vcc vcc_pad vcc_wire 0.5n
rbond_vcc vcc_wire vcc 0.2
vlogic vddd_pad 0 {vddd}
lbond_vddd vddd_pad vddd_wire 0.5n
rbond_vddd vddd_wire vddd 0.2
* 100 uA from a source with 1 Mohm of output resistance, as a reference mirror has. An ideal source
* leaves IREF with no DC path but the helper loop, and the operating point can fail to converge.
iref vcc_pad iref 100u
riref vcc_pad iref 1meg

* RANGE DRIVE
vrange range_source 0 {vddd}
rrange range_source range 200

