Sleep header, rail detectors and wordline clamps on a modelled periphery
.include cells/vt_header.spice
.include cells/vt_pgood.spice
.include cells/vt_clamps.spice
.include cells/vt_wldrv.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbench bench 0 {vdd}
vcontrol vddc 0 {vdd}
vramp ramp 0 pwl(0 {0.7*vdd} 200n {0.7*vdd} 800n {vdd})

* current sense, the sleep figure counts the header, clamps and detector
vsense_header vdd vdd_header 0
vsense_clamps vdd vdd_clamps 0
vsense_pgood vdd vdd_pgood 0
vsense_probe vdd vdd_probe 0
vsense_burst vvdd vvdd_burst 0

* controls through bench drivers
vhdr_off_in hdr_off_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 140n 0 140.1n {vdd})
vclamp_in clamp_in 0 pwl(0 {vdd} 14n {vdd} 14.1n 0 130n 0 130.1n {vdd})
vburst_in burst_in 0 pulse({vdd} 0 20n 0.1n 0.1n 10n 20n 5)
vfight_in fight_in 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 135n 0 135.1n {vdd})
xdrv_hdr_off hdr_off_in 0 0 bench bench hdr_off sky130_fd_sc_hd__buf_2
xdrv_clamp clamp_in 0 0 bench bench clamp sky130_fd_sc_hd__buf_2
xdrv_burst burst_in 0 0 bench bench burst sky130_fd_sc_hd__buf_2
xdrv_fight fight_in 0 0 bench bench fight sky130_fd_sc_hd__buf_2
xdrv_precharge 0 0 0 bench bench pre_b sky130_fd_sc_hd__buf_2

* blocks under test
xheader hdr_off last vvdd vdd_header 0 vt_header
xpgood hdr_off last vvdd rbl vgood rgood vdd_pgood 0 vt_pgood
xclamps clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd_clamps 0 vt_clamps

* detector outputs into controller gates
xvgood_load1 vgood 0 0 vddc vddc vgood_y1 sky130_fd_sc_hd__inv_1
xvgood_load2 vgood 0 0 vddc vddc vgood_y2 sky130_fd_sc_hd__inv_1
xrgood_load rgood 0 0 vddc vddc rgood_y sky130_fd_sc_hd__inv_1

* periphery capacitance precharged at wake
cvvdd vvdd 0 1.5p

* periphery leakage, four inverters with 50 um of 0.15 um pfet off, about 2.6 uA at ff 85 C
xleak1p leak1 0 vvdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xleak1n leak1 0 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xleak2p leak2 leak1 vvdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xleak2n leak2 leak1 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xleak3p leak3 leak2 vvdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xleak3n leak3 leak2 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xleak4p leak4 leak3 vvdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xleak4n leak4 leak3 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* access burst, 1.2 pF swung to VDD every 20 ns, about 2.2 pC a cycle with peaks of 3 to 6 mA
xburst1p burst_out burst vvdd_burst vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29
xburst2p burst_out burst vvdd_burst vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29
xburst3p burst_out burst vvdd_burst vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29
xburstn burst_out burst 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cburst burst_out 0 1.2p

* a wordline driver selected and enabled against its clamp while CLAMP is high, a bound on any
* glitch of the decoder during wake or sleep entry
xdrv_select bench 0 0 bench bench select sky130_fd_sc_hd__buf_2
xword select select fight wl0 vvdd vdd 0 vt_wldrv

* wordline loads, 34 pass-gate gates and 8 fF of wire each
cwl0 wl0 0 33f
cwl1 wl1 0 33f
cwl2 wl2 0 33f
cwl3 wl3 0 33f
cwl4 wl4 0 33f
cwl5 wl5 0 33f
cwl6 wl6 0 33f
cwl7 wl7 0 33f
cwl8 wl8 0 33f
cwl9 wl9 0 33f
cwl10 wl10 0 33f
cwl11 wl11 0 33f
cwl12 wl12 0 33f
cwl13 wl13 0 33f
cwl14 wl14 0 33f
cwl15 wl15 0 33f
crwl rwl 0 33f

* replica bitline with its precharge device, held on
xrblpre rbl pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
crbl rbl 0 30f

* threshold probe, a second detector whose inputs follow a ramp of 0.05% of VDD a nanosecond
xdrv_probe_rail bench 0 0 ramp ramp probe_rail sky130_fd_sc_hd__buf_2
xdrv_probe_rbl bench 0 0 ramp ramp probe_rbl sky130_fd_sc_hd__buf_2
vprobe_last_in probe_last_in 0 pwl(0 0 150n 0 150.1n {vdd})
xdrv_probe_last probe_last_in 0 0 bench bench probe_last sky130_fd_sc_hd__buf_2
xdrv_probe_off 0 0 0 bench bench probe_off sky130_fd_sc_hd__buf_2
* the probe inputs carry the VVDD and RBL capacitance, so the detector's kickback is realistic
cprobe_rail probe_rail 0 1.5p
cprobe_rbl probe_rbl 0 30f
xprobe probe_off probe_last probe_rail probe_rbl probe_vgood probe_rgood vdd_probe 0 vt_pgood
xprobe_load1 probe_vgood 0 0 vddc vddc probe_y1 sky130_fd_sc_hd__inv_1
xprobe_load2 probe_rgood 0 0 vddc vddc probe_y2 sky130_fd_sc_hd__inv_1

