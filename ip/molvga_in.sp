.subckt molvga_in IN OUT VCC GND IB IB_SENSE VCB BIAS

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
xrcoll IB refc GND rsil w=2u l=93.4u                    ; 325 ohm drop holds the reference near the CE Vce
xqref1 refc refb GND GND npn13G2 Nx=1                   ; two separate draws at the CE density, 4.5:1
xqref2 refc refb GND GND npn13G2 Nx=1
xmhelp VCC IB_SENSE BIAS GND sg13_hv_nmos w=80u l=0.45u ng=8 as=27.2p ad=27.2p ps=164u pd=164u  ; wide, so its Vgs stays low and IB keeps headroom
xrbleed BIAS GND GND rsil w=0.5u l=400u                 ; keeps the helper at about 170 uA
xrbref BIAS refb GND rsil w=1u l=71.5u                  ; 495 ohm, 4.5 times the CE base feed of 110 ohm
xccomp IB GND cap_cmim w=56u l=56u                      ; 4.7 pF, helper loop dominant pole
.ends molvga_in
