.subckt molvga_mn_out IN RFOUT VCC GND
xrfeed VCC vs GND rsil w=50u l=11.8u                     ; 1.8 ohm, 0.5 mA/um at 24 mA
xcbypass vs GND cap_cmim w=45u l=45u                    ; 3 pF local bypass at the coil end
lload IN load_loss 60p                                  ; resonates the pair collectors and the drawn OUT node near 60 GHz
rload load_loss vs {6.283185*60e9*60e-12/15}            ; coil loss, Q of 15 at 60 GHz
xcseries IN RFOUT cap_cmim w=44.7u l=44.7u              ; 3 pF DC block

* PIN DECOUPLING
xrdamp VCC damp GND rsil w=20u l=10u                    ; about 4 ohm, damps the bond-wire resonance
xcdamp damp GND cap_cmim w=115u l=115u                  ; 20 pF
.ends molvga_mn_out
