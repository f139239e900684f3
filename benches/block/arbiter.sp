vantram clock arbiter: SLEEP against CLK rising, clock running, stopped low and stopped high
.include build/ctrl/vt_ctrl.spice
.include cells/vt_arbiter.spice
.include cells/vt_dff.spice

* supplies, with VVDD fed like VDD because this bench has no header
vsupply supply 0 {vdd}
rvdd supply VDD 1
rvvdd supply VVDD 1
rvddc supply VDDC 1
vground VSS 0 0
vbench bench 0 {vdd}

* bench sources, altered before each run. CLK runs at 50 MHz and starts high, so the enable flop
* opens the gate at 0.5 ns and the warm-up edge at 3 ns starts one access with the registers' data
* low. The edge under test follows at 23 ns in the running case. SLEEP has the same edge as CLK.
vclk clk_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 2.95n 0 3.05n {vdd} 12.95n {vdd} 13.05n 0
+ 22.95n 0 23.05n {vdd} 32.95n {vdd} 33.05n 0 42.95n 0 43.05n {vdd})
vsleep sleep_src 0 pwl(0 0 22.95n 0 23.05n {vdd})
vdata data_src 0 pwl(0 0 17n 0 17.1n {vdd})
xbclk clk_src 0 0 bench bench CLK sky130_fd_sc_hd__buf_2
xbsleep sleep_src 0 0 bench bench SLEEP sky130_fd_sc_hd__buf_2
xbdata data_src 0 0 bench bench DATA sky130_fd_sc_hd__buf_2

* the macro awake
xbvgood bench 0 0 bench bench VGOOD sky130_fd_sc_hd__buf_2
xbrgood bench 0 0 bench bench RGOOD sky130_fd_sc_hd__buf_2

xarbiter CLK SLEEP CLK_GRANT STOP_GRANT VDDC VSS vt_arbiter
xctrl CLK GCLK SLEEP VGOOD RGOOD IDLE CLK_GRANT STOP_GRANT READY HDR_OFF CLAMP ISO PRST VDDC VSS vt_ctrl

* GCLK's load as in the macro: eleven input registers and 15 fF of wire
xreg0 DATA GCLK q0 VVDD VDD VSS vt_dff
xreg1 DATA GCLK q1 VVDD VDD VSS vt_dff
xreg2 DATA GCLK q2 VVDD VDD VSS vt_dff
xreg3 DATA GCLK q3 VVDD VDD VSS vt_dff
xreg4 DATA GCLK q4 VVDD VDD VSS vt_dff
xreg5 DATA GCLK q5 VVDD VDD VSS vt_dff
xreg6 DATA GCLK q6 VVDD VDD VSS vt_dff
xreg7 DATA GCLK q7 VVDD VDD VSS vt_dff
xreg8 DATA GCLK q8 VVDD VDD VSS vt_dff
xreg9 DATA GCLK q9 VVDD VDD VSS vt_dff
xreg10 DATA GCLK q10 VVDD VDD VSS vt_dff
cw_gclk GCLK VSS 15f
cw_q0 q0 VSS 5f
cw_q1 q1 VSS 5f
cw_q2 q2 VSS 5f
cw_q3 q3 VSS 5f
cw_q4 q4 VSS 5f
cw_q5 q5 VSS 5f
cw_q6 q6 VSS 5f
cw_q7 q7 VSS 5f
cw_q8 q8 VSS 5f
cw_q9 q9 VSS 5f
cw_q10 q10 VSS 5f

