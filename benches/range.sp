molvga_range testbench

* SUPPLIES
vsupply supply 0 pwl(0 0 100n 0 1.1u {vdd})
lwire supply wire 0.5n
rwire wire vcc 0.2
vicc vcc vcc_dut 0
vdsupply dsupply 0 pwl(0 0 3.5u 0 4u {vddd})
ldwire dsupply dwire 0.5n
rdwire dwire vddd 0.2
viddd vddd vddd_dut 0

* RANGE high once with VDDD absent, then the two steps at 5 us and 7 us
vrange range_source 0 pwl(0 0 2u 0 2.00005u {vddd} 3u {vddd} 3.00005u 0
+ 5u 0 5.00005u {vddd} 7u {vddd} 7.00005u 0)
rrange range_source range 200

xdut range vddd_dut vcc_dut 0 rsel rselb molvga_range

* BASE SWITCHES
vhi vhi_rail 0 2.07
vlo vlo_rail 0 1.77

xm_sel_hi1 base_sel_hi1 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi1 base_sel_hi1 0 600f
xm_sel_hi2 base_sel_hi2 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi2 base_sel_hi2 0 600f
xm_sel_hi3 base_sel_hi3 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi3 base_sel_hi3 0 600f
xm_sel_hi4 base_sel_hi4 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi4 base_sel_hi4 0 600f
xm_sel_hi5 base_sel_hi5 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi5 base_sel_hi5 0 600f
xm_sel_hi6 base_sel_hi6 rsel vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_hi6 base_sel_hi6 0 600f
xm_sel_lo1 base_sel_lo1 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo1 base_sel_lo1 0 600f
xm_sel_lo2 base_sel_lo2 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo2 base_sel_lo2 0 600f
xm_sel_lo3 base_sel_lo3 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo3 base_sel_lo3 0 600f
xm_sel_lo4 base_sel_lo4 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo4 base_sel_lo4 0 600f
xm_sel_lo5 base_sel_lo5 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo5 base_sel_lo5 0 600f
xm_sel_lo6 base_sel_lo6 rsel vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_sel_lo6 base_sel_lo6 0 600f

xm_selb_hi1 base_selb_hi1 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi1 base_selb_hi1 0 600f
xm_selb_hi2 base_selb_hi2 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi2 base_selb_hi2 0 600f
xm_selb_hi3 base_selb_hi3 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi3 base_selb_hi3 0 600f
xm_selb_hi4 base_selb_hi4 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi4 base_selb_hi4 0 600f
xm_selb_hi5 base_selb_hi5 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi5 base_selb_hi5 0 600f
xm_selb_hi6 base_selb_hi6 rselb vhi_rail vhi_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_hi6 base_selb_hi6 0 600f
xm_selb_lo1 base_selb_lo1 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo1 base_selb_lo1 0 600f
xm_selb_lo2 base_selb_lo2 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo2 base_selb_lo2 0 600f
xm_selb_lo3 base_selb_lo3 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo3 base_selb_lo3 0 600f
xm_selb_lo4 base_selb_lo4 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo4 base_selb_lo4 0 600f
xm_selb_lo5 base_selb_lo5 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo5 base_selb_lo5 0 600f
xm_selb_lo6 base_selb_lo6 rselb vlo_rail vlo_rail sg13_hv_pmos w=30u l=0.45u ng=3 as=10.2p ad=10.2p ps=60.7u pd=60.7u
c_selb_lo6 base_selb_lo6 0 600f

.control
save v(vcc_dut) v(vddd_dut) v(range) v(rsel) v(rselb) i(vicc) i(viddd)
tran 1n 8u

* VDDD ABSENT
meas tran rsel_off_a avg v(rsel) from=1.5u to=2u
meas tran rselb_off_a avg v(rselb) from=1.5u to=2u
meas tran rsel_off_b avg v(rsel) from=2.5u to=3u
meas tran rselb_off_b avg v(rselb) from=2.5u to=3u
meas tran vcc_off avg v(vcc_dut) from=1.5u to=2u

* SETTLED RANGES
meas tran vcc_on avg v(vcc_dut) from=4.5u to=5u
meas tran rsel_low avg v(rsel) from=4.5u to=5u
meas tran rselb_low avg v(rselb) from=4.5u to=5u
meas tran icc_low avg i(vicc) from=4.5u to=5u
meas tran iddd_low avg i(viddd) from=4.5u to=5u
meas tran rsel_high avg v(rsel) from=6.5u to=7u
meas tran rselb_high avg v(rselb) from=6.5u to=7u
meas tran icc_high avg i(vicc) from=6.5u to=7u
meas tran iddd_high avg i(viddd) from=6.5u to=7u

* EDGES
* Settled is within 5% of a rail. A switch is off once its gate is above VHI less its threshold, which is below 0.8 VCC at every corner, so the gap is taken at 0.8 VCC.
meas tran vddd_on avg v(vddd_dut) from=4.5u to=5u
let half = vddd_on/2
let top = 0.95*vcc_on
let bottom = 0.05*vcc_on
let open = 0.8*vcc_on
meas tran range_up when v(range)=$&half rise=last
meas tran range_down when v(range)=$&half fall=last
meas tran sel_up when v(rsel)=$&top rise=last
meas tran selb_down when v(rselb)=$&bottom fall=last
meas tran sel_down when v(rsel)=$&bottom fall=last
meas tran selb_up when v(rselb)=$&top rise=last
meas tran sel_open when v(rsel)=$&open rise=last
meas tran selb_close when v(rselb)=$&open fall=last
meas tran selb_open when v(rselb)=$&open rise=last
meas tran sel_close when v(rsel)=$&open fall=last

* RESULTS
let rsel_off_v = rsel_off_a
if rsel_off_b > rsel_off_a
  let rsel_off_v = rsel_off_b
end
let rselb_off_v = rselb_off_a
if rselb_off_b < rselb_off_a
  let rselb_off_v = rselb_off_b
end
let rselb_off_drop_v = vcc_off - rselb_off_v
let rsel_low_v = rsel_low
let rselb_low_v = rselb_low
let rsel_high_v = rsel_high
let rselb_high_v = rselb_high
let delay_up_ns = (sel_up - range_up)*1e9
if selb_down > sel_up
  let delay_up_ns = (selb_down - range_up)*1e9
end
let delay_down_ns = (sel_down - range_down)*1e9
if selb_up > sel_down
  let delay_down_ns = (selb_up - range_down)*1e9
end
let gap_up_ps = (selb_close - sel_open)*1e12
let gap_down_ps = (sel_close - selb_open)*1e12
let static_low_ua = (icc_low + iddd_low)*1e6
let static_high_ua = (icc_high + iddd_high)*1e6
print rsel_off_v rselb_off_v rselb_off_drop_v rsel_low_v rselb_low_v rsel_high_v rselb_high_v
print delay_up_ns delay_down_ns gap_up_ps gap_down_ps static_low_ua static_high_ua
.endc
.end
