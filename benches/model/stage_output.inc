* SOURCE AND LOAD
* The output half from the input half's output impedance into 50 ohm at RFOUT. The model writes
* the source, the load and the drive envelope in stage_output_drive.sp.
.include stage_output_drive.sp

.control
set num_threads=1
set filetype=binary

* NOISE AT 60 GHZ, REFERRED TO THE NOISELESS SOURCE
noise v(rfout) vnoise_drive lin 1 60e9 60e9
echo "input_noise = $&inoise_spectrum"

* COMPRESSION
save v(tone_drive) v(rfout)
tran 0.25p $&tstop 0 0.5p
write stage_output.raw v(tone_drive) v(rfout)
.endc
