column group of bit 0: 4 x 16 cells, precharge, mux, decode, write driver and sense amplifier
.include cells/vt_bitcell.spice
.include cells/vt_precharge.spice
.include cells/vt_colmux.spice
.include cells/vt_coldec.spice
.include cells/vt_wdrv.spice
.include cells/vt_sa.spice

* supplies; vvdd stands in for the header with its own 1 ohm
Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Rvvdd supply vvdd 1
Vbench bench 0 {vdd}

* bench drivers, read wordline pulse in ns
.param twlread=0.7
Va1 a1_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd} 105.5n {vdd}
+ 105.55n 0 125.5n 0 125.55n {vdd})
Va0 a0_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd})
Vweq weq_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd} 45.5n {vdd}
+ 45.55n 0 85.5n 0 85.55n {vdd} 105.5n {vdd}
+ 105.55n 0 125.5n 0 125.55n {vdd} 145.5n {vdd}
+ 145.55n 0)
Vd d_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd} 25.5n {vdd}
+ 25.55n 0 125.5n 0 125.55n {vdd})
Vpre_b pre_b_src 0 pwl(
+ 0 0 5.3n 0 5.35n {vdd} 8.2n {vdd}
+ 8.25n 0 25.3n 0 25.35n {vdd} 28.2n {vdd}
+ 28.25n 0 45.3n 0 45.35n {vdd} 48.2n {vdd}
+ 48.25n 0 65.3n 0 65.35n {vdd} 68.2n {vdd}
+ 68.25n 0 85.3n 0 85.35n {vdd} 88.2n {vdd}
+ 88.25n 0 105.3n 0 105.35n {vdd} 108.2n {vdd}
+ 108.25n 0 125.3n 0 125.35n {vdd} 128.2n {vdd}
+ 128.25n 0 145.3n 0 145.35n {vdd} 148.2n {vdd}
+ 148.25n 0 165.3n 0 165.35n {vdd} 168.2n {vdd}
+ 168.25n 0)
Vwl15 wl15_src 0 pwl(
+ 0 0 6.3n 0 6.35n {vdd} 7.8n {vdd}
+ 7.85n 0 46.3n 0 46.35n {vdd} {(46.3+twlread)*1e-9} {vdd}
+ {(46.35+twlread)*1e-9} 0 86.3n 0 86.35n {vdd} 87.8n {vdd}
+ 87.85n 0 146.3n 0 146.35n {vdd} {(146.3+twlread)*1e-9} {vdd}
+ {(146.35+twlread)*1e-9} 0)
Vwl0 wl0_src 0 pwl(
+ 0 0 26.3n 0 26.35n {vdd} 27.8n {vdd}
+ 27.85n 0 66.3n 0 66.35n {vdd} {(66.3+twlread)*1e-9} {vdd}
+ {(66.35+twlread)*1e-9} 0 106.3n 0 106.35n {vdd} {(106.3+twlread)*1e-9} {vdd}
+ {(106.35+twlread)*1e-9} 0 126.3n 0 126.35n {vdd} 127.8n {vdd}
+ 127.85n 0 166.3n 0 166.35n {vdd} {(166.3+twlread)*1e-9} {vdd}
+ {(166.35+twlread)*1e-9} 0)
Vsae sae_src 0 pwl(
+ 0 0 {(46.3+twlread)*1e-9} 0 {(46.35+twlread)*1e-9} {vdd} 48.2n {vdd}
+ 48.25n 0 {(66.3+twlread)*1e-9} 0 {(66.35+twlread)*1e-9} {vdd} 68.2n {vdd}
+ 68.25n 0 {(106.3+twlread)*1e-9} 0 {(106.35+twlread)*1e-9} {vdd} 108.2n {vdd}
+ 108.25n 0 {(146.3+twlread)*1e-9} 0 {(146.35+twlread)*1e-9} {vdd} 148.2n {vdd}
+ 148.25n 0 {(166.3+twlread)*1e-9} 0 {(166.35+twlread)*1e-9} {vdd} 168.2n {vdd}
+ 168.25n 0)
Vwen wen_src 0 pwl(
+ 0 0 6.3n 0 6.35n {vdd} 7.9n {vdd}
+ 7.95n 0 26.3n 0 26.35n {vdd} 27.9n {vdd}
+ 27.95n 0 86.3n 0 86.35n {vdd} 87.9n {vdd}
+ 87.95n 0 126.3n 0 126.35n {vdd} 127.9n {vdd}
+ 127.95n 0)
Xa1_buf a1_src 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
Xa0_buf a0_src 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
Xweq_buf weq_src 0 0 bench bench weq sky130_fd_sc_hd__buf_2
Xd_buf d_src 0 0 bench bench d sky130_fd_sc_hd__buf_2
Xpre_b_buf pre_b_src 0 0 bench bench pre_b sky130_fd_sc_hd__buf_2
Xwl15_buf wl15_src 0 0 bench bench wl15 sky130_fd_sc_hd__buf_2
Xwl0_buf wl0_src 0 0 bench bench wl0 sky130_fd_sc_hd__buf_2
Xsae_buf sae_src 0 0 bench bench sae sky130_fd_sc_hd__buf_2
Xwen_buf wen_src 0 0 bench bench wen sky130_fd_sc_hd__buf_2

