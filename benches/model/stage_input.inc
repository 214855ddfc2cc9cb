* SOURCE AND LOAD
* The input half from its 50 ohm source into the output stage's input impedance at b2. The model
* writes the source, the load and the drive envelope in stage_input_drive.sp.
.include stage_input_drive.sp

.control
set num_threads=1
set filetype=binary

* NOISE AT 60 GHZ, REFERRED TO THE NOISELESS SOURCE
noise v(b2_load) vnoise_in lin 1 60e9 60e9
echo "input_noise = $&inoise_spectrum"

* COMPRESSION
save v(tone_in) v(b2_load)
tran 0.25p $&tstop 0 0.5p
write stage_input.raw v(tone_in) v(b2_load)
.endc
