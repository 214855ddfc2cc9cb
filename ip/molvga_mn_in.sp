.subckt molvga_mn_in RFIN OUT GND BIAS
xcblock RFIN n1 cap_cmim w=11.5u l=11.5u                ; 200 fF, DC block and first series arm
xcshunt n1 GND cap_cmim w=6.5u l=6.5u                   ; 65 fF
lseries n1 series_loss 134p                             ; tunes out the CE input capacitance less the choke
rseries series_loss OUT {6.283185*60e9*134e-12/15}       ; coil loss, Q of 15 at 60 GHz
cwire_n1 n1 GND 10f                                     ; estimated wire load

* BASE BIAS
* The CE base takes its DC from the mirror's helper through a choke, so the mean current can rise
* with drive. A resistor feed would hold the mean current and compress the stage early.
lchoke OUT choke_loss 400p                              ; 151 ohm at 60 GHz, beside the CE input
rchoke choke_loss cold {6.283185*60e9*400e-12/15}
xcchoke cold GND cap_cmim w=36.5u l=36.5u               ; 2 pF, cold end of the choke
xrisolate cold BIAS GND rsil w=2u l=29u                ; 100 ohm, keeps the choke's bypass and the CE input off the helper's source
.ends molvga_mn_in