* array, rows 1 to 14 held off
Xr0c0 bl0 blb0 wl0 vdd 0 vt_bitcell
Xr0c1 bl1 blb1 wl0 vdd 0 vt_bitcell
Xr0c2 bl2 blb2 wl0 vdd 0 vt_bitcell
Xr0c3 bl3 blb3 wl0 vdd 0 vt_bitcell
Xr1c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr1c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr1c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr1c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr2c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr2c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr2c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr2c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr3c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr3c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr3c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr3c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr4c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr4c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr4c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr4c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr5c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr5c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr5c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr5c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr6c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr6c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr6c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr6c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr7c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr7c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr7c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr7c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr8c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr8c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr8c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr8c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr9c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr9c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr9c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr9c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr10c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr10c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr10c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr10c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr11c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr11c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr11c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr11c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr12c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr12c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr12c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr12c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr13c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr13c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr13c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr13c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr14c0 bl0 blb0 0 vdd 0 vt_bitcell
Xr14c1 bl1 blb1 0 vdd 0 vt_bitcell
Xr14c2 bl2 blb2 0 vdd 0 vt_bitcell
Xr14c3 bl3 blb3 0 vdd 0 vt_bitcell
Xr15c0 bl0 blb0 wl15 vdd 0 vt_bitcell
Xr15c1 bl1 blb1 wl15 vdd 0 vt_bitcell
Xr15c2 bl2 blb2 wl15 vdd 0 vt_bitcell
Xr15c3 bl3 blb3 wl15 vdd 0 vt_bitcell

* wire loads: bitline wire, data line wire, and the other 13 cells of a driven wordline with its wire
Cbl0 bl0 0 5f
Cblb0 blb0 0 5f
Cbl1 bl1 0 5f
Cblb1 blb1 0 5f
Cbl2 bl2 0 5f
Cblb2 blb2 0 5f
Cbl3 bl3 0 5f
Cblb3 blb3 0 5f
Cdl dl 0 4f
Cdlb dlb 0 4f
Cwl0 wl0 0 26f
Cwl15 wl15 0 26f

* column periphery
Xpre0 pre_b bl0 blb0 vvdd vdd vt_precharge
Xpre1 pre_b bl1 blb1 vvdd vdd vt_precharge
Xpre2 pre_b bl2 blb2 vvdd vdd vt_precharge
Xpre3 pre_b bl3 blb3 vvdd vdd vt_precharge
Xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b dl dlb vvdd vdd 0 vt_colmux
Xdec a1 a0 weq rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vvdd vdd 0 vt_coldec
Xwdrv d wen dl dlb vvdd vdd 0 vt_wdrv
Xsa dl dlb sae out outb vvdd vdd 0 vt_sa

