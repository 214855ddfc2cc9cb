.subckt molvga_out IN OUT VCC GND IB IB_SENSE VHI VLO RSEL RSELB BIAS

* CE DEVICE
xqce1 cc IN GND GND npn13G2 Nx=3                       ; 24 Nx in all at 1 mA per Nx, eight cells for an even heat spread
xqce2 cc IN GND GND npn13G2 Nx=3
xqce3 cc IN GND GND npn13G2 Nx=3
xqce4 cc IN GND GND npn13G2 Nx=3
xqce5 cc IN GND GND npn13G2 Nx=3
xqce6 cc IN GND GND npn13G2 Nx=3
xqce7 cc IN GND GND npn13G2 Nx=3
xqce8 cc IN GND GND npn13G2 Nx=3

* LOCAL MIRROR
xrcoll IB refc GND rsil w=2u l=93.4u                    ; 325 ohm drop holds the reference near the CE Vce
xqref1 refc refb GND GND npn13G2 Nx=1                   ; two separate draws at the CE density, 12:1
xqref2 refc refb GND GND npn13G2 Nx=1
xmhelp VCC IB_SENSE BIAS GND sg13_hv_nmos w=80u l=0.45u ng=8 as=27.2p ad=27.2p ps=164u pd=164u  ; wide, so its Vgs stays low and IB keeps headroom
xrbleed BIAS GND GND rsil w=0.5u l=400u                 ; keeps the helper at about 170 uA
xrbref BIAS refb GND rsil w=1u l=191u                   ; 1.32 kohm, 12 times the CE base feed of 110 ohm
xccomp IB GND cap_cmim w=56u l=56u                      ; 4.7 pF, helper loop dominant pole

* DUMP NODE
xrdump VCC dump GND rsil w=40u l=13.3u                  ; 2.5 ohm, 0.5 mA/um at 18 mA, dump current stays off the shared supply
xcdump1 dump GND cap_cmim w=60u l=60u                   ; 10.8 pF undamped in two plates, local return for 18 mA of dump current
xcdump2 dump GND cap_cmim w=60u l=60u

