molvga compression: one 60 GHz level in the high range, held after a ramp from the operating point
.include ip/molvga.sp

* TONE AND LOAD
* pin_dbm is the available power of the 50 ohm source, so its open-circuit amplitude is
* sqrt(8*50*P) = 20*10^((pin_dbm - 30)/20) V. The tone ramps on over 1 ns from the undriven
* operating point and is held to the end.
.param source_amplitude = {20*exp((pin_dbm - 30)*0.1151292546497023)}
venvelope envelope 0 pwl(0 0 1n 1)
vtone_gate tone_gate 0 dc 1
btone tone_source 0 v = {source_amplitude}*v(envelope)*v(tone_gate)*sin(2*3.141592653589793*60e9*time)
rsource tone_source rfin 50
rload rfout 0 50

* INTEGRATION
* Gear integration, which the configuration sets for every bench, damps the tone at the 0.4 ps step
* that the tone sets. At -40 dBm it read the gain 0.28 dB (tt) and 0.30 dB (ss_cold) below the
* trapezoidal rule, which comes within 0.1 dB of the AC gain. This bench therefore integrates with
* the trapezoidal rule.
.options method=trap

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc
xdut rfin rfout vcc vddd 0 iref range molvga

.control
set filetype=binary
set root = "$ROOT"

* The power-up that starts the operating point runs with the tone gated off, and the copy of the
* deck that it writes has the gate on again.
alter vtone_gate dc = 0
.include benches/start.inc

* The drive shifts the bias point through the bias network and self-heating, which settle over
* several ns. The post script reads an early window at 4 ns and the late one at 8 ns. A 20 ns run at
* -12 dBm moved by less than 0.01 dB after 8 ns. Steps are held to 1 ps, because at -45 dBm the
* trapezoidal rule took 2 ps steps at the slow corners and the source tone then read 0.1 dB low.
save v(tone_source) v(rfout) i(vsupply)
tran 0.5p 9.05n 0 1p
write compression.raw v(tone_source) v(rfout) i(vsupply)
.endc
.end