* IDLE from a stand-in for the self-timer: a flop set at GCLK rising clears itself through a delay
* chain, so IDLE falls just after GCLK rises and rises one access later however long GCLK stays high.
* Four loaded delay cells give 7.6 ns at ss_m20C_1v62 and 3.3 ns at ff_085C_1v98. The NAND
* releases the reset as soon as the flop has cleared, ready for the next edge.
xaccess GCLK VVDD access_reset_b VSS VSS VVDD VVDD access sky130_fd_sc_hd__dfrtp_1
xdelay1 access VSS VSS VVDD VVDD access1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 access1 VSS VSS VVDD VVDD access2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 access2 VSS VSS VVDD VVDD access3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 access3 VSS VSS VVDD VVDD access4 sky130_fd_sc_hd__clkdlybuf4s50_1
cdelay1 access1 VSS 60f
cdelay2 access2 VSS 60f
cdelay3 access3 VSS 60f
cdelay4 access4 VSS 60f
xclear access access4 VSS VSS VVDD VVDD access_reset_b sky130_fd_sc_hd__nand2_1
xidle access VSS VSS VVDD VVDD IDLE sky130_fd_sc_hd__inv_2
cw_idle IDLE VSS 10f

* The default truncation tolerance let one step span several gate transitions and gave false runts
* in trial runs, so it is tightened. Device bypass changed no figure and saves a third of the time.
.option trtol=1 bypass=1

.control
save v(clk) v(sleep) v(gclk) v(idle) v(hdr_off) v(bench)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)

* vectors made before the first run live in the constant plot and outlast each run
let supply = @vbench[dc]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let grid_after = 1e-9
let sweep = 1
let runs = 0
let step = 0
let d = 0
let edge = 0
let sleep_at = 0
let held = 0
let clock_after = 0
let stop = 0
let again = 0
let count = 0
let count_before = 0
let offset = 0
let pulse = 0
let more = 0
let width = 0
let width_least = 1
let runt = 0
let runts = 0
let access_last = 0
let access_time = 0
let deadline = 0
let missed = 0
let grant = 0
let split_captures = 0
let runt_pulses = 0
let entry_misses = 0
let gclk_min = 1
let grant_max = 0
let none_latest = -1
let taken_earliest = 1
let restart_none_latest = -1
let restart_taken_earliest = 1
let transients = 0
let reruns = 0

