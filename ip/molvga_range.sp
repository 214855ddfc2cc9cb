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

* BREAK-BEFORE-MAKE LATCH
* Each NAND takes the other select from the far end of its buffers, so a select can only fall once the other has risen.
xm_sel_nand_p sel_nand shift_b VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sel_hold sel_nand RSELB VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_sel_nand_n sel_nand shift_b sel_stack GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_sel_wait sel_stack RSELB GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_selb_nand_p selb_nand shift VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_selb_hold selb_nand RSEL VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm_selb_nand_n selb_nand shift selb_stack GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm_selb_wait selb_stack RSEL GND GND sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* OUTPUT BUFFERS
xm_sel_mid_p sel_mid sel_nand VCC VCC sg13_hv_pmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_sel_mid_n sel_mid sel_nand GND GND sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_sel_out_p RSEL sel_mid VCC VCC sg13_hv_pmos w=72u l=0.45u ng=6 as=24.5p ad=24.5p ps=146.7u pd=146.7u
xm_sel_out_n RSEL sel_mid GND GND sg13_hv_nmos w=36u l=0.45u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u
xm_selb_mid_p selb_mid selb_nand VCC VCC sg13_hv_pmos w=24u l=0.45u ng=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm_selb_mid_n selb_mid selb_nand GND GND sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_selb_out_p RSELB selb_mid VCC VCC sg13_hv_pmos w=72u l=0.45u ng=6 as=24.5p ad=24.5p ps=146.7u pd=146.7u
xm_selb_out_n RSELB selb_mid GND GND sg13_hv_nmos w=36u l=0.45u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u

.ends molvga_range