* PAIR 1: SWITCHED PAIR
xrdeg1 cc e1 GND rsil w=6u l=25u            ; 30 ohm, about 4/gm, sets split sensitivity to area near 0.3
xqs11 OUT bs1 e1 GND npn13G2 Nx=1                        ; four Nx=1 draws per side average the area mismatch
xqs12 OUT bs1 e1 GND npn13G2 Nx=1
xqs13 OUT bs1 e1 GND npn13G2 Nx=1
xqs14 OUT bs1 e1 GND npn13G2 Nx=1
xqd11 dump bd1 e1 GND npn13G2 Nx=1
xqd12 dump bd1 e1 GND npn13G2 Nx=1
xqd13 dump bd1 e1 GND npn13G2 Nx=1
xqd14 dump bd1 e1 GND npn13G2 Nx=1
xcbs1 bs1 GND cap_cmim w=14u l=14u                  ; 300 fF, a larger Cb raises the systematic step
xcbd1 bd1 GND cap_cmim w=14u l=14u
xmsh1 bs1 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u ; about 300 ohm at the VLO level, rail plus switch under 500 ohm
xmsl1 bs1 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl1 bd1 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh1 bd1 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 2: SWITCHED PAIR
xrdeg2 cc e2 GND rsil w=6u l=25u
xqs21 OUT bs2 e2 GND npn13G2 Nx=1
xqs22 OUT bs2 e2 GND npn13G2 Nx=1
xqs23 OUT bs2 e2 GND npn13G2 Nx=1
xqs24 OUT bs2 e2 GND npn13G2 Nx=1
xqd21 dump bd2 e2 GND npn13G2 Nx=1
xqd22 dump bd2 e2 GND npn13G2 Nx=1
xqd23 dump bd2 e2 GND npn13G2 Nx=1
xqd24 dump bd2 e2 GND npn13G2 Nx=1
xcbs2 bs2 GND cap_cmim w=14u l=14u
xcbd2 bd2 GND cap_cmim w=14u l=14u
xmsh2 bs2 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl2 bs2 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl2 bd2 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh2 bd2 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 3: SWITCHED PAIR
xrdeg3 cc e3 GND rsil w=6u l=25u
xqs31 OUT bs3 e3 GND npn13G2 Nx=1
xqs32 OUT bs3 e3 GND npn13G2 Nx=1
xqs33 OUT bs3 e3 GND npn13G2 Nx=1
xqs34 OUT bs3 e3 GND npn13G2 Nx=1
xqd31 dump bd3 e3 GND npn13G2 Nx=1
xqd32 dump bd3 e3 GND npn13G2 Nx=1
xqd33 dump bd3 e3 GND npn13G2 Nx=1
xqd34 dump bd3 e3 GND npn13G2 Nx=1
xcbs3 bs3 GND cap_cmim w=14u l=14u
xcbd3 bd3 GND cap_cmim w=14u l=14u
xmsh3 bs3 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl3 bs3 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl3 bd3 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh3 bd3 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 4: FIXED PAIR, SWITCH GATES TIED
xrdeg4 cc e4 GND rsil w=6u l=25u
xqs41 OUT bs4 e4 GND npn13G2 Nx=1
xqs42 OUT bs4 e4 GND npn13G2 Nx=1
xqs43 OUT bs4 e4 GND npn13G2 Nx=1
xqs44 OUT bs4 e4 GND npn13G2 Nx=1
xqd41 dump bd4 e4 GND npn13G2 Nx=1
xqd42 dump bd4 e4 GND npn13G2 Nx=1
xqd43 dump bd4 e4 GND npn13G2 Nx=1
xqd44 dump bd4 e4 GND npn13G2 Nx=1
xcbs4 bs4 GND cap_cmim w=14u l=14u
xcbd4 bd4 GND cap_cmim w=14u l=14u
xmsh4 bs4 GND VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl4 bs4 VCC VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl4 bd4 GND VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh4 bd4 VCC VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 5: FIXED PAIR, SWITCH GATES TIED
xrdeg5 cc e5 GND rsil w=6u l=25u
xqs51 OUT bs5 e5 GND npn13G2 Nx=1
xqs52 OUT bs5 e5 GND npn13G2 Nx=1
xqs53 OUT bs5 e5 GND npn13G2 Nx=1
xqs54 OUT bs5 e5 GND npn13G2 Nx=1
xqd51 dump bd5 e5 GND npn13G2 Nx=1
xqd52 dump bd5 e5 GND npn13G2 Nx=1
xqd53 dump bd5 e5 GND npn13G2 Nx=1
xqd54 dump bd5 e5 GND npn13G2 Nx=1
xcbs5 bs5 GND cap_cmim w=14u l=14u
xcbd5 bd5 GND cap_cmim w=14u l=14u
xmsh5 bs5 GND VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl5 bs5 VCC VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl5 bd5 GND VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh5 bd5 VCC VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 6: SWITCHED PAIR
xrdeg6 cc e6 GND rsil w=6u l=25u
xqs61 OUT bs6 e6 GND npn13G2 Nx=1
xqs62 OUT bs6 e6 GND npn13G2 Nx=1
xqs63 OUT bs6 e6 GND npn13G2 Nx=1
xqs64 OUT bs6 e6 GND npn13G2 Nx=1
xqd61 dump bd6 e6 GND npn13G2 Nx=1
xqd62 dump bd6 e6 GND npn13G2 Nx=1
xqd63 dump bd6 e6 GND npn13G2 Nx=1
xqd64 dump bd6 e6 GND npn13G2 Nx=1
xcbs6 bs6 GND cap_cmim w=14u l=14u
xcbd6 bd6 GND cap_cmim w=14u l=14u
xmsh6 bs6 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl6 bs6 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl6 bd6 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh6 bd6 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 7: SWITCHED PAIR
xrdeg7 cc e7 GND rsil w=6u l=25u
xqs71 OUT bs7 e7 GND npn13G2 Nx=1
xqs72 OUT bs7 e7 GND npn13G2 Nx=1
xqs73 OUT bs7 e7 GND npn13G2 Nx=1
xqs74 OUT bs7 e7 GND npn13G2 Nx=1
xqd71 dump bd7 e7 GND npn13G2 Nx=1
xqd72 dump bd7 e7 GND npn13G2 Nx=1
xqd73 dump bd7 e7 GND npn13G2 Nx=1
xqd74 dump bd7 e7 GND npn13G2 Nx=1
xcbs7 bs7 GND cap_cmim w=14u l=14u
xcbd7 bd7 GND cap_cmim w=14u l=14u
xmsh7 bs7 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl7 bs7 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl7 bd7 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh7 bd7 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* PAIR 8: SWITCHED PAIR
xrdeg8 cc e8 GND rsil w=6u l=25u
xqs81 OUT bs8 e8 GND npn13G2 Nx=1
xqs82 OUT bs8 e8 GND npn13G2 Nx=1
xqs83 OUT bs8 e8 GND npn13G2 Nx=1
xqs84 OUT bs8 e8 GND npn13G2 Nx=1
xqd81 dump bd8 e8 GND npn13G2 Nx=1
xqd82 dump bd8 e8 GND npn13G2 Nx=1
xqd83 dump bd8 e8 GND npn13G2 Nx=1
xqd84 dump bd8 e8 GND npn13G2 Nx=1
xcbs8 bs8 GND cap_cmim w=14u l=14u
xcbd8 bd8 GND cap_cmim w=14u l=14u
xmsh8 bs8 RSELB VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmsl8 bs8 RSEL VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdl8 bd8 RSELB VLO VLO sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmdh8 bd8 RSEL VHI VHI sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
.ends molvga_out
