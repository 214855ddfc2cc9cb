.subckt molvga_in IN OUT VCC GND IB VCB

* CE-CB CASCODE
xqce1 cc IN GND GND npn13G2 Nx=3                       ; 9 Nx at 1 mA per Nx, same density as the output CE
xqce2 cc IN GND GND npn13G2 Nx=3
xqce3 cc IN GND GND npn13G2 Nx=3
xqcb1 OUT bcb cc GND npn13G2 Nx=3                      ; 6 Nx, 1.5 mA per Nx near peak fT, less collector capacitance
xqcb2 OUT bcb cc GND npn13G2 Nx=3
xrcb VCB bcb GND rsil w=1u l=28u                        ; 200 ohm base feed, keeps BVcer
xccb bcb GND cap_cmim w=11.5u l=11.5u                   ; 200 fF peaking at the CB base
cwire_in IN GND 10f                                     ; estimated wire load
cwire_cc cc GND 10f                                     ; estimated wire load
cwire_out OUT GND 10f                                   ; estimated wire load

* LOCAL MIRROR
vloop_in IB gate dc 0 ac 0                              ; loop probe, zero in operation
iloop_in 0 gate dc 0 ac 0                               ; loop probe, zero in operation
xrcoll IB refc GND rsil w=1u l=93.4u                    ; 650 ohm drop holds the reference near the CE Vce
xqref refc refb GND GND npn13G2 Nx=1                    ; one Nx at the CE density, 9:1
xmhelp VCC gate vbb GND sg13_hv_nmos w=40u l=0.45u ng=4 as=13.6p ad=13.6p ps=82u pd=82u   ; wide, so its Vgs stays low and IB keeps headroom
xrbleed vbb GND GND rsil w=0.5u l=400u                  ; keeps the helper at about 170 uA
xrbref vbb refb GND rsil w=0.5u l=196u                  ; 2.7 kohm, 9 times the CE ballast
xcbref vbb refb cap_cmim w=8.1u l=8.1u                  ; 100 fF across the ballast, lifts the reference base pole
xrbce vbb IN GND rsil w=1u l=42.4u                      ; 300 ohm ballast, small shunt on the RF base
xccomp IB GND cap_cmim w=56u l=56u                      ; 4.7 pF, helper loop dominant pole
.ends molvga_in
