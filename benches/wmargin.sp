write margin of vt_bitcell through the write driver, write mux and a loaded bitline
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

* bench drivers
Va1 a1_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd})
Va0 a0_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd})
Vweq weq_src 0 pwl(
+ 0 0 5.5n 0 5.55n {vdd})
Vd d_src 0 pwl(
+ 0 {vdd} 5.5n {vdd} 5.55n 0 25.5n 0
+ 25.55n {vdd})
Vpre_b pre_b_src 0 pwl(
+ 0 0 5.3n 0 5.35n {vdd} 8.2n {vdd}
+ 8.25n 0 25.3n 0 25.35n {vdd} 28.2n {vdd}
+ 28.25n 0)
Vwl wl_src 0 pwl(
+ 0 0 6.3n 0 6.35n {vdd} 7.8n {vdd}
+ 7.85n 0 26.3n 0 26.35n {vdd} 27.8n {vdd}
+ 27.85n 0)
Vwen wen_src 0 pwl(
+ 0 0 6.3n 0 6.35n {vdd} 7.9n {vdd}
+ 7.95n 0 26.3n 0 26.35n {vdd} 27.9n {vdd}
+ 27.95n 0)
Xa1_buf a1_src 0 0 bench bench a1 sky130_fd_sc_hd__buf_2
Xa0_buf a0_src 0 0 bench bench a0 sky130_fd_sc_hd__buf_2
Xweq_buf weq_src 0 0 bench bench weq sky130_fd_sc_hd__buf_2
Xd_buf d_src 0 0 bench bench d sky130_fd_sc_hd__buf_2
Xpre_b_buf pre_b_src 0 0 bench bench pre_b sky130_fd_sc_hd__buf_2
Xwl_buf wl_src 0 0 bench bench wl sky130_fd_sc_hd__buf_2
Xwen_buf wen_src 0 0 bench bench wen sky130_fd_sc_hd__buf_2

* column 3: the written cell in row 15 and 15 idle cells
Xtarget bl blb wl vdd 0 vt_bitcell
Xidle0 bl blb 0 vdd 0 vt_bitcell
Xidle1 bl blb 0 vdd 0 vt_bitcell
Xidle2 bl blb 0 vdd 0 vt_bitcell
Xidle3 bl blb 0 vdd 0 vt_bitcell
Xidle4 bl blb 0 vdd 0 vt_bitcell
Xidle5 bl blb 0 vdd 0 vt_bitcell
Xidle6 bl blb 0 vdd 0 vt_bitcell
Xidle7 bl blb 0 vdd 0 vt_bitcell
Xidle8 bl blb 0 vdd 0 vt_bitcell
Xidle9 bl blb 0 vdd 0 vt_bitcell
Xidle10 bl blb 0 vdd 0 vt_bitcell
Xidle11 bl blb 0 vdd 0 vt_bitcell
Xidle12 bl blb 0 vdd 0 vt_bitcell
Xidle13 bl blb 0 vdd 0 vt_bitcell
Xidle14 bl blb 0 vdd 0 vt_bitcell
Xpre pre_b bl blb vvdd vdd vt_precharge

* wire loads, and the other 16 cells of the wordline with its wire
Cbl bl 0 5f
Cblb blb 0 5f
Cdl dl 0 4f
Cdlb dlb 0 4f
Cwl wl 0 26f

* write path, columns 0 to 2 parked at vvdd; the sense amplifier is the data-line load
Xmux vvdd vvdd vvdd bl vvdd vvdd vvdd blb rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3
+ pre_b dl dlb vvdd vdd 0 vt_colmux
Xdec a1 a0 weq rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vvdd vdd 0 vt_coldec
Xwdrv d wen dl dlb vvdd vdd 0 vt_wdrv
Xsa dl dlb 0 out outb vvdd vdd 0 vt_sa

* static trip: a lone cell with its wordline and blb high, bl swept down from vdd
Vtrip bltrip 0 {vdd}
Xstatic bltrip vdd vdd vdd 0 vt_bitcell

* stored data: target holds 1, idle cells alternate
.ic v(xtarget.q)={vdd} v(xtarget.qb)=0
.ic v(xidle0.q)=0 v(xidle0.qb)={vdd}
.ic v(xidle1.q)={vdd} v(xidle1.qb)=0
.ic v(xidle2.q)=0 v(xidle2.qb)={vdd}
.ic v(xidle3.q)={vdd} v(xidle3.qb)=0
.ic v(xidle4.q)=0 v(xidle4.qb)={vdd}
.ic v(xidle5.q)={vdd} v(xidle5.qb)=0
.ic v(xidle6.q)=0 v(xidle6.qb)={vdd}
.ic v(xidle7.q)={vdd} v(xidle7.qb)=0
.ic v(xidle8.q)=0 v(xidle8.qb)={vdd}
.ic v(xidle9.q)={vdd} v(xidle9.qb)=0
.ic v(xidle10.q)=0 v(xidle10.qb)={vdd}
.ic v(xidle11.q)={vdd} v(xidle11.qb)=0
.ic v(xidle12.q)=0 v(xidle12.qb)={vdd}
.ic v(xidle13.q)={vdd} v(xidle13.qb)=0
.ic v(xidle14.q)=0 v(xidle14.qb)={vdd}
.nodeset v(xstatic.q)={vdd} v(xstatic.qb)=0

.csparam vhalf={vdd/2}
.csparam vtop={vdd}
.tran 10p 45n

.control
run
let qd = v(xtarget.q) - v(xtarget.qb)
let t_flip_ns = 0
let bl_flip_mv = 0

* write 0
let twl = 1
meas tran twl when v(wl)=vhalf rise=1 > /dev/null
let tflip = 1
meas tran tflip when qd=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_0_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
meas tran blf find v(bl) at=tflip > /dev/null
let blf = blf * 1e3
let bl_flip_mv = bl_flip_mv gt blf ? bl_flip_mv : blf

* write 1
let twl = 1
meas tran twl when v(wl)=vhalf rise=2 > /dev/null
let tflip = 1
meas tran tflip when qd=0 cross=1 td=twl > /dev/null
let tf = (tflip - twl) * 1e9
echo "t_flip_1_ns = $&tf"
let t_flip_ns = t_flip_ns gt tf ? t_flip_ns : tf
meas tran blf find v(blb) at=tflip > /dev/null
let blf = blf * 1e3
let bl_flip_mv = bl_flip_mv gt blf ? bl_flip_mv : blf
echo "t_flip_ns = $&t_flip_ns"
echo "bl_flip_mv = $&bl_flip_mv"

* static margin from a dc sweep
dc Vtrip $&vtop 0 -0.001
let trip = -1
let qs = v(xstatic.q) - v(xstatic.qb)
meas dc trip when qs=0 cross=1 > /dev/null
let wm_mv = trip * 1e3

echo "wm_mv = $&wm_mv"
.endc
.end
