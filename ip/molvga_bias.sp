.subckt molvga_bias IREF VCC GND IB_IN IB_OUT VCB1 VHI VLO HELPER_GATE HIGH_ERROR HIGH_GATE CASCODE_ERROR CASCODE_GATE LOW_ERROR LOW_GATE

* Every loop of the cell leaves it as a pair of ports, IREF to HELPER_GATE and each ERROR to its GATE.
* The parent must join each pair. The bias_loop bench breaks them there, so no probe sits in the IP.

* MASTER MIRROR
* Four separate Nx=1 draws with 200 mV of ballast each put the master's share of the IB spread near 0.6%.
xq_master1 master_collector master_base master_emitter1 GND npn13G2 Nx=1   ; 25 uA each
xq_master2 master_collector master_base master_emitter2 GND npn13G2 Nx=1
xq_master3 master_collector master_base master_emitter3 GND npn13G2 Nx=1
xq_master4 master_collector master_base master_emitter4 GND npn13G2 Nx=1
xr_master_ballast1 master_emitter1 GND GND rsil w=0.5u l=589u            ; 8 kohm
xr_master_ballast2 master_emitter2 GND GND rsil w=0.5u l=589u
xr_master_ballast3 master_emitter3 GND GND rsil w=0.5u l=589u
xr_master_ballast4 master_emitter4 GND GND rsil w=0.5u l=589u
xr_master_drop IREF master_collector GND rsil w=0.5u l=513u             ; 7 kohm, keeps Vce under 1.5 V at ff_cold
xm_helper VCC HELPER_GATE master_base GND sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; wide for a low Vgs, the master's Vce
xr_helper master_base GND GND rsil w=0.5u l=1466u                        ; 20 kohm, about 50 uA in the helper
xc_master IREF GND cap_cmim w=36u l=36u                                  ; 2 pF, dominant pole of the helper loop

* MIRROR OUTPUTS
* The sinks run at four times the master's density, so their ballast is sized for 164 mV.
xq_source_reference1 source_collector master_base source_emitter1 GND npn13G2 Nx=1   ; 100 uA into the source diode in all
xq_source_reference2 source_collector master_base source_emitter2 GND npn13G2 Nx=1
xq_source_reference3 source_collector master_base source_emitter3 GND npn13G2 Nx=1
xq_source_reference4 source_collector master_base source_emitter4 GND npn13G2 Nx=1
xr_source_ballast1 source_emitter1 GND GND rsil w=0.5u l=589u
xr_source_ballast2 source_emitter2 GND GND rsil w=0.5u l=589u
xr_source_ballast3 source_emitter3 GND GND rsil w=0.5u l=589u
xr_source_ballast4 source_emitter4 GND GND rsil w=0.5u l=589u
xr_source_drop pmos_gate source_collector GND rsil w=0.5u l=440u             ; 6 kohm, keeps Vce under 1.5 V at 2.625 V
xq_sink_high high_replica master_base sink_high_emitter GND npn13G2 Nx=3     ; 300 uA for the replica
xr_sink_high_ballast sink_high_emitter GND GND rsil w=1u l=79u               ; 547 ohm
xq_sink_cascode cascode_replica master_base sink_cascode_emitter GND npn13G2 Nx=3
xr_sink_cascode_ballast sink_cascode_emitter GND GND rsil w=1u l=79u
xq_sink_low low_replica master_base sink_low_emitter GND npn13G2 Nx=1       ; 100 uA, VLO needs no precise Vbe
xr_sink_low_ballast sink_low_emitter GND GND rsil w=1u l=237u

* STAGE CURRENTS
xm_source_diode pmos_gate pmos_gate VCC VCC sg13_hv_pmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=320.68u pd=320.68u   ; 6 uA a finger, about 0.18 V overdrive
xm_ib_in IB_IN pmos_gate VCC VCC sg13_hv_pmos w=3200u l=1u ng=320 as=1088p ad=1088p ps=6400.68u pd=6400.68u     ; 20 x the diode, 2 mA, still saturated 0.35 V below VCC at ss_hot
xm_ib_out IB_OUT pmos_gate VCC VCC sg13_hv_pmos w=3200u l=1u ng=320 as=1088p ad=1088p ps=6400.68u pd=6400.68u

