Input register and output latch with their drivers and loads
.include cells/vt_dff.spice
.include cells/vt_dout.spice
.include cells/vt_predec.spice

.param t_drise=10n t_dfall=20n

* supplies, VVDD standing in for the header and collapsed to 0 and then to mid-supply at the end
vsupply supply 0 {vdd}
rsupply supply vdd 1
vgated gated 0 pwl(0 {vdd} 75n {vdd} 80n 0 200n 0 202n {vdd/2})
rgated gated vvdd 1
vbench bench 0 {vdd}
vsense_dout vdd vdd_dout 0
vsense_dff vdd vdd_dff 0

* register stimulus with CK edges at 5, 15, 25 and 35 ns, then held low as in sleep
vck_in ck_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
vd_in d_in 0 pwl(0 0 {t_drise} 0 {t_drise+0.1n} {vdd} {t_dfall} {vdd} {t_dfall+0.1n} 0 30n 0 30.1n {vdd})
xdrv_ck ck_in 0 0 bench bench ck sky130_fd_sc_hd__buf_2
xdrv_d d_in 0 0 bench bench d_drv sky130_fd_sc_hd__buf_2
vsense_d d_drv d 0
xdrv_a1 0 0 0 bench bench a1 sky130_fd_sc_hd__buf_2

* register under test, loaded by the predecoder it feeds and 4 fF of wire
xdff d ck q vvdd vdd_dff 0 vt_dff
xpredec a1 q p0 p1 p2 p3 vvdd vdd 0 vt_predec
cq q 0 4f

* output latch stimulus, the sense outputs resting high and one falling per read
vprst_in prst_in 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0)
viso_in iso_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 66n 0 66.1n {vdd})
vlat_in lat_in 0 pwl(0 0 12.5n 0 12.6n {vdd} 13n {vdd} 13.1n 0
+ 20.5n 0 20.6n {vdd} 21n {vdd} 21.1n 0 28.5n 0 28.6n {vdd} 29n {vdd} 29.1n 0
+ 36.5n 0 36.6n {vdd} 37n {vdd} 37.1n 0 44.5n 0 44.6n {vdd} 45n {vdd} 45.1n 0
+ 58.5n 0 58.6n {vdd} 59n {vdd} 59.1n 0)
vout_in out_in 0 pwl(0 {vdd} 28n {vdd} 28.1n 0 29.5n 0 29.6n {vdd})
voutb_in outb_in 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 13.5n 0 13.6n {vdd} 36n {vdd} 36.1n 0 37.5n 0 37.6n {vdd}
+ 58n {vdd} 58.1n 0 59.5n 0 59.6n {vdd})
xdrv_prst prst_in 0 0 bench bench prst sky130_fd_sc_hd__buf_2
xdrv_iso iso_in 0 0 bench bench iso sky130_fd_sc_hd__buf_2
xdrv_lat lat_in 0 0 bench bench lat sky130_fd_sc_hd__buf_2
xdrv_out out_in 0 0 bench bench out sky130_fd_sc_hd__buf_2
xdrv_outb outb_in 0 0 bench bench outb sky130_fd_sc_hd__buf_2

* output latch under test, Q into an inv_2 and 10 fF
xdout out outb lat prst iso qout vvdd vdd_dout 0 vt_dout
xqload qout 0 0 vdd vdd qload_y sky130_fd_sc_hd__inv_2
cqout qout 0 10f

.control
save v(ck_in) v(d_in) v(ck) v(d) v(q) v(lat) v(prst) v(iso) v(qout) v(vvdd) v(supply) i(vsense_dout) i(vsense_d)
tran 5p 300n 0 20p
let vdd_v = v(supply)[0]
let half = vdd_v / 2

* register clock to Q, both values
meas tran tcq_rise trig v(ck) val=$&half rise=1 td=14n targ v(q) val=$&half rise=1 td=14n
meas tran tcq_fall trig v(ck) val=$&half rise=1 td=24n targ v(q) val=$&half fall=1 td=24n

* output latch: load a 1, hold through an idle LAT, load a 0, load a 1, clear, load a 1, isolate
meas tran lat_q_rise trig v(lat) val=$&half rise=1 targ v(qout) val=$&half rise=1
meas tran lat_q_fall trig v(lat) val=$&half rise=3 targ v(qout) val=$&half fall=1
meas tran q_after_prst find v(qout) at=9.5n
meas tran q_load1 find v(qout) at=16n
meas tran q_idle_min min v(qout) from=16n to=27n
meas tran q_load0 find v(qout) at=32n
meas tran q_load1b find v(qout) at=40n
meas tran q_idle_min2 min v(qout) from=40n to=49n
meas tran q_clear find v(qout) at=55n
meas tran q_load1c find v(qout) at=63n
meas tran q_iso find v(qout) at=70n
meas tran q_iso_collapsed max v(qout) from=80n to=300n
meas tran i_iso_collapsed avg i(vsense_dout) from=190n to=199n
meas tran i_iso_mid avg i(vsense_dout) from=290n to=300n
meas tran i_dpin avg i(vsense_d) from=190n to=199n
let tcq_ns = 1e9 * max(tcq_rise, tcq_fall)
let lat_q_ns = 1e9 * max(lat_q_rise, lat_q_fall)
let vhigh = 0.9 * vdd_v
let vlow = 0.1 * vdd_v
let dout_errors = 0
let dout_errors = dout_errors + (q_after_prst gt vlow) + (q_load1 lt vhigh) + (q_idle_min lt vhigh)
let dout_errors = dout_errors + (q_load0 gt vlow) + (q_load1b lt vhigh) + (q_idle_min2 lt vhigh)
let dout_errors = dout_errors + (q_clear gt vlow) + (q_load1c lt vhigh) + (q_iso gt vlow) + (q_iso_collapsed gt vlow)
let i_iso_collapsed_na = 1e9 * abs(i_iso_collapsed)
let i_iso_mid_na = 1e9 * abs(i_iso_mid)
let i_dpin_na = 1e9 * abs(i_dpin)
let q_iso_collapsed_mv = 1e3 * q_iso_collapsed
let tcq_rise_ns = 1e9 * tcq_rise
let tcq_fall_ns = 1e9 * tcq_fall
let lat_q_rise_ns = 1e9 * lat_q_rise
let lat_q_fall_ns = 1e9 * lat_q_fall

