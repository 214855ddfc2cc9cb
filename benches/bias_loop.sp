molvga bias_loop: phase margin of every bias loop, Tian's method
.include ip/molvga.sp

* PORTS
rport1 rfin 0 50
rport2 rfout 0 50
* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc

.control
* LOOPS
* One entry a loop in each list: the instance holding the probe, the probe name (vloop_NAME in series,
* iloop_NAME into the node) and the injected node. The output stage's probe sits in the bias cell.
set cells = ( xdut.xbias xdut.xbias xdut.xbias xdut.xbias xdut.xin xdut.xbias )
set loops = ( helper high cascode low in out )
set nodes = ( xdut.xbias.helper_gate xdut.xbias.high_gate xdut.xbias.cascode_gate xdut.xbias.low_gate xdut.xin.gate xdut.ib_out_sense )

let pm_deg = 1000
let k = 0
foreach loop $loops
  let k = k + 1
  set cell = $cells[$&k]
  set node = $nodes[$&k]

* voltage injection
  alter @v.{$cell}.vloop_{$loop}[acmag] = 1
  alter @i.{$cell}.iloop_{$loop}[acmag] = 0
  ac dec 40 1k 100g
  let injected = v({$node})
  set voltage_plot = $curplot

* current injection
  alter @v.{$cell}.vloop_{$loop}[acmag] = 0
  alter @i.{$cell}.iloop_{$loop}[acmag] = 1
  ac dec 40 1k 100g
  alter @i.{$cell}.iloop_{$loop}[acmag] = 0
  let probe = i(v.{$cell}.vloop_{$loop})

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -({$voltage_plot}.injected + 1)/{$voltage_plot}.injected
  let ti = -probe/(probe + 1)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = real(db(loop_gain))
  let phase_deg = cph(loop_gain)*180/pi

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
