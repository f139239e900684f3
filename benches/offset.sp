sense amplifier input offset of vt_slice, bisected on the bitline differential of column 0
.include macro/vt_slice.spice
.include cells/vt_bitcell.spice
.include cells/vt_precharge.spice
.include cells/vt_colmux.spice
.include cells/vt_sa.spice
.include cells/vt_detector.spice

* differential in mV, BL0 above BLB0 when positive
.param dv=0
.param droop=0.15

* supplies, vvdd with its own 1 ohm in place of the header
Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Rvvdd supply vvdd 1
Vbench bench 0 {vdd}

* bench drivers, precharge off and column 0 selected at 1 ns, SAE at 2 ns
Vpre_b pre_b_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vrsel_b0 rsel_b0_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vrsel_b1 rsel_b1_src 0 {vdd}
Vrsel_b2 rsel_b2_src 0 {vdd}
Vrsel_b3 rsel_b3_src 0 {vdd}
Vwsel wsel_src 0 0
Vsae sae_src 0 pwl(0 0 2n 0 2.05n {vdd})
Xpre_b_buf pre_b_src 0 0 bench bench pre_b sky130_fd_sc_hd__buf_2
Xrsel_b0_buf rsel_b0_src 0 0 bench bench rsel_b0 sky130_fd_sc_hd__buf_2
Xrsel_b1_buf rsel_b1_src 0 0 bench bench rsel_b1 sky130_fd_sc_hd__buf_2
Xrsel_b2_buf rsel_b2_src 0 0 bench bench rsel_b2 sky130_fd_sc_hd__buf_2
Xrsel_b3_buf rsel_b3_src 0 0 bench bench rsel_b3 sky130_fd_sc_hd__buf_2
Xwsel0_buf wsel_src 0 0 bench bench wsel0 sky130_fd_sc_hd__buf_2
Xwsel1_buf wsel_src 0 0 bench bench wsel1 sky130_fd_sc_hd__buf_2
Xwsel2_buf wsel_src 0 0 bench bench wsel2 sky130_fd_sc_hd__buf_2
Xwsel3_buf wsel_src 0 0 bench bench wsel3 sky130_fd_sc_hd__buf_2
Xsae_buf sae_src 0 0 bench bench sae sky130_fd_sc_hd__buf_2

* column 0 read, both lines drooping once the precharge is off
* The SA kicks the data lines down by about 0.4 V at SAE (tt) and the offset depends on how the
* lines recover, so the 1 kohm source impedance is part of the figure.
Vbl bl_src 0 pwl(0 {vdd} 1.1n {vdd} 1.7n {vdd - droop + dv / 2000})
Vblb blb_src 0 pwl(0 {vdd} 1.1n {vdd} 1.7n {vdd - droop - dv / 2000})
Rbl bl_src bl0 1k
Rblb blb_src blb0 1k

xslice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 0 0 rbl
+ rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 pre_b dl dlb sae out outb det
+ vvdd vdd 0 vt_slice

* wire loads outside the slice: 14 of 16 rows of bitline, the data lines' run to the write
* driver, and the other bits' share of SAE
Cbl0 bl0 0 4.375f
Cblb0 blb0 0 4.375f
Cbl1 bl1 0 4.375f
Cblb1 blb1 0 4.375f
Cbl2 bl2 0 4.375f
Cblb2 blb2 0 4.375f
Cbl3 bl3 0 4.375f
Cblb3 blb3 0 4.375f
Crbl rbl 0 5f
Cdl dl 0 1f
Cdlb dlb 0 1f
Csae sae 0 11.25f

* stand-ins for the output latch and timer inputs
Xoutload out 0 0 vdd vvdd outload sky130_fd_sc_hd__inv_1
Xoutbload outb 0 0 vdd vvdd outbload sky130_fd_sc_hd__inv_1
Xdetload det 0 0 vdd vvdd detload sky130_fd_sc_hd__inv_1

* tile data, opposite in the two rows so their leakage onto a bitline cancels
.ic v(xslice.xc00.q)=0 v(xslice.xc00.qb)={vdd} v(xslice.xc01.q)=0 v(xslice.xc01.qb)={vdd}
.ic v(xslice.xc10.q)={vdd} v(xslice.xc10.qb)=0 v(xslice.xc11.q)={vdd} v(xslice.xc11.qb)=0

* The decision near the offset hangs on the kickback at SAE, which the default reltol gets wrong
* by up to 1 mV.
.option reltol=1e-5

.csparam vhigh={0.9 * vdd}
.csparam vlow={0.1 * vdd}
.csparam vhalf={0.5 * vdd}
.save v(out) v(outb)

.control
* ends of the range, then bisection
* The range is uneven so that no trial lands on exactly 0 mV, where a mismatch-free SA stays
* balanced. Near its offset the SA regenerates slowly (about 1.3 ns a decade of input at ss cold),
* so the outputs are read 8 ns after SAE.
set lower = -50
set upper = 51
set trial = 0
while $trial lt 14
  if $trial eq 0
    set dv = $lower
  else
    if $trial eq 1
      set dv = $upper
    else
      let middle = ($lower + $upper) / 2
      set dv = "$&middle"
    end
  end
  alterparam dv = $dv
  reset
  tran 5p 10n 0 50p

  * outputs high before SAE, then exactly one of them low
  meas tran out_reset find v(out) at=1.95n > /dev/null
  meas tran outb_reset find v(outb) at=1.95n > /dev/null
  meas tran out_end find v(out) at=9.9n > /dev/null
  meas tran outb_end find v(outb) at=9.9n > /dev/null
  let reset_ok = out_reset gt vhigh and outb_reset gt vhigh
  * a side that has fallen under 10% of vdd decides, while the other may still be recovering to the rail
  let read_one = reset_ok and out_end gt vhalf and outb_end lt vlow
  let read_zero = reset_ok and outb_end gt vhalf and out_end lt vlow
  * Within microvolts of the offset the latch may still be undecided after 8 ns (seen at ss cold with
  * heavy wire loads); inside the bisection that trial is taken as the offset itself.
  let undecided = reset_ok and out_end gt vlow and outb_end gt vlow and not (read_one or read_zero)
  if read_one or read_zero
    echo "trial $trial: dv $dv mV, reads $&read_one"
  else
    if $trial ge 2 and undecided
      echo "trial $trial: dv $dv mV, undecided after 8 ns, taken as the offset"
      set lower = $dv
      set upper = $dv
      break
    end
    echo "Error: offset: no single output fell at dv $dv mV (out $&out_end V, outb $&outb_end V)"
    quit 1
  end

  if $trial eq 0
    if read_one
      echo "Error: offset: read one at dv $dv mV, so the offset is below the bisection range"
      quit 1
    end
  else
    if $trial eq 1
      if read_zero
        echo "Error: offset: read zero at dv $dv mV, so the offset is above the bisection range"
        quit 1
      end
    else
      if read_one
        set upper = $dv
      else
        set lower = $dv
      end
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end

let offset_mv = ($lower + $upper) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
