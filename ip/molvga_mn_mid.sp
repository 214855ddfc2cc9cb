.subckt molvga_mn_mid IN OUT VCC GND BIAS
xrfeed VCC vs GND rsil w=20u l=19u                       ; 7 ohm, isolates the stage-1 supply end, 0.5 mA/um
xcbypass vs GND cap_cmim w=45u l=45u                    ; 3 pF local bypass at the coil end
lload IN load_loss 75p                                  ; stage-1 collector load
rload load_loss vs {6.283185*60e9*75e-12/15}            ; coil loss, Q of 15 at 60 GHz
xcseries IN n2 cap_cmim w=36.5u l=36.5u                 ; 2 pF DC block
xcshunt n2 GND cap_cmim w=6.3u l=6.3u                   ; 60 fF
lseries n2 series_loss 113p                             ; into the stage-2 base
rseries series_loss OUT {6.283185*60e9*113e-12/15}
cwire_n2 n2 GND 10f                                     ; estimated wire load

* BASE BIAS
* As in molvga_mn_in, the output CE base takes its DC through a choke.
lchoke OUT choke_loss 400p
rchoke choke_loss cold {6.283185*60e9*400e-12/15}
xcchoke cold GND cap_cmim w=36.5u l=36.5u
xrisolate cold BIAS GND rsil w=2u l=29u
.ends molvga_mn_mid
