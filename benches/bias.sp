molvga_bias testbench

* SUPPLY
* The bench starts powered. An operating point at zero supply holds every junction at zero bias,
* where the self-heated npn13G2 returns NaN, and ngspice then fails to find it at some points.
vsupply supply 0 {vdd}
lwire supply wire 0.5n
rwire wire vcc 0.2
vicc vcc vcc_dut 0
vicc_compliance vcc vcc_compliance 0
* 100 uA from a source with 1 Mohm of output resistance, as a reference mirror has. An ideal source
* leaves IREF with no DC path but the helper loop, and the operating point can fail to converge.
iref supply iref_dut 100u
riref supply iref_dut 1meg
iref_compliance supply iref_compliance 100u
riref_compliance supply iref_compliance 1meg

* CELL WITH STAGE LOADS
xdut iref_dut vcc_dut 0 ib_in_dut ib_out_dut vcb1 vhi vlo iref_dut high_gate high_gate cascode_gate cascode_gate low_gate low_gate molvga_bias
vib_in ib_in_dut ib_in_reference 0
xq_reference_in1 ib_in_reference ib_in_reference 0 0 npn13G2 Nx=1
xq_reference_in2 ib_in_reference ib_in_reference 0 0 npn13G2 Nx=1
vib_out ib_out_dut ib_out_reference 0
xq_reference_out1 ib_out_reference ib_out_reference 0 0 npn13G2 Nx=1
xq_reference_out2 ib_out_reference ib_out_reference 0 0 npn13G2 Nx=1

* Rail loads step at 7.5 us to give the DC output resistance
ihi vhi 0 pwl(0 150u 7.5u 150u 7.51u 0)
icb vcb1 0 pwl(0 60u 7.5u 60u 7.51u 0)
ilo vlo 0 pwl(0 0 7.5u 0 7.51u 20u)

* CB EMITTER NODE
evhi vhi_copy 0 vhi 0 1
xq_emitter vcc vhi_copy emitter_node 0 npn13G2 Nx=1
iemitter emitter_node 0 0.75m

* COMPLIANCE
xcompliance iref_compliance vcc_compliance 0 ib_in_compliance ib_out_compliance vcb1_compliance vhi_compliance vlo_compliance
+ iref_compliance high_gate_compliance high_gate_compliance cascode_gate_compliance cascode_gate_compliance low_gate_compliance low_gate_compliance molvga_bias
vcompliance_in ib_in_compliance 0 pwl(0 1.3 6u 1.3 6.05u 1.8 8u 1.8 8.05u {vdd-0.35})
vcompliance_out ib_out_compliance 0 pwl(0 1.3 6u 1.3 6.05u 1.8 8u 1.8 8.05u {vdd-0.35})

.control
save v(vcc_dut) v(iref_dut) v(vhi) v(vlo) v(vcb1) v(emitter_node) i(vicc) i(vib_in) i(vib_out) i(vcompliance_in) i(vcompliance_out)
+ v(xdut.master_collector) v(xdut.master_base) v(xdut.master_emitter1) v(xdut.source_collector) v(xdut.source_emitter1)
+ v(xdut.high_replica) v(xdut.sink_high_emitter) v(xdut.cascode_replica) v(xdut.sink_cascode_emitter)
+ v(xdut.low_replica) v(xdut.sink_low_emitter) v(xdut.low_collector)
tran 2n 10u

* LOADED, 1.3 V COMPLIANCE
meas tran vcc_loaded avg v(vcc_dut) from=5u to=6u
meas tran iref_loaded avg v(iref_dut) from=5u to=6u
meas tran vhi_loaded avg v(vhi) from=5u to=6u
meas tran vlo_loaded avg v(vlo) from=5u to=6u
meas tran vcb1_loaded avg v(vcb1) from=5u to=6u
meas tran emitter_loaded avg v(emitter_node) from=5u to=6u
meas tran icc_loaded avg i(vicc) from=5u to=6u
meas tran ib_in_loaded avg i(vib_in) from=5u to=6u
meas tran ib_out_loaded avg i(vib_out) from=5u to=6u
meas tran in_low avg i(vcompliance_in) from=5u to=6u
meas tran out_low avg i(vcompliance_out) from=5u to=6u

* 1.8 V COMPLIANCE
meas tran in_middle avg i(vcompliance_in) from=7u to=8u
meas tran out_middle avg i(vcompliance_out) from=7u to=8u

