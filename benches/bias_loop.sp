molvga bias_loop: phase margin of every bias loop, Tian's method
.include ip/molvga.sp

* AMPLIFIER WITH ITS LOOPS BROKEN
* As molvga, with a probe between each pair of loop ports: vloop_NAME in series and iloop_NAME
* into the gate side. The probes carry nothing in operation.
.subckt molvga_loops RFIN RFOUT VCC VDDD GND IREF RANGE
xbias IREF VCC GND ib_in ib_out vcb1 vhi vlo helper_gate high_error high_gate cascode_error cascode_gate low_error low_gate molvga_bias
xrange RANGE VDDD VCC GND rsel rselb molvga_range
xmnin RFIN b1 GND bias_in molvga_mn_in
xin b1 c1 VCC GND ib_in in_gate vcb1 bias_in molvga_in
xmnmid c1 b2 VCC GND bias_out molvga_mn_mid
xout b2 c2 VCC GND ib_out out_gate vhi vlo rsel rselb bias_out molvga_out
xmnout c2 RFOUT VCC GND molvga_mn_out

vloop_helper IREF helper_gate dc 0 ac 0
iloop_helper 0 helper_gate dc 0 ac 0
vloop_high high_error high_gate dc 0 ac 0
iloop_high 0 high_gate dc 0 ac 0
vloop_cascode cascode_error cascode_gate dc 0 ac 0
iloop_cascode 0 cascode_gate dc 0 ac 0
vloop_low low_error low_gate dc 0 ac 0
iloop_low 0 low_gate dc 0 ac 0
vloop_in ib_in in_gate dc 0 ac 0
iloop_in 0 in_gate dc 0 ac 0
vloop_out ib_out out_gate dc 0 ac 0
iloop_out 0 out_gate dc 0 ac 0
.ends molvga_loops

* PORTS
rport1 rfin 0 50
rport2 rfout 0 50

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc
xdut rfin rfout vcc vddd 0 iref range molvga_loops

.control
set root = "$ROOT"
.include benches/start.inc

* LOOPS
set loops = ( helper high cascode low in out )

let pm_deg = 1000
foreach loop $loops

* voltage injection
  alter @v.xdut.vloop_{$loop}[acmag] = 1
  alter @i.xdut.iloop_{$loop}[acmag] = 0
  ac dec 40 1k 100g
  let injected = v(xdut.{$loop}_gate)
  set voltage_plot = $curplot

* current injection
  alter @v.xdut.vloop_{$loop}[acmag] = 0
  alter @i.xdut.iloop_{$loop}[acmag] = 1
  ac dec 40 1k 100g
  alter @i.xdut.iloop_{$loop}[acmag] = 0
  let probe = i(v.xdut.vloop_{$loop})

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -({$voltage_plot}.injected + 1)/{$voltage_plot}.injected
  let ti = -probe/(probe + 1)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = real(db(loop_gain))
  let phase_deg = cph(loop_gain)*180/pi
* The HBT self-heating turns the AC loop phase by about 180 deg below 1 MHz, so a phase carried up
* from the low end could read a whole turn off at the crossing. The margin takes the principal phase.
  let phase_deg = phase_deg - 360*floor((phase_deg + 180)/360)

* least margin over every unity-gain crossing
  let n = length(gain_db)
  let below = gain_db[0,n-2]
  let above = gain_db[1,n-1]
  let crossing = (below*above) le 0
  let margin = 180 + phase_deg[0,n-2]
  let pm = vecmin(margin*crossing + 1000*(1 - crossing))
* no crossing at all counts as a pass only if the gain never reaches 0 dB
  if pm > 999
    let pm = 180
    if gain_db[0] > 0
      let pm = -180
    end
  end
  let frequency_below = real(frequency[0,n-2])
  let pm_{$loop}_deg = pm
  let dc_gain_{$loop}_db = gain_db[0]
  let unity_{$loop}_mhz = vecmax(frequency_below*crossing)/1e6
  print pm_{$loop}_deg dc_gain_{$loop}_db unity_{$loop}_mhz
  if pm < pm_deg
    let pm_deg = pm
  end
end
echo "pm_deg = $&pm_deg"
.endc
.end
