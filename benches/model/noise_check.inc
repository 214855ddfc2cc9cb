* NOISE REFERENCES
* A plain 50 ohm against a noiseless one gives kT·50 at the node, which sets kT at the run's temperature.
* An rsil against a noiseless resistor must then show its thermal noise, 4kT·R through the divider.
* They run apart from the amplifier, whose operating point is slow to find at some corners.
vreference reference_source 0 dc 0 ac 1
rreference_ideal reference_source reference 50 noisy=0
rreference reference 0 50
vcheck check_source 0 dc 1 ac 1
rcheck_ideal check_source check 77.63 noisy=0
xrcheck check 0 0 rsil w=1u l=10u

.control
set num_threads=1
noise v(reference) vreference lin 1 60e9 60e9
let thermal = onoise_spectrum*onoise_spectrum/50
set thermal = "$&thermal"
op
let rsil = 1/abs(i(vcheck)) - 77.63
set rsil = "$&rsil"
noise v(check) vcheck lin 1 1e9 1e9
let expected = 4*$thermal*$rsil*(77.63/(77.63 + $rsil))^2
let rsil_ratio = onoise_spectrum*onoise_spectrum/expected
echo "rsil_noise_ratio = $&rsil_ratio"
.endc
