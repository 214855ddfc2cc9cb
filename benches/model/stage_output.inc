* SOURCE AND LOAD
* The output half from a Norton source at c1, the tone current in parallel with the input half's
* output admittance, into 50 ohm at RFOUT. The model writes the source, the load and the drive
* envelope in stage_output_drive.sp.
.include stage_output_drive.sp

* INTEGRATION
* Gear integration damps the 60 GHz tone at the step it sets, so the stage runs use the
* trapezoidal rule, as the compression bench does.
.options method=trap

.control
set num_threads=1
set filetype=binary

* NOISE AT 60 GHZ, REFERRED TO THE NOISELESS NORTON SOURCE
noise v(rfout) inoise_drive lin 1 60e9 60e9
echo "input_noise = $&inoise_spectrum"

* COMPRESSION
save v(tone_drive) v(rfout)
tran 0.5p $&tstop 0 0.5p
write stage_output.raw v(tone_drive) v(rfout)
.endc
