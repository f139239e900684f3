vantram input setup and hold: address register A2 behind the controller's clock gate
.include build/ctrl/vt_ctrl.spice
.include cells/vt_arbiter.spice
.include cells/vt_dff.spice
.include cells/vt_predec.spice
.include cells/vt_timer.spice

.param tdata=-3n mode=0 old=0

* supplies, with VVDD fed like VDD because this bench has no header
vsupply supply 0 {vdd}
rvdd supply VDD 1
rvvdd supply VVDD 1
rvddc supply VDDC 1
vground VSS 0 0
vbench bench 0 {vdd}

* CLK at 50 MHz, starting high: the enable flop opens the gate at 1 ns, so GCLK rises at 11 and 31 ns
vclk clk_src 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 10.95n 0 11.05n {vdd} 20.95n {vdd} 21.05n 0 30.95n 0 31.05n {vdd})
xbclk clk_src 0 0 bench bench CLK sky130_fd_sc_hd__buf_2

* the controller awake behind its arbiter, SLEEP low, IDLE high as between accesses
xarbiter CLK VSS CLK_GRANT STOP_GRANT VDDC VSS vt_arbiter
xctrl CLK GCLK VSS VDDC VDDC VDDC CLK_GRANT STOP_GRANT READY HDR_OFF CLAMP ISO PRST VDDC VSS vt_ctrl

* D of the register under test: the old value through the edge at 11 ns, and around 31 ns
* mode 0 (setup): old, then the new value from 31 ns + tdata
* mode 1 (hold): the new value from 26 ns, then the old value again from 31 ns + tdata
vd d_src 0 pwl(0 {old*vdd} 26n {old*vdd} 26.1n {(old+mode*(1-2*old))*vdd}
+ {31n+tdata} {(old+mode*(1-2*old))*vdd} {31.1n+tdata} {(1-old+mode*(2*old-1))*vdd})
xbd d_src 0 0 bench bench d_pin sky130_fd_sc_hd__buf_2

* GCLK's load as in the macro: eleven registers, the timer and 15 fF of wire
xreg d_pin GCLK q VVDD VDD VSS vt_dff
xreg1 VSS GCLK q1 VVDD VDD VSS vt_dff
xreg2 VSS GCLK q2 VVDD VDD VSS vt_dff
xreg3 VSS GCLK q3 VVDD VDD VSS vt_dff
xreg4 VSS GCLK q4 VVDD VDD VSS vt_dff
xreg5 VSS GCLK q5 VVDD VDD VSS vt_dff
xreg6 VSS GCLK q6 VVDD VDD VSS vt_dff
xreg7 VSS GCLK q7 VVDD VDD VSS vt_dff
xreg8 VSS GCLK q8 VVDD VDD VSS vt_dff
xreg9 VSS GCLK q9 VVDD VDD VSS vt_dff
xreg10 VSS GCLK q10 VVDD VDD VSS vt_dff
xtimer GCLK VSS VSS VSS PRE_B WLEN SAE WEN LAT VDD VVDD VDD VSS vt_timer
cw_gclk GCLK VSS 15f

* Q's load: the predecode of A3 and A2 with its wire
xpredec q1 q p0 p1 p2 p3 VVDD VDD VSS vt_predec
cw_q q VSS 5f
cw_p0 p0 VSS 5f
cw_p1 p1 VSS 5f
cw_p2 p2 VSS 5f
cw_p3 p3 VSS 5f

* the truncation tolerance is tightened because the bisection resolves a few picoseconds
.option trtol=1
.tran 10p 34n 0 100p
.control
save v(clk) v(q) v(d_pin)

* A trial passes when Q takes the new value within 10% of the clock-to-Q of a trial with 3 ns of
* setup, the usual push-out criterion; a later capture is counted as a miss.
* vectors made before the first run live in the constant plot and outlast each run
let high = 0
let half = 0
let low = 0
let tcq = 0
let tcq_ns = 0
let deadline = 0
let mode = 0
let trial = 0
let pass_end = 0
let fail_end = 0
let middle = 0
let settled = 0
let on_time = 0
let margin_ns = 0
let setup_worst = -1
let hold_worst = -1
let tcq_worst = 0
let polarity = 0
while polarity lt 2
  alterparam old = $&polarity
  alterparam mode = 0
  alterparam tdata = -3n
  reset
  run
  meas tran rail find v(bench) at=1n
  let high = 0.9 * rail
  let half = 0.5 * rail
  let low = 0.1 * rail
  meas tran t_edge when v(clk)=$&half rise=2
  if polarity eq 0
    meas tran t_q when v(q)=$&half rise=1 from=28n
  else
    meas tran t_q when v(q)=$&half fall=1 from=28n
  end
  let tcq = t_q - t_edge
  let tcq_worst = max(tcq_worst, tcq)
  let deadline = t_edge + 1.1 * tcq
  let tcq_ns = tcq * 1e9
  echo "data old $&polarity: register clock-to-Q $&tcq_ns ns"

  let mode = 0
  while mode lt 2
    * setup: the latest data edge that passes; hold: the earliest return that passes
    if mode eq 0
      let pass_end = -1.5e-9
      let fail_end = 1.5e-9
    else
      let pass_end = 1.5e-9
      let fail_end = -1.5e-9
    end
    alterparam mode = $&mode
    let trial = 0
    while trial lt 9
      let middle = (pass_end + fail_end) / 2
      alterparam tdata = $&middle
      reset
      run
      meas tran q_end find v(q) at=33.9n
      * a trial whose Q never crosses leaves no measure, so the time is preset past the window
      let t_q = 1
      if polarity eq 0
        meas tran t_q when v(q)=$&half rise=1 from=28n
        let settled = q_end gt high
      else
        meas tran t_q when v(q)=$&half fall=1 from=28n
        let settled = q_end lt low
      end
      let on_time = settled and t_q lt deadline
      if on_time
        let pass_end = middle
      else
        let fail_end = middle
      end
      let trial = trial + 1
    end
    if mode eq 0
      let margin_ns = -pass_end * 1e9
      let setup_worst = max(setup_worst, margin_ns)
      echo "data old $&polarity: setup $&margin_ns ns"
    else
      let margin_ns = pass_end * 1e9
      let hold_worst = max(hold_worst, margin_ns)
      echo "data old $&polarity: hold $&margin_ns ns"
    end
    let mode = mode + 1
  end
  let polarity = polarity + 1
end

let setup_ns = setup_worst
let hold_ns = hold_worst
let reg_tcq_ns = tcq_worst * 1e9
print setup_ns hold_ns reg_tcq_ns
.endc
.end