* driver delays, which refer the bisection offsets to the register pins
meas tran ck_delay trig v(ck_in) val=$&half rise=2 targ v(ck) val=$&half rise=2
meas tran d_rise_delay trig v(d_in) val=$&half rise=1 targ v(d) val=$&half rise=1
meas tran d_fall_delay trig v(d_in) val=$&half fall=1 targ v(d) val=$&half fall=1
echo "tcq_ns = $&tcq_ns"
echo "tcq_rise_ns = $&tcq_rise_ns"
echo "tcq_fall_ns = $&tcq_fall_ns"
echo "lat_q_ns = $&lat_q_ns"
echo "lat_q_rise_ns = $&lat_q_rise_ns"
echo "lat_q_fall_ns = $&lat_q_fall_ns"
echo "dout_errors = $&dout_errors"
echo "q_iso_collapsed_mv = $&q_iso_collapsed_mv"
echo "i_iso_collapsed_na = $&i_iso_collapsed_na"
echo "i_iso_mid_na = $&i_iso_mid_na"
echo "i_dpin_na = $&i_dpin_na"
set ckd_text = $&ck_delay
set drd_text = $&d_rise_delay
set dfd_text = $&d_fall_delay
setplot const
let ckd = $ckd_text
let drd = $drd_text
let dfd = $dfd_text

* setup and hold by bisection on the D edge, kind 1 the setup of a 1 and kind 2 the setup of a 0
* (CK edges at 15 and 25 ns), kind 3 the hold of a 1 and kind 4 the hold of a 0 (CK edge at 15 ns).
* A capture passes when Q holds the right value 1.5 ns after the edge. The loop state lives in the
* const plot because every tran starts a plot of its own
let ck1 = 15.05e-9
let ck2 = 25.05e-9
foreach kind 1 2 3 4
  setplot const
  let pass = 1.5e-9
  let fail = -1.5e-9
  let n = 0
  while n lt 11
    setplot const
    let offset = (pass + fail) / 2
    if $kind = 1
      let edge = ck1 - offset
      alterparam t_drise = $&edge
      alterparam t_dfall = 20e-9
    end
    if $kind = 2
      let edge = ck2 - offset
      alterparam t_drise = 10e-9
      alterparam t_dfall = $&edge
    end
    if $kind = 3
      let edge = ck1 + offset
      alterparam t_drise = 5.5e-9
      alterparam t_dfall = $&edge
    end
    if $kind = 4
      let edge = ck1 + offset
      alterparam t_drise = $&edge
      alterparam t_dfall = 20e-9
    end
    reset
    if $kind = 2
      tran 5p 27n 0 10p
    else
      tran 5p 17n 0 10p
    end
    if $kind = 2
      meas tran qcheck find v(q) at=26.6n
    else
      meas tran qcheck find v(q) at=16.6n
    end
    let okv = qcheck gt (v(supply)[0] / 2)
    if $kind = 2
      let okv = qcheck lt (v(supply)[0] / 2)
    end
    if $kind = 4
      let okv = qcheck lt (v(supply)[0] / 2)
    end
    set okflag = $&okv
    destroy
    setplot const
    if $okflag
      let pass = offset
    else
      let fail = offset
    end
    let n = n + 1
  end
  setplot const
  if $kind = 1
    let setup1 = pass + ckd - drd
  end
  if $kind = 2
    let setup0 = pass + ckd - dfd
  end
  if $kind = 3
    let hold1 = pass + dfd - ckd
  end
  if $kind = 4
    let hold0 = pass + drd - ckd
  end
end
setplot const
let setup_ns = 1e9 * max(setup1, setup0)
let hold_ns = 1e9 * max(hold1, hold0)
let setup1_ns = 1e9 * setup1
let setup0_ns = 1e9 * setup0
let hold1_ns = 1e9 * hold1
let hold0_ns = 1e9 * hold0
echo "setup_ns = $&setup_ns"
echo "setup1_ns = $&setup1_ns"
echo "setup0_ns = $&setup0_ns"
echo "hold_ns = $&hold_ns"
echo "hold1_ns = $&hold1_ns"
echo "hold0_ns = $&hold0_ns"
.endc