* the muxes of bits 1 to 3 load the decoder, their columns parked at vvdd
Xmuxload1 vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b dlload1 dlbload1 vvdd vdd 0 vt_colmux
Xmuxload2 vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b dlload2 dlbload2 vvdd vdd 0 vt_colmux
Xmuxload3 vvdd vvdd vvdd vvdd vvdd vvdd vvdd vvdd rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b dlload3 dlbload3 vvdd vdd 0 vt_colmux

* stand-in for the output latch inputs
Xoutload out 0 0 vdd vdd outload sky130_fd_sc_hd__inv_1
Xoutbload outb 0 0 vdd vdd outbload sky130_fd_sc_hd__inv_1

* stored data
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr0c1.q)={vdd} v(xr0c1.qb)=0
.ic v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd}
.ic v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd}
.ic v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr2c1.q)={vdd} v(xr2c1.qb)=0
.ic v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0
.ic v(xr3c0.q)={vdd} v(xr3c0.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd}
.ic v(xr3c2.q)={vdd} v(xr3c2.qb)=0 v(xr3c3.q)=0 v(xr3c3.qb)={vdd}
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr4c1.q)={vdd} v(xr4c1.qb)=0
.ic v(xr4c2.q)=0 v(xr4c2.qb)={vdd} v(xr4c3.q)={vdd} v(xr4c3.qb)=0
.ic v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd}
.ic v(xr5c2.q)={vdd} v(xr5c2.qb)=0 v(xr5c3.q)=0 v(xr5c3.qb)={vdd}
.ic v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr6c1.q)={vdd} v(xr6c1.qb)=0
.ic v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0
.ic v(xr7c0.q)={vdd} v(xr7c0.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd}
.ic v(xr7c2.q)={vdd} v(xr7c2.qb)=0 v(xr7c3.q)=0 v(xr7c3.qb)={vdd}
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr8c1.q)={vdd} v(xr8c1.qb)=0
.ic v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr8c3.q)={vdd} v(xr8c3.qb)=0
.ic v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)={vdd}
.ic v(xr9c2.q)={vdd} v(xr9c2.qb)=0 v(xr9c3.q)=0 v(xr9c3.qb)={vdd}
.ic v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr10c1.q)={vdd} v(xr10c1.qb)=0
.ic v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0
.ic v(xr11c0.q)={vdd} v(xr11c0.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)={vdd}
.ic v(xr11c2.q)={vdd} v(xr11c2.qb)=0 v(xr11c3.q)=0 v(xr11c3.qb)={vdd}
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr12c1.q)={vdd} v(xr12c1.qb)=0
.ic v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr12c3.q)={vdd} v(xr12c3.qb)=0
.ic v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)={vdd}
.ic v(xr13c2.q)={vdd} v(xr13c2.qb)=0 v(xr13c3.q)=0 v(xr13c3.qb)={vdd}
.ic v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr14c1.q)={vdd} v(xr14c1.qb)=0
.ic v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd}
.ic v(xr15c2.q)={vdd} v(xr15c2.qb)=0 v(xr15c3.q)=0 v(xr15c3.qb)={vdd}

.csparam vhalf={vdd/2}
.csparam vtop={vdd-0.02}
.csparam vlow={vdd/10}
.tran 10p 186n

.control
run
let sep = abs(v(out) - v(outb))
let blmin = (v(bl3) + v(blb3) - abs(v(bl3) - v(blb3))) / 2
let dlmin = (v(dl) + v(dlb) - abs(v(dl) - v(dlb))) / 2
let q15 = v(xr15c3.q) - v(xr15c3.qb)
let q0 = v(xr0c3.q) - v(xr0c3.qb)
let read_errors = 0
let dv_row15_mv = 1e6
let dv_row0_mv = 1e6
let t_sa_ns = 0
let t_flip_ns = 0
let t_bl10_ns = 0
let t_restore_ns = 0
let t_dl200_ns = 0

