.subckt molvga_mn_in RFIN OUT GND
xcblock RFIN n1 cap_cmim w=11.5u l=11.5u                ; 200 fF, DC block and first series arm
xcshunt n1 GND cap_cmim w=6.5u l=6.5u                   ; 65 fF
xlseries n1 OUT coil l=118p                             ; tunes out the CE input capacitance
cwire_n1 n1 GND 10f                                     ; estimated wire load
.ends molvga_mn_in
