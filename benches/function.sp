molvga function: power-up with VDDD absent, then both ranges with a 60 GHz tone and a RANGE edge each way
.include ip/molvga.sp

* TONE AND LOAD
* 35.57 mV open circuit behind 50 ohm is -25 dBm available. The tone is on around the four windows and
* for 7.5 ns after each RANGE edge, so the long power-up and settling run with large steps.
venvelope envelope 0 pwl(0 0 298n 0 298.1n 1 301n 1 301.1n 0 399.5n 0 399.6n 1 409.5n 1 409.6n 0
+ 499.5n 0 499.6n 1 509.5n 1 509.6n 0 598n 0 598.1n 1 601n 1)
vtone_gate tone_gate 0 dc 1
btone tone_source 0 v = 35.57m*v(envelope)*v(tone_gate)*sin(2*3.141592653589793*60e9*time)
rsource tone_source rfin 50
rload rfout 0 50

* SUPPLIES THROUGH BOND WIRES
* The dc values serve the operating point taken before the transient, in the high range.
vsupply vcc_pad 0 dc {vdd} pwl(0 0 10n {vdd})
lbond_vcc vcc_pad vcc_wire 0.5n
rbond_vcc vcc_wire vcc 0.2
vlogic vddd_pad 0 dc {vddd} pwl(0 0 302n 0 302.2n {vddd})
lbond_vddd vddd_pad vddd_wire 0.5n
rbond_vddd vddd_wire vddd 0.2
* 100 uA from a source with 1 Mohm of output resistance, as a reference mirror has. An ideal source
* leaves IREF with no DC path but the helper loop, and the operating point can fail to converge.
iref vcc_pad iref dc 100u pwl(0 0 10n 100u)
riref vcc_pad iref 1meg

* RANGE DRIVE
* RANGE is high from the start, so the gating of the level shifter by VDDD is exercised. It falls at
* 402 ns and rises again at 502 ns.
vrange range_source 0 dc {vddd} pwl(0 {vddd} 402n {vddd} 402.05n 0 502n 0 502.05n {vddd})
rrange range_source range 200

xdut rfin rfout vcc vddd 0 iref range molvga

.control
set root = "$ROOT"

* OPERATING POINT, HIGH RANGE
* The power-up that starts it runs the sources' own waveforms with the tone gated off, and ends in
* the high range with VDDD present, as the operating point has it. Every node is kept, so the post
* script can find the junction temperatures of the drawn output stage, whose devices extraction
* renumbers.
alter vtone_gate dc = 0
.include benches/start.inc
op
write function_op.raw

* TRANSIENT
* The transient runs on the copy without nodesets, so its start at zero supply is its own.
source power.sp
save v(vcc) v(range) v(rfout) i(vsupply) i(vlogic) v(vcc_pad) v(vddd_pad) v(xdut.vhi) v(xdut.vlo) v(xdut.vcb1) v(xdut.ib_out) v(xdut.ib_in) v(iref) v(xdut.xbias.master_collector) v(xdut.xbias.master_base) v(xdut.xbias.master_emitter1)
save v(xdut.xbias.source_collector) v(xdut.xbias.source_emitter1) v(xdut.xbias.high_replica) v(xdut.xbias.sink_high_emitter) v(xdut.xbias.cascode_replica) v(xdut.xbias.sink_cascode_emitter) v(xdut.xbias.low_replica) v(xdut.xbias.sink_low_emitter) v(xdut.xbias.low_collector) v(xdut.xout.cc) v(xdut.xout.refc) v(xdut.xin.cc) v(xdut.c1) v(xdut.xin.refc) v(xdut.c2) v(xdut.xout.dump)
save v(xdut.xout.e1) v(xdut.xout.e2) v(xdut.xout.e3) v(xdut.xout.e4) v(xdut.xout.e5) v(xdut.xout.e6) v(xdut.xout.e7) v(xdut.xout.e8) v(xdut.xout.bs1) v(xdut.xout.bs2) v(xdut.xout.bs3) v(xdut.xout.bs4) v(xdut.xout.bs5) v(xdut.xout.bs6) v(xdut.xout.bs7) v(xdut.xout.bs8) v(xdut.xout.bd1) v(xdut.xout.bd2) v(xdut.xout.bd3) v(xdut.xout.bd4) v(xdut.xout.bd5) v(xdut.xout.bd6) v(xdut.xout.bd7) v(xdut.xout.bd8)
save @q.xdut.xin.xqce1.qnpn13g2[ic] @q.xdut.xin.xqcb1.qnpn13g2[ic] @q.xdut.xin.xqref1.qnpn13g2[ic] @q.xdut.xbias.xq_master1.qnpn13g2[ic] @q.xdut.xbias.xq_source_reference1.qnpn13g2[ic] @q.xdut.xbias.xq_sink_high.qnpn13g2[ic] @q.xdut.xbias.xq_sink_cascode.qnpn13g2[ic] @q.xdut.xbias.xq_sink_low.qnpn13g2[ic] @q.xdut.xbias.xq_replica_high.qnpn13g2[ic] @q.xdut.xbias.xq_replica_cascode.qnpn13g2[ic] @q.xdut.xbias.xq_replica_low.qnpn13g2[ic]
tran 0.5p 601n 0 50p