* sweep 1: clock running, SLEEP at the edge under test (23 ns) plus d
* sweep 2: clock stopped low from 13 ns, SLEEP at 33 ns, the clock restarted at SLEEP plus d
* sweep 3: clock stopped high after the edge at 23 ns, SLEEP at 40 ns once its access is over
* sweep 4: clock stopped high after the edge at 23 ns, SLEEP at 24 ns during its access
while sweep le 4
  let runs = 101
  if sweep gt 2
    let runs = 1
  end
  let step = 0
  while step lt runs
    let d = -0.5e-9 + step * 10e-12
    let edge = 23e-9
    let sleep_at = 23e-9 + d
    let held = 0
    if sweep eq 2
      let edge = 33e-9 + d
      let sleep_at = 33e-9
    end
    if sweep eq 3
      let sleep_at = 40e-9
      let held = 1
    end
    if sweep eq 4
      let sleep_at = 24e-9
      let held = 1
    end

    * clock, falling 10 ns after the edge under test unless held high
    let clock_after = supply * held
    let c0 = edge - 0.05e-9
    let c1 = edge + 0.05e-9
    let c2 = edge + 9.95e-9
    let c3 = edge + 10.05e-9
    let c4 = edge + 19.95e-9
    let c5 = edge + 20.05e-9
    alter @vclk[pwl] = [ 0 $&supply 0.45e-9 $&supply 0.55e-9 0 2.95e-9 0 3.05e-9 $&supply 12.95e-9 $&supply 13.05e-9 0 $&c0 0 $&c1 $&supply $&c2 $&supply $&c3 $&clock_after $&c4 $&clock_after $&c5 $&supply ]

    * SLEEP. In sweeps 1 and 2 its source also carries flat points every 10 ps while the arbiter
    * decides and GCLK rises: each point is a breakpoint, which holds the solver's step there to the
    * stimulus step and leaves it free elsewhere.
    let s0 = sleep_at - 0.05e-9
    let s1 = sleep_at + 0.05e-9
    if sweep gt 2
      alter @vsleep[pwl] = [ 0 0 $&s0 0 $&s1 $&supply ]
    else
      let grid_start = edge - 0.05e-9
      if sleep_at lt edge
        let grid_start = sleep_at - 0.05e-9
      end
      let grid_end = edge + grid_after
      if sleep_at gt edge
        let grid_end = sleep_at + grid_after
      end
      let sleep_pwl = 0 * vector(2 * (grid_after / 10e-12 + 130))
      let points = 1
      let grid = grid_start
      while grid lt s0 - 1e-12
        let sleep_pwl[2 * points] = grid
        let points = points + 1
        let grid = grid + 10e-12
      end
      let sleep_pwl[2 * points] = s0
      let sleep_pwl[2 * points + 2] = s1
      let sleep_pwl[2 * points + 3] = supply
      let points = points + 2
      let grid = s1 + 10e-12
      while grid lt grid_end
        let sleep_pwl[2 * points] = grid
        let sleep_pwl[2 * points + 1] = supply
        let points = points + 1
        let grid = grid + 10e-12
      end
      let sleep_pwl = sleep_pwl[0, 2 * points - 1]
      alter @vsleep[pwl] = [ $&sleep_pwl ]
    end

    * A run ends 12 ns after the later of the edge and SLEEP, when both outcomes have settled. A run
    * whose HDR_OFF is not high by then is run again up to its entry deadline.
    let stop = edge + 12e-9
    if sleep_at gt edge
      let stop = sleep_at + 12e-9
    end
    let again = 1
    while again
      tran 10p $&stop 0 1n
      let transients = transients + 1
      let probe = stop - 0.2e-9

      * pin times of the edge under test and of SLEEP
      meas tran clk_edge when v(clk)=$&half rise=2
      meas tran sleep_pin when v(sleep)=$&half rise=1
      let offset = sleep_pin - clk_edge

      * registers that took the edge under test
      meas tran q0_end find v(q0) at=$&probe
      meas tran q1_end find v(q1) at=$&probe
      meas tran q2_end find v(q2) at=$&probe
      meas tran q3_end find v(q3) at=$&probe
      meas tran q4_end find v(q4) at=$&probe
      meas tran q5_end find v(q5) at=$&probe
      meas tran q6_end find v(q6) at=$&probe
      meas tran q7_end find v(q7) at=$&probe
      meas tran q8_end find v(q8) at=$&probe
      meas tran q9_end find v(q9) at=$&probe
      meas tran q10_end find v(q10) at=$&probe
      let count = (q0_end gt half) + (q1_end gt half) + (q2_end gt half) + (q3_end gt half)
      let count = count + (q4_end gt half) + (q5_end gt half) + (q6_end gt half) + (q7_end gt half)
      let count = count + (q8_end gt half) + (q9_end gt half) + (q10_end gt half)

      * every GCLK pulse, found at 10% of the rail so that a partial pulse is seen too
      let access_last = 0
      let missed = 0
      let runts = 0
      let grant = 0
      let width_least = 1
      let pulse = 1
      let more = 1
      while more
        let pulse_start = -1
        meas tran pulse_start when v(gclk)=$&low rise=$&pulse
        if pulse_start lt 0
          let more = 0
        else
          let pulse_end = stop
          meas tran pulse_end when v(gclk)=$&low fall=1 from=$&pulse_start
          meas tran pulse_peak max v(gclk) from=$&pulse_start to=$&pulse_end
          let pulse_up = pulse_end
          let pulse_down = stop
          meas tran pulse_up when v(gclk)=$&half rise=1 from=$&pulse_start
          meas tran pulse_down when v(gclk)=$&half fall=1 from=$&pulse_up
          let width = pulse_down - pulse_up
          let access_end = stop
          meas tran access_end when v(idle)=$&half rise=1 from=$&pulse_up
          if access_end ge stop
            let missed = 1
          end
          if access_end gt access_last
            let access_last = access_end
            let access_time = access_end - pulse_up
          end

          * a runt: a partial pulse, or one under 9 ns that falls before its access is over
          let runt = pulse_peak lt high
          if pulse_end lt stop
            if width lt 9e-9 and pulse_down lt access_end
              let runt = 1
            end
            if width lt width_least
              let width_least = width
            end
          end
          if runt
            let runts = runts + 1
            echo "runt: sweep $&sweep, SLEEP - CLK $&offset s, GCLK $&pulse_up to $&pulse_down s, peak $&pulse_peak V, IDLE $&access_end s"
          end

          * grant delay of the edge under test
          if runt eq 0 and pulse_up gt clk_edge and pulse_up lt clk_edge + 5e-9
            let grant = pulse_up - clk_edge
          end
          let pulse = pulse + 1
          if pulse gt 4
            let more = 0
          end
        end
      end

      * entry: HDR_OFF high within 30 ns of SLEEP or of the end of the last access, whichever is later
      let deadline = sleep_pin + 30e-9
      if access_last gt sleep_pin
        let deadline = access_last + 30e-9
      end
      let hdr_rise = stop
      meas tran hdr_rise when v(hdr_off)=$&half rise=1
      meas tran hdr_end find v(hdr_off) at=$&probe
      let again = 0
      if hdr_end lt half and stop lt deadline
        let stop = deadline + 1e-9
        let again = 1
        let reruns = reruns + 1
      end
    end

    * totals
    if count gt 0 and count lt 11
      let split_captures = split_captures + 1
      echo "split capture: sweep $&sweep, SLEEP - CLK $&offset s, $&count of 11 registers"
    end
    let runt_pulses = runt_pulses + runts
    if width_least lt gclk_min
      let gclk_min = width_least
    end
    if grant gt grant_max
      let grant_max = grant
    end
    if missed or hdr_rise gt deadline or hdr_end lt half
      let entry_misses = entry_misses + 1
      echo "entry miss: sweep $&sweep, SLEEP - CLK $&offset s, HDR_OFF rise $&hdr_rise s, deadline $&deadline s"
    end

    * arbitration window in pin time, SLEEP's rise less the rise of CLK
    if sweep eq 1
      if count eq 0 and offset gt none_latest
        let none_latest = offset
      end
      if count eq 11 and offset lt taken_earliest
        let taken_earliest = offset
      end
    end
    if sweep eq 2
      if count eq 0 and offset gt restart_none_latest
        let restart_none_latest = offset
      end
      if count eq 11 and offset lt restart_taken_earliest
        let restart_taken_earliest = offset
      end
    end
    if step gt 0 and count ne count_before
      echo "outcome changed: sweep $&sweep, SLEEP - CLK $&offset s, $&count of 11 registers, grant $&grant s"
    end
    let count_before = count
    if sweep gt 2
      echo "stopped high, sweep $&sweep: SLEEP - CLK $&offset s, $&count of 11 registers, GCLK $&width_least s, access $&access_time s, HDR_OFF rise $&hdr_rise s"
    end
    let step = step + 1
  end
  let sweep = sweep + 1
