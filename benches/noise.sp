molvga noise: noise figure at 60 GHz, high range
.include ip/molvga.sp

* PORTS
vport1 source1 0 dc 0 ac 1
rport1 source1 rfin 50
rload rfout 0 50 noisy=0

* SUPPLIES, RANGE DRIVE AND THE AMPLIFIER
.include benches/supplies.inc
xdut rfin rfout vcc vddd 0 iref range molvga

* NOISE REFERENCES
* A plain 50 ohm against a noiseless one gives kT·50 at the node, which sets kT at the run's temperature.
vreference reference_source 0 dc 0 ac 1
rreference_ideal reference_source reference 50 noisy=0
rreference reference 0 50

* An rsil against a noiseless resistor must show its thermal noise, 4kT·R through the divider.
vcheck check_source 0 dc 1 ac 1
rcheck_ideal check_source check 77.63 noisy=0
xrcheck check 0 0 rsil w=1u l=10u

.control
set root = "$ROOT"
.include benches/start.inc

* KT AT THE RUN TEMPERATURE
noise v(reference) vreference lin 1 60e9 60e9
let thermal = onoise_spectrum*onoise_spectrum/50
set thermal = "$&thermal"

* THERMAL NOISE OF RSIL
op
let rsil = 1/abs(i(vcheck)) - 77.63
set rsil = "$&rsil"
noise v(check) vcheck lin 1 1e9 1e9
let expected = 4*$thermal*$rsil*(77.63/(77.63 + $rsil))^2
let rsil_ratio = onoise_spectrum*onoise_spectrum/expected
echo "rsil_noise_ratio = $&rsil_ratio"
let rsil_error = abs(rsil_ratio - 1)
set rsil_error = "$&rsil_error"

* AMPLIFIER
* The source is taken at 290 K as the noise figure is defined: the source's own noise at the run
* temperature is removed from the input noise and the rest is referred to kT0.
noise v(rfout) vport1 lin 1 60e9 60e9
let excess = inoise_spectrum*inoise_spectrum - 4*$thermal*50
let nf = 10*log10(1 + excess/(4*1.380649e-23*290*50))

* No figure is printed unless rsil shows its thermal noise, so the row cannot pass on a noiseless resistor.
if $rsil_error < 0.02
  echo "nf_db = $&nf"
else
  echo "rsil thermal noise is off by more than 2 percent, so no noise figure is printed"
end
.endc
.end