* write row 15, column 3, data 1
let twl = 1
meas tran twl when v(wl15)=vhalf rise=1 > /dev/null
let tflip = 1
meas tran tflip when q15=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_row15_1_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
let tstart = 1
meas tran tstart when v(pre_b)=vhalf rise=1 > /dev/null
let tlow = 1
meas tran tlow when blmin=vlow fall=1 td=tstart > /dev/null
let tl = (tlow - twl) * 1e9
let t_bl10_ns = t_bl10_ns gt tl ? t_bl10_ns : tl
let tpre = 1
meas tran tpre when v(pre_b)=vhalf fall=1 > /dev/null
let tbl = 1
meas tran tbl when blmin=vtop rise=1 td=tpre > /dev/null
let tdl = 1
meas tran tdl when dlmin=vtop rise=1 td=tpre > /dev/null
let tr = ((tbl gt tdl ? tbl : tdl) - tpre) * 1e9
let t_restore_ns = t_restore_ns gt tr ? t_restore_ns : tr

* write row 0, column 3, data 0
let twl = 1
meas tran twl when v(wl0)=vhalf rise=1 > /dev/null
let tflip = 1
meas tran tflip when q0=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_row0_0_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
let tstart = 1
meas tran tstart when v(pre_b)=vhalf rise=2 > /dev/null
let tlow = 1
meas tran tlow when blmin=vlow fall=1 td=tstart > /dev/null
let tl = (tlow - twl) * 1e9
let t_bl10_ns = t_bl10_ns gt tl ? t_bl10_ns : tl
let tpre = 1
meas tran tpre when v(pre_b)=vhalf fall=2 > /dev/null
let tbl = 1
meas tran tbl when blmin=vtop rise=1 td=tpre > /dev/null
let tdl = 1
meas tran tdl when dlmin=vtop rise=1 td=tpre > /dev/null
let tr = ((tbl gt tdl ? tbl : tdl) - tpre) * 1e9
let t_restore_ns = t_restore_ns gt tr ? t_restore_ns : tr

* read row 15, column 3, data 1
let tsae = 1
meas tran tsae when v(sae)=vhalf rise=1 > /dev/null
let tstrobe = tsae + 0.8e-9
meas tran bl find v(bl3) at=tsae > /dev/null
meas tran blb find v(blb3) at=tsae > /dev/null
let dv = (bl - blb) * 1e3
echo "dv_row15_1_mv = $&dv"
let dv_row15_mv = dv_row15_mv lt dv ? dv_row15_mv : dv
meas tran out_strobe find v(out) at=tstrobe > /dev/null
meas tran outb_strobe find v(outb) at=tstrobe > /dev/null
let read_errors = read_errors + ((out_strobe gt vhalf) and (outb_strobe lt vhalf) ? 0 : 1)
let dldiff = (v(dl) - v(dlb))
meas tran twlr when v(wl15)=vhalf rise=2 > /dev/null
let tdl200 = 1
meas tran tdl200 when dldiff=0.2 rise=1 td=twlr > /dev/null
let tdl = (tdl200 - twlr) * 1e9
let t_dl200_ns = t_dl200_ns gt tdl ? t_dl200_ns : tdl
let tres = 1
meas tran tres when sep=vhalf rise=1 td=tsae > /dev/null
let tsa = (tres - tsae) * 1e9
let t_sa_ns = t_sa_ns gt tsa ? t_sa_ns : tsa

* read row 0, column 3, data 0
let tsae = 1
meas tran tsae when v(sae)=vhalf rise=2 > /dev/null
let tstrobe = tsae + 0.8e-9
meas tran bl find v(bl3) at=tsae > /dev/null
meas tran blb find v(blb3) at=tsae > /dev/null
let dv = -(bl - blb) * 1e3
echo "dv_row0_0_mv = $&dv"
let dv_row0_mv = dv_row0_mv lt dv ? dv_row0_mv : dv
meas tran out_strobe find v(out) at=tstrobe > /dev/null
meas tran outb_strobe find v(outb) at=tstrobe > /dev/null
let read_errors = read_errors + ((out_strobe lt vhalf) and (outb_strobe gt vhalf) ? 0 : 1)
let tres = 1
meas tran tres when sep=vhalf rise=1 td=tsae > /dev/null
let tsa = (tres - tsae) * 1e9
let t_sa_ns = t_sa_ns gt tsa ? t_sa_ns : tsa