end

echo "$&transients transient runs, $&reruns of them run again to their entry deadline"
echo "stand-in access: IDLE rose $&access_time s after GCLK"
let gclk_min_ns = gclk_min * 1e9
let grant_delay_max_ns = grant_max * 1e9
echo "split_captures = $&split_captures"
echo "runt_pulses = $&runt_pulses"
echo "entry_misses = $&entry_misses"
echo "gclk_min_ns = $&gclk_min_ns"
echo "grant_delay_max_ns = $&grant_delay_max_ns"

* a window edge that no run reached is left unprinted rather than given a made-up value
if none_latest gt -1
  let window_none_ns = none_latest * 1e9
  echo "window_none_ns = $&window_none_ns"
else
  echo "sweep 1: no run left the edge untaken"
end
if taken_earliest lt 1
  let window_taken_ns = taken_earliest * 1e9
  echo "window_taken_ns = $&window_taken_ns"
else
  echo "sweep 1: no run took the edge"
end
if restart_none_latest gt -1
  let restart_window_none_ns = restart_none_latest * 1e9
  echo "restart_window_none_ns = $&restart_window_none_ns"
else
  echo "sweep 2: no run left the edge untaken"
end
if restart_taken_earliest lt 1
  let restart_window_taken_ns = restart_taken_earliest * 1e9
  echo "restart_window_taken_ns = $&restart_window_taken_ns"
else
  echo "sweep 2: no run took the edge"
end
rusage totaltime
.endc
.end
