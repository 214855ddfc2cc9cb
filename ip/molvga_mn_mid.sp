.subckt molvga_mn_mid IN OUT VCC GND
xrfeed VCC vs GND rsil w=20u l=19u                       ; 7 ohm, isolates the stage-1 supply end, 0.5 mA/um
xcbypass vs GND cap_cmim w=45u l=45u                    ; 3 pF local bypass at the coil end
xlload IN vs coil l=75p                                 ; stage-1 collector load
xcseries IN n2 cap_cmim w=36.5u l=36.5u                 ; 2 pF DC block
xcshunt n2 GND cap_cmim w=6.3u l=6.3u                   ; 60 fF
xlseries n2 OUT coil l=113p                             ; into the stage-2 base
cwire_n2 n2 GND 10f                                     ; estimated wire load
.ends molvga_mn_mid