* IB BLEEDS
* A few uA to ground, so that neither IB node is held only through the stage mirror loop.
xm_bleed_in IB_IN VCC GND GND sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_bleed_out IB_OUT VCC GND GND sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RAIL TAPS
* tap_high is 0.4944 VCC, not 0.48 VCC, because the 300 uA replica sits about 36 mV below a 0.75 mA device at 27 C.
xr_tap_top VCC tap_high GND rsil w=0.5u l=741u                          ; 20 kohm in all, 125 uA
xr_tap_middle tap_high tap_low GND rsil w=0.5u l=156u                   ; 0.106 VCC, with the 100 uA replica gives VHI - VLO = 0.30 V
xr_tap_bottom tap_low GND GND rsil w=0.5u l=569u
xc_tap_high tap_high GND cap_cmim w=26u l=26u                           ; 1 pF, filters switching kick from the amplifier inputs
xc_tap_low tap_low GND cap_cmim w=26u l=26u

* VHI RAIL
* Each error node's compensation is split between GND and VCC in the ratio of its operating level, so
* at power-up the follower gate starts near that level and the rail comes up with VCC, ahead of the
* stage currents, whose gate node the source reference must first pull down. VHI's own decoupling is
* split the same way, because the VCC ramp couples through the interstage onto the output CE base and
* would otherwise drive the CE while the steering bases are still low.
xq_replica_high VCC VHI high_replica GND npn13G2 Nx=1                   ; Vbe replica of a steering device
xm_tail_high high_tail pmos_gate VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u                      ; 25 uA
xm_tap_high high_mirror tap_high high_tail high_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u         ; wide for a low Vgs, headroom at ss_cold
xm_sense_high HIGH_ERROR high_replica high_tail high_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; matches the tap side
xm_load_high high_mirror high_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; long for output resistance
xm_mirror_high HIGH_ERROR high_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; matches its load
xc_compensate_high HIGH_ERROR GND cap_cmim w=29.5u l=29.5u                   ; 2 pF dominant pole in all, a third of it to VCC
xc_compensate_high_up HIGH_ERROR VCC cap_cmim w=21.5u l=21.5u
xm_follow_high GND HIGH_GATE VHI VHI sg13_hv_pmos w=40u l=0.45u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u                      ; sinks up to 1 mA at ff_hot
xr_pull_high VCC VHI GND rsil w=2u l=230u                                ; 800 ohm, sources the base charge of a range edge
xc_high VHI GND cap_cmim w=23u l=23u                                     ; 4 pF in all, four fifths of it to VCC
xc_high_up VHI VCC cap_cmim w=46u l=46u

* VCB1 RAIL
* Sized as the VHI rail except the pull-up and the decoupling.
xq_replica_cascode VCC VCB1 cascode_replica GND npn13G2 Nx=1
xm_tail_cascode cascode_tail pmos_gate VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_tap_cascode cascode_mirror tap_high cascode_tail cascode_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sense_cascode CASCODE_ERROR cascode_replica cascode_tail cascode_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_load_cascode cascode_mirror cascode_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_mirror_cascode CASCODE_ERROR cascode_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_compensate_cascode CASCODE_ERROR GND cap_cmim w=29.5u l=29.5u
xc_compensate_cascode_up CASCODE_ERROR VCC cap_cmim w=21.5u l=21.5u
xm_follow_cascode GND CASCODE_GATE VCB1 VCB1 sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_pull_cascode VCC VCB1 GND rsil w=1u l=475u                            ; 3.3 kohm for a 60 uA load
xc_cascode VCB1 GND cap_cmim w=36u l=36u                                 ; 2 pF, no switching load

* VLO RAIL
* Sized as the VHI rail except the replica collector, the pull-up and the decoupling.
xq_replica_low low_collector VLO low_replica GND npn13G2 Nx=1
xr_replica_low_drop VCC low_collector GND rsil w=0.5u l=220u             ; 3 kohm, its Vce would otherwise reach 0.62 VCC
xm_tail_low low_tail pmos_gate VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_tap_low low_mirror tap_low low_tail low_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_sense_low LOW_ERROR low_replica low_tail low_tail sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm_load_low low_mirror low_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_mirror_low LOW_ERROR low_mirror GND GND sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_compensate_low LOW_ERROR GND cap_cmim w=45.5u l=45.5u                   ; 4 pF in all, the off-base load adds a pole
xc_compensate_low_up LOW_ERROR VCC cap_cmim w=24.5u l=24.5u
xm_follow_low GND LOW_GATE VLO VLO sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xr_pull_low VCC VLO GND rsil w=0.5u l=733u
xc_low VLO GND cap_cmim w=52u l=52u                                      ; 4 pF for the peaking capacitor charge

* RAIL SPAN
* A range edge moves base charge from VHI to VLO, which closes the gap between them and not their
* common level, so the decoupling that holds the gap sits across the two rails.
xc_span VHI VLO cap_cmim w=51.6u l=51.6u                                 ; 4 pF, keeps about 220 mV of the 300 mV gap at ss_hot

.ends molvga_bias
