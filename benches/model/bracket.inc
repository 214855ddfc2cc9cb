* SOURCE AND LOAD
* The whole amplifier on transistors between 50 ohm ports. The model writes the drive envelope in
* bracket_drive.sp: a small-signal level, then levels around its own 1 dB compression point.
.include bracket_drive.sp
rport_in tone_in rfin 50
rport_out rfout 0 50

xdut rfin rfout vcc vddd 0 iref range molvga

* INTEGRATION
.options method=trap

.control
set num_threads=1
set filetype=binary
save v(tone_in) v(rfout)
tran 0.5p $&tstop 0 0.5p
write bracket.raw v(tone_in) v(rfout)
.endc
