* SOURCE AND LOAD
* The input half from its 50 ohm source into the interstage, which the output stage's input impedance
* ends at b2. The model writes the source, the load and the drive envelope in stage_input_drive.sp.
.include stage_input_drive.sp

* INTEGRATION
* Gear integration damps the 60 GHz tone at the step it sets, so the stage runs use the
* trapezoidal rule, as the compression bench does.
.options method=trap

.control
set num_threads=1
set filetype=binary

* COMPRESSION
save v(tone_in) v(c1)
tran 0.5p $&tstop 0 0.5p
write stage_input.raw v(tone_in) v(c1)
.endc