* UNLOADED, COMPLIANCE 0.35 V BELOW VCC
meas tran vhi_unloaded avg v(vhi) from=9u to=10u
meas tran vlo_unloaded avg v(vlo) from=9u to=10u
meas tran vcb1_unloaded avg v(vcb1) from=9u to=10u
meas tran in_high avg i(vcompliance_in) from=9u to=10u
meas tran out_high avg i(vcompliance_out) from=9u to=10u

* HBT COLLECTOR-EMITTER VOLTAGES
let vce_master = v(xdut.master_collector) - v(xdut.master_emitter1)
let vce_source = v(xdut.source_collector) - v(xdut.source_emitter1)
let vce_sink_high = v(xdut.high_replica) - v(xdut.sink_high_emitter)
let vce_sink_cascode = v(xdut.cascode_replica) - v(xdut.sink_cascode_emitter)
let vce_sink_low = v(xdut.low_replica) - v(xdut.sink_low_emitter)
let vce_replica_high = v(vcc_dut) - v(xdut.high_replica)
let vce_replica_cascode = v(vcc_dut) - v(xdut.cascode_replica)
let vce_replica_low = v(xdut.low_collector) - v(xdut.low_replica)
meas tran master_loaded avg vce_master from=5u to=6u
meas tran master_unloaded avg vce_master from=9u to=10u
meas tran source_loaded avg vce_source from=5u to=6u
meas tran source_unloaded avg vce_source from=9u to=10u
meas tran sink_high_loaded avg vce_sink_high from=5u to=6u
meas tran sink_high_unloaded avg vce_sink_high from=9u to=10u
meas tran sink_cascode_loaded avg vce_sink_cascode from=5u to=6u
meas tran sink_cascode_unloaded avg vce_sink_cascode from=9u to=10u
meas tran sink_low_loaded avg vce_sink_low from=5u to=6u
meas tran sink_low_unloaded avg vce_sink_low from=9u to=10u
meas tran replica_high_loaded avg vce_replica_high from=5u to=6u
meas tran replica_high_unloaded avg vce_replica_high from=9u to=10u
meas tran replica_cascode_loaded avg vce_replica_cascode from=5u to=6u
meas tran replica_cascode_unloaded avg vce_replica_cascode from=9u to=10u
meas tran replica_low_loaded avg vce_replica_low from=5u to=6u
meas tran replica_low_unloaded avg vce_replica_low from=9u to=10u
compose vce_all values master_loaded master_unloaded source_loaded source_unloaded
+ sink_high_loaded sink_high_unloaded sink_cascode_loaded sink_cascode_unloaded sink_low_loaded sink_low_unloaded
+ replica_high_loaded replica_high_unloaded replica_cascode_loaded replica_cascode_unloaded replica_low_loaded replica_low_unloaded

* RESULTS
let ib_in_ma = ib_in_loaded*1e3
let ib_out_ma = ib_out_loaded*1e3
let vhi_v = vhi_loaded
let vlo_v = vlo_loaded
let vcb1_v = vcb1_loaded
let vhi_minus_vlo_v = vhi_loaded - vlo_loaded
let emitter_node_v = emitter_loaded
let emitter_node_ratio = emitter_loaded/vcc_loaded
let emitter_node_error_mv = (emitter_loaded - 0.48*vcc_loaded)*1e3
let icc_ma = icc_loaded*1e3
let iref_v = iref_loaded
let vce_max_v = vecmax(vce_all)
let vhi_load_mv = (vhi_unloaded - vhi_loaded)*1e3
let rout_vhi_ohm = (vhi_unloaded - vhi_loaded)/150u
let rout_vcb1_ohm = (vcb1_unloaded - vcb1_loaded)/60u
let rout_vlo_ohm = (vlo_loaded - vlo_unloaded)/20u
* IB at each compliance voltage against IB at 1.3 V
compose compliance values in_low in_middle in_high out_low out_middle out_high
compose compliance_in values in_low in_middle in_high
compose compliance_out values out_low out_middle out_high
let ib_compliance_pct = 100*vecmax(abs(compliance_in/in_low - 1))
if vecmax(abs(compliance_out/out_low - 1)) > ib_compliance_pct/100
  let ib_compliance_pct = 100*vecmax(abs(compliance_out/out_low - 1))
end
let ib_min_ma = vecmin(compliance)*1e3
let ib_max_ma = vecmax(compliance)*1e3
print ib_in_ma ib_out_ma vhi_v vlo_v vcb1_v vhi_minus_vlo_v emitter_node_v emitter_node_ratio emitter_node_error_mv
print icc_ma iref_v vce_max_v vhi_load_mv rout_vhi_ohm rout_vcb1_ohm rout_vlo_ohm
print ib_compliance_pct ib_min_ma ib_max_ma
.endc
.end
