.subckt molvga_mn_in RFIN OUT GND
xcblock RFIN n1 cap_cmim w=11.5u l=11.5u                ; 200 fF, DC block and first series arm
xcshunt n1 GND cap_cmim w=6.5u l=6.5u                   ; 65 fF
lseries n1 series_loss 118p                             ; tunes out the CE input capacitance
rseries series_loss OUT {6.283185*60e9*118e-12/15}       ; coil loss, Q of 15 at 60 GHz
cwire_n1 n1 GND 10f                                     ; estimated wire load
.ends molvga_mn_in