* HBT VCE AND STEERING BASES
let vce_ce_out = v(xdut.xout.cc)
let vce_ref_out = v(xdut.xout.refc)
let vce_ce_in = v(xdut.xin.cc)
let vce_cb_in = v(xdut.c1) - v(xdut.xin.cc)
let vce_ref_in = v(xdut.xin.refc)
let vce_bias_master = v(xdut.xbias.master_collector) - v(xdut.xbias.master_emitter1)
let vce_bias_source_reference = v(xdut.xbias.source_collector) - v(xdut.xbias.source_emitter1)
let vce_bias_sink_high = v(xdut.xbias.high_replica) - v(xdut.xbias.sink_high_emitter)
let vce_bias_sink_cascode = v(xdut.xbias.cascode_replica) - v(xdut.xbias.sink_cascode_emitter)
let vce_bias_sink_low = v(xdut.xbias.low_replica) - v(xdut.xbias.sink_low_emitter)
let vce_bias_replica_high = v(vcc) - v(xdut.xbias.high_replica)
let vce_bias_replica_cascode = v(vcc) - v(xdut.xbias.cascode_replica)
let vce_bias_replica_low = v(xdut.xbias.low_collector) - v(xdut.xbias.low_replica)
let vce_signal1 = v(xdut.c2) - v(xdut.xout.e1)
let vce_signal2 = v(xdut.c2) - v(xdut.xout.e2)
let vce_signal3 = v(xdut.c2) - v(xdut.xout.e3)
let vce_signal4 = v(xdut.c2) - v(xdut.xout.e4)
let vce_signal5 = v(xdut.c2) - v(xdut.xout.e5)
let vce_signal6 = v(xdut.c2) - v(xdut.xout.e6)
let vce_signal7 = v(xdut.c2) - v(xdut.xout.e7)
let vce_signal8 = v(xdut.c2) - v(xdut.xout.e8)
let vce_dump1 = v(xdut.xout.dump) - v(xdut.xout.e1)
let vce_dump2 = v(xdut.xout.dump) - v(xdut.xout.e2)
let vce_dump3 = v(xdut.xout.dump) - v(xdut.xout.e3)
let vce_dump4 = v(xdut.xout.dump) - v(xdut.xout.e4)
let vce_dump5 = v(xdut.xout.dump) - v(xdut.xout.e5)
let vce_dump6 = v(xdut.xout.dump) - v(xdut.xout.e6)
let vce_dump7 = v(xdut.xout.dump) - v(xdut.xout.e7)
let vce_dump8 = v(xdut.xout.dump) - v(xdut.xout.e8)
let base_signal1 = v(xdut.xout.bs1)
let base_signal2 = v(xdut.xout.bs2)
let base_signal3 = v(xdut.xout.bs3)
let base_signal4 = v(xdut.xout.bs4)
let base_signal5 = v(xdut.xout.bs5)
let base_signal6 = v(xdut.xout.bs6)
let base_signal7 = v(xdut.xout.bs7)
let base_signal8 = v(xdut.xout.bs8)
let base_dump1 = v(xdut.xout.bd1)
let base_dump2 = v(xdut.xout.bd2)
let base_dump3 = v(xdut.xout.bd3)
let base_dump4 = v(xdut.xout.bd4)
let base_dump5 = v(xdut.xout.bd5)
let base_dump6 = v(xdut.xout.bd6)
let base_dump7 = v(xdut.xout.bd7)
let base_dump8 = v(xdut.xout.bd8)
* COLLECTOR CURRENTS
* Devices of the drawn output stage are renumbered by extraction, so their currents are read from
* resistor drops: each pair's through its degeneration, shared between its two devices by their
* base difference, and the reference's through its collector resistor. Only ratios to the settled
* values are used, so the resistor values drop out.
let share_scale = 0.03
let pair1 = v(xdut.xout.e1) - v(xdut.xout.cc)
let ic_signal1 = pair1/(1 + exp((v(xdut.xout.bd1) - v(xdut.xout.bs1))/share_scale))
let ic_dump1 = pair1/(1 + exp((v(xdut.xout.bs1) - v(xdut.xout.bd1))/share_scale))
let pair2 = v(xdut.xout.e2) - v(xdut.xout.cc)
let ic_signal2 = pair2/(1 + exp((v(xdut.xout.bd2) - v(xdut.xout.bs2))/share_scale))
let ic_dump2 = pair2/(1 + exp((v(xdut.xout.bs2) - v(xdut.xout.bd2))/share_scale))
let pair3 = v(xdut.xout.e3) - v(xdut.xout.cc)
let ic_signal3 = pair3/(1 + exp((v(xdut.xout.bd3) - v(xdut.xout.bs3))/share_scale))
let ic_dump3 = pair3/(1 + exp((v(xdut.xout.bs3) - v(xdut.xout.bd3))/share_scale))
let pair4 = v(xdut.xout.e4) - v(xdut.xout.cc)
let ic_signal4 = pair4/(1 + exp((v(xdut.xout.bd4) - v(xdut.xout.bs4))/share_scale))
let ic_dump4 = pair4/(1 + exp((v(xdut.xout.bs4) - v(xdut.xout.bd4))/share_scale))
let pair5 = v(xdut.xout.e5) - v(xdut.xout.cc)
let ic_signal5 = pair5/(1 + exp((v(xdut.xout.bd5) - v(xdut.xout.bs5))/share_scale))
let ic_dump5 = pair5/(1 + exp((v(xdut.xout.bs5) - v(xdut.xout.bd5))/share_scale))
let pair6 = v(xdut.xout.e6) - v(xdut.xout.cc)
let ic_signal6 = pair6/(1 + exp((v(xdut.xout.bd6) - v(xdut.xout.bs6))/share_scale))
let ic_dump6 = pair6/(1 + exp((v(xdut.xout.bs6) - v(xdut.xout.bd6))/share_scale))
let pair7 = v(xdut.xout.e7) - v(xdut.xout.cc)
let ic_signal7 = pair7/(1 + exp((v(xdut.xout.bd7) - v(xdut.xout.bs7))/share_scale))
let ic_dump7 = pair7/(1 + exp((v(xdut.xout.bs7) - v(xdut.xout.bd7))/share_scale))
let pair8 = v(xdut.xout.e8) - v(xdut.xout.cc)
let ic_signal8 = pair8/(1 + exp((v(xdut.xout.bd8) - v(xdut.xout.bs8))/share_scale))
let ic_dump8 = pair8/(1 + exp((v(xdut.xout.bs8) - v(xdut.xout.bd8))/share_scale))
let ic_ce_out = pair1 + pair2 + pair3 + pair4 + pair5 + pair6 + pair7 + pair8
let ic_ref_out = v(xdut.ib_out) - v(xdut.xout.refc)
let ic_ce_in = @q.xdut.xin.xqce1.qnpn13g2[ic]
let ic_cb_in = @q.xdut.xin.xqcb1.qnpn13g2[ic]
let ic_ref_in = @q.xdut.xin.xqref1.qnpn13g2[ic]
let ic_bias_master = @q.xdut.xbias.xq_master1.qnpn13g2[ic]
let ic_bias_source_reference = @q.xdut.xbias.xq_source_reference1.qnpn13g2[ic]
let ic_bias_sink_high = @q.xdut.xbias.xq_sink_high.qnpn13g2[ic]
let ic_bias_sink_cascode = @q.xdut.xbias.xq_sink_cascode.qnpn13g2[ic]
let ic_bias_sink_low = @q.xdut.xbias.xq_sink_low.qnpn13g2[ic]
let ic_bias_replica_high = @q.xdut.xbias.xq_replica_high.qnpn13g2[ic]
let ic_bias_replica_cascode = @q.xdut.xbias.xq_replica_cascode.qnpn13g2[ic]
let ic_bias_replica_low = @q.xdut.xbias.xq_replica_low.qnpn13g2[ic]

