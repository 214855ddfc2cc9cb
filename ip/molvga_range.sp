.subckt molvga_range RANGE VDDD VCC GND RSEL RSELB

* LEVEL SHIFTER
xm_set shift_b RANGE shift_enable GND sg13_hv_nmos w=64u l=0.45u ng=11 as=21.8p ad=21.8p ps=128.7u pd=128.7u            ; wide, RANGE gives only 1.08 V of drive
xm_enable shift_enable VDDD GND GND sg13_hv_nmos w=192u l=0.45u ng=32 as=65.3p ad=65.3p ps=384.7u pd=384.7u          ; 3 x set, no high range without VDDD
xm_reset shift VDDD RANGE GND sg13_hv_nmos w=72u l=0.45u ng=12 as=24.5p ad=24.5p ps=144.7u pd=144.7u                 ; common gate, needs no inverter and is off without VDDD
xm_keep shift shift_b VCC VCC sg13_hv_pmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u                  ; keeper only, the legs barely fight it
xm_keep_b shift_b shift VCC VCC sg13_hv_pmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* BOOSTED RISE
* A rising node gets a strong pull-up until it has risen. Its delayed copy falls late, so the pull-up stays off while a leg pulls the node down.
xm_boost shift_boost shift_b VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u            ; rise in about 0.3 ns at ss_hot
xm_boost_stop shift shift_late shift_boost VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_boost_b shift_b_boost shift VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_boost_stop_b shift_b shift_b_late shift_b_boost VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_delay_n shift_inverse shift GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_delay_p shift_inverse shift VCC VCC sg13_hv_pmos w=0.45u l=3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u         ; slow rise sets the late fall
xm_late_n shift_late shift_inverse GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; holds against coupling from the boost
xm_late_p shift_late shift_inverse VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; stops the boost quickly
xm_delay_b_n shift_b_inverse shift_b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_delay_b_p shift_b_inverse shift_b VCC VCC sg13_hv_pmos w=0.45u l=3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xm_late_b_n shift_b_late shift_b_inverse GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_late_b_p shift_b_late shift_b_inverse VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOW RANGE WITHOUT VDDD
xm_pull_down shift VCC GND GND sg13_hv_nmos w=0.45u l=70u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u              ; about 1 uA
xm_pull_up shift_b GND VCC VCC sg13_hv_pmos w=0.45u l=20u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u               ; about 1 uA

* VDDD DETECTOR
* The weak defaults alone lose to leakage of the 192u enable device and the keepers while RANGE is
* high and VDDD is absent, so an absent VDDD also clamps both shifter nodes to the low range.
xm_absent_up vddd_absent GND VCC VCC sg13_hv_pmos w=0.45u l=40u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u       ; about 0.5 uA, the only static current with VDDD up
xm_absent_down vddd_absent VDDD GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; wins from about 0.6 V of VDDD
xc_absent vddd_absent VCC cap_cmim w=8.1u l=8.1u                                                                    ; 100 fF, follows the VCC ramp so the clamps act from power-up
xm_present_up vddd_present vddd_absent VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_present_down vddd_present vddd_absent GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_clamp shift vddd_absent GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_clamp_b shift_b vddd_present VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* EARLY COPIES
* These small inverters are the only load the output stage puts on the shifter nodes.
xm_sel_early_p shift_fast shift_b VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_sel_early_n shift_fast shift_b GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; drops the kick before the make
xm_selb_early_p shift_b_fast shift VCC VCC sg13_hv_pmos w=24u l=0.45u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_selb_early_n shift_b_fast shift GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* BREAK-BEFORE-MAKE LATCH
* Each select is the inverse of the other, taken after its buffers, so a select can fall only once the other has risen.
xm_sel_wait sel_gate RSELB GND GND sg13_hv_nmos w=48u l=0.45u ng=8 as=16.3p ad=16.3p ps=96.68u pd=96.68u
xm_sel_hold sel_gate RSELB VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u               ; small, its rise only ends the kick fight
xm_selb_wait selb_gate RSEL GND GND sg13_hv_nmos w=48u l=0.45u ng=8 as=16.3p ad=16.3p ps=96.68u pd=96.68u
xm_selb_hold selb_gate RSEL VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OUTPUT BUFFERS
* The kick flips the latch on a RANGE edge. It holds the driver input a few hundred mV above ground against the buffer pmos
* until the other select has fallen, which costs a short crowbar current at each edge.
xm_sel_kick sel_drive shift_fast GND GND sg13_hv_nmos w=64u l=0.45u ng=11 as=21.8p ad=21.8p ps=128.7u pd=128.7u
xm_sel_buffer_p sel_drive sel_gate VCC VCC sg13_hv_pmos w=80u l=0.45u ng=13 as=27.2p ad=27.2p ps=160.7u pd=160.7u
xm_sel_buffer_n sel_drive sel_gate GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; the kick does the fast fall
xm_sel_out_p RSEL sel_drive VCC VCC sg13_hv_pmos w=128u l=0.45u ng=21 as=43.5p ad=43.5p ps=256.7u pd=256.7u           ; 12 switch gates, about 0.8 pF
xm_sel_out_n RSEL sel_drive GND GND sg13_hv_nmos w=96u l=0.45u ng=16 as=32.6p ad=32.6p ps=192.7u pd=192.7u
xm_selb_kick selb_drive shift_b_fast GND GND sg13_hv_nmos w=64u l=0.45u ng=11 as=21.8p ad=21.8p ps=128.7u pd=128.7u
xm_selb_buffer_p selb_drive selb_gate VCC VCC sg13_hv_pmos w=80u l=0.45u ng=13 as=27.2p ad=27.2p ps=160.7u pd=160.7u
xm_selb_buffer_n selb_drive selb_gate GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_selb_out_p RSELB selb_drive VCC VCC sg13_hv_pmos w=128u l=0.45u ng=21 as=43.5p ad=43.5p ps=256.7u pd=256.7u
xm_selb_out_n RSELB selb_drive GND GND sg13_hv_nmos w=96u l=0.45u ng=16 as=32.6p ad=32.6p ps=192.7u pd=192.7u

.ends molvga_range