.ic v(vvdd)=0 v(rbl)=0 v(burst_out)=0 v(leak1)=0 v(leak2)=0 v(leak3)=0 v(leak4)=0

.control
save v(vvdd) v(hdr_off) v(vgood) v(rgood) v(last) v(rbl) v(wl0) v(probe_rail) v(probe_vgood) v(probe_rgood) v(vdd) v(supply) i(vsense_header) i(vsense_clamps) i(vsense_pgood) i(vsense_burst)

* wake, access burst, sleep entry and the threshold probe, with a fine step because the detectors
* decide in about 0.1 ns
tran 10p 900n 0 20p
let vdd_v = v(supply)[0]
let half = vdd_v / 2
let ninety = 0.9 * vdd_v
let i_supply = (v(supply) - v(vdd)) / 1
meas tran t_vvdd90 trig v(hdr_off) val=$&half fall=1 targ v(vvdd) val=$&ninety rise=1
meas tran t_last trig v(hdr_off) val=$&half fall=1 targ v(last) val=$&half rise=1
meas tran t_vgood trig v(hdr_off) val=$&half fall=1 targ v(vgood) val=$&half rise=1
meas tran t_rgood trig v(hdr_off) val=$&half fall=1 targ v(rgood) val=$&half rise=1
meas tran i_inrush max i_supply from=2n to=14n
meas tran vvdd_burst_min min v(vvdd) from=20n to=125n
meas tran vgood_burst_min min v(vgood) from=20n to=125n
meas tran i_burst_peak max i(vsense_burst) from=20n to=125n
meas tran i_pgood_active avg i(vsense_pgood) from=15n to=19n
meas tran wl_wake_max max v(wl0) from=2n to=14n
meas tran wl_entry_max max v(wl0) from=131n to=900n
meas tran vgood_fall trig v(hdr_off) val=$&half rise=1 targ v(vgood) val=$&half fall=1
meas tran probe_vgood_at when v(probe_vgood)=$&half rise=1
meas tran probe_rgood_at when v(probe_rgood)=$&half rise=1
meas tran probe_rail_vgood find v(probe_rail) at=probe_vgood_at
meas tran probe_rail_rgood find v(probe_rail) at=probe_rgood_at
let t_vvdd90_ns = t_vvdd90 * 1e9
let t_last_ns = t_last * 1e9
let t_vgood_ns = t_vgood * 1e9
let t_rgood_ns = t_rgood * 1e9
let t_vgood_off_ns = vgood_fall * 1e9
let i_inrush_ma = i_inrush * 1e3
let droop_pct = 100 * (vdd_v - vvdd_burst_min) / vdd_v
let i_burst_peak_ma = i_burst_peak * 1e3
let i_pgood_active_ua = abs(i_pgood_active) * 1e6
let wl_clamped_mv = 1e3 * max(wl_wake_max, wl_entry_max)
let vgood_trip_pct = 100 * probe_rail_vgood / vdd_v
let rgood_trip_pct = 100 * probe_rail_rgood / vdd_v
echo "t_vvdd90_ns = $&t_vvdd90_ns"
echo "t_last_ns = $&t_last_ns"
echo "t_vgood_ns = $&t_vgood_ns"
echo "t_rgood_ns = $&t_rgood_ns"
echo "t_vgood_off_ns = $&t_vgood_off_ns"
echo "i_inrush_ma = $&i_inrush_ma"
echo "i_burst_peak_ma = $&i_burst_peak_ma"
echo "droop_pct = $&droop_pct"
echo "vgood_burst_min_v = $&vgood_burst_min"
echo "i_pgood_active_ua = $&i_pgood_active_ua"
echo "wl_clamped_mv = $&wl_clamped_mv"
echo "vgood_trip_pct = $&vgood_trip_pct"
echo "rgood_trip_pct = $&rgood_trip_pct"

* sleep, the same sequence run on to 20 us for the leakage once VVDD has settled
tran 10p 20u 0 1n
let i_sleep = i(vsense_header) + i(vsense_clamps) + i(vsense_pgood)
meas tran i_sleep_avg avg i_sleep from=19u to=20u
meas tran i_sleep_early avg i_sleep from=9u to=10u
meas tran vvdd_sleep find v(vvdd) at=20u
meas tran vgood_sleep max v(vgood) from=145n to=20u
meas tran rgood_sleep max v(rgood) from=145n to=20u
let i_sleep_hdr_ua = abs(i_sleep_avg) * 1e6
let i_sleep_10us_ua = abs(i_sleep_early) * 1e6
echo "i_sleep_10us_ua = $&i_sleep_10us_ua"
echo "i_sleep_hdr_ua = $&i_sleep_hdr_ua"
echo "vvdd_sleep_v = $&vvdd_sleep"
echo "vgood_sleep_v = $&vgood_sleep"
echo "rgood_sleep_v = $&rgood_sleep"
.endc