* write row 15, column 3, data 0
let twl = 1
meas tran twl when v(wl15)=vhalf rise=3 > /dev/null
let tflip = 1
meas tran tflip when q15=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_row15_0_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
let tstart = 1
meas tran tstart when v(pre_b)=vhalf rise=5 > /dev/null
let tlow = 1
meas tran tlow when blmin=vlow fall=1 td=tstart > /dev/null
let tl = (tlow - twl) * 1e9
let t_bl10_ns = t_bl10_ns gt tl ? t_bl10_ns : tl
let tpre = 1
meas tran tpre when v(pre_b)=vhalf fall=5 > /dev/null
let tbl = 1
meas tran tbl when blmin=vtop rise=1 td=tpre > /dev/null
let tdl = 1
meas tran tdl when dlmin=vtop rise=1 td=tpre > /dev/null
let tr = ((tbl gt tdl ? tbl : tdl) - tpre) * 1e9
let t_restore_ns = t_restore_ns gt tr ? t_restore_ns : tr

* read row 0, column 1, data 1
let tsae = 1
meas tran tsae when v(sae)=vhalf rise=3 > /dev/null
let tstrobe = tsae + 0.8e-9
meas tran bl find v(bl1) at=tsae > /dev/null
meas tran blb find v(blb1) at=tsae > /dev/null
let dv = (bl - blb) * 1e3
echo "dv_row0_column1_mv = $&dv"
meas tran out_strobe find v(out) at=tstrobe > /dev/null
meas tran outb_strobe find v(outb) at=tstrobe > /dev/null
let read_errors = read_errors + ((out_strobe gt vhalf) and (outb_strobe lt vhalf) ? 0 : 1)
let tres = 1
meas tran tres when sep=vhalf rise=1 td=tsae > /dev/null
let tsa = (tres - tsae) * 1e9
let t_sa_ns = t_sa_ns gt tsa ? t_sa_ns : tsa

* write row 0, column 3, data 1
let twl = 1
meas tran twl when v(wl0)=vhalf rise=4 > /dev/null
let tflip = 1
meas tran tflip when q0=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_row0_1_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
let tstart = 1
meas tran tstart when v(pre_b)=vhalf rise=7 > /dev/null
let tlow = 1
meas tran tlow when blmin=vlow fall=1 td=tstart > /dev/null
let tl = (tlow - twl) * 1e9
let t_bl10_ns = t_bl10_ns gt tl ? t_bl10_ns : tl
let tpre = 1
meas tran tpre when v(pre_b)=vhalf fall=7 > /dev/null
let tbl = 1
meas tran tbl when blmin=vtop rise=1 td=tpre > /dev/null
let tdl = 1
meas tran tdl when dlmin=vtop rise=1 td=tpre > /dev/null
let tr = ((tbl gt tdl ? tbl : tdl) - tpre) * 1e9
let t_restore_ns = t_restore_ns gt tr ? t_restore_ns : tr