write function.raw v(range) v(rfout) i(vsupply) i(vlogic) v(vcc_pad) v(vddd_pad) v(xdut.vhi) v(xdut.vlo) v(xdut.vcb1) v(xdut.xout.e1) v(xdut.xin.cc)
+ vce_ce_out vce_ref_out vce_ce_in vce_cb_in vce_ref_in vce_signal1 vce_signal2 vce_signal3 vce_signal4 vce_signal5 vce_signal6 vce_signal7 vce_signal8 vce_dump1 vce_dump2 vce_dump3 vce_dump4 vce_dump5 vce_dump6 vce_dump7 vce_dump8 vce_bias_master vce_bias_source_reference vce_bias_sink_high vce_bias_sink_cascode vce_bias_sink_low vce_bias_replica_high vce_bias_replica_cascode vce_bias_replica_low
+ ic_ce_out ic_ref_out ic_ce_in ic_cb_in ic_ref_in ic_signal1 ic_signal2 ic_signal3 ic_signal4 ic_signal5 ic_signal6 ic_signal7 ic_signal8 ic_dump1 ic_dump2 ic_dump3 ic_dump4 ic_dump5 ic_dump6 ic_dump7 ic_dump8 ic_bias_master ic_bias_source_reference ic_bias_sink_high ic_bias_sink_cascode ic_bias_sink_low ic_bias_replica_high ic_bias_replica_cascode ic_bias_replica_low
+ base_signal1 base_signal2 base_signal3 base_signal4 base_signal5 base_signal6 base_signal7 base_signal8 base_dump1 base_dump2 base_dump3 base_dump4 base_dump5 base_dump6 base_dump7 base_dump8
.endc
.end