* read row 15, column 3, data 0
let tsae = 1
meas tran tsae when v(sae)=vhalf rise=4 > /dev/null
let tstrobe = tsae + 0.8e-9
meas tran bl find v(bl3) at=tsae > /dev/null
meas tran blb find v(blb3) at=tsae > /dev/null
let dv = -(bl - blb) * 1e3
echo "dv_row15_0_mv = $&dv"
let dv_row15_mv = dv_row15_mv lt dv ? dv_row15_mv : dv
meas tran out_strobe find v(out) at=tstrobe > /dev/null
meas tran outb_strobe find v(outb) at=tstrobe > /dev/null
let read_errors = read_errors + ((out_strobe lt vhalf) and (outb_strobe gt vhalf) ? 0 : 1)
let dldiff = -(v(dl) - v(dlb))
meas tran twlr when v(wl15)=vhalf rise=4 > /dev/null
let tdl200 = 1
meas tran tdl200 when dldiff=0.2 rise=1 td=twlr > /dev/null
let tdl = (tdl200 - twlr) * 1e9
let t_dl200_ns = t_dl200_ns gt tdl ? t_dl200_ns : tdl
let tres = 1
meas tran tres when sep=vhalf rise=1 td=tsae > /dev/null
let tsa = (tres - tsae) * 1e9
let t_sa_ns = t_sa_ns gt tsa ? t_sa_ns : tsa

* read row 0, column 3, data 1
let tsae = 1
meas tran tsae when v(sae)=vhalf rise=5 > /dev/null
let tstrobe = tsae + 0.8e-9
meas tran bl find v(bl3) at=tsae > /dev/null
meas tran blb find v(blb3) at=tsae > /dev/null
let dv = (bl - blb) * 1e3
echo "dv_row0_1_mv = $&dv"
let dv_row0_mv = dv_row0_mv lt dv ? dv_row0_mv : dv
meas tran out_strobe find v(out) at=tstrobe > /dev/null
meas tran outb_strobe find v(outb) at=tstrobe > /dev/null
let read_errors = read_errors + ((out_strobe gt vhalf) and (outb_strobe lt vhalf) ? 0 : 1)
let tres = 1
meas tran tres when sep=vhalf rise=1 td=tsae > /dev/null
let tsa = (tres - tsae) * 1e9
let t_sa_ns = t_sa_ns gt tsa ? t_sa_ns : tsa

* decode delay, a write select and a read select after a column change
meas tran tin when v(weq)=vhalf rise=1 > /dev/null
let tsel = 1
meas tran tsel when v(wsel3)=vhalf rise=1 td=tin > /dev/null
let t_dec_ns = (tsel - tin) * 1e9
meas tran tin when v(a1)=vhalf fall=1 > /dev/null
let tsel = 1
meas tran tsel when v(rsel_b1)=vhalf fall=1 td=tin > /dev/null
let td = (tsel - tin) * 1e9
let t_dec_ns = t_dec_ns gt td ? t_dec_ns : td

* every cell still holds its data at the end
let stored_errors = 0
let tcheck = 185.5e-9
meas tran cell find v(xr0c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr0c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr0c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr0c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr1c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr1c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr1c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr1c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr2c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr2c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr2c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr2c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr3c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr3c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr3c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr3c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr4c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr4c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr4c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr4c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr5c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr5c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr5c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr5c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr6c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr6c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr6c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr6c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr7c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr7c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr7c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr7c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr8c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr8c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr8c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr8c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr9c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr9c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr9c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr9c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr10c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr10c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr10c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr10c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr11c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr11c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr11c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr11c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr12c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr12c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr12c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr12c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr13c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr13c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr13c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr13c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr14c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr14c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr14c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr14c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr15c0.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr15c1.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)
meas tran cell find v(xr15c2.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell lt vhalf)
meas tran cell find v(xr15c3.q) at=tcheck > /dev/null
let stored_errors = stored_errors + (cell gt vhalf)

echo "dv_row15_mv = $&dv_row15_mv"
echo "dv_row0_mv = $&dv_row0_mv"
echo "read_errors = $&read_errors"
echo "t_sa_ns = $&t_sa_ns"
echo "t_flip_ns = $&t_flip_ns"
echo "t_bl10_ns = $&t_bl10_ns"
echo "t_restore_ns = $&t_restore_ns"
echo "t_dec_ns = $&t_dec_ns"
echo "t_dl200_ns = $&t_dl200_ns"
echo "stored_errors = $&stored_errors"
.endc
.end
