vantram wake: SLEEP falling to the first correct read, over clock phases
* written by scripts/gen_benches.py; do not edit
.include benches/harness.spice

.param phase=0
vsupply vsup 0 {vdd}
vcontrol vsupc 0 {vdd}
vs_clk s_clk 0 pulse(0 {vdd} 1.995e-08 1e-10 1e-10 9.9e-09 2e-08)
vs_a0 s_a0 0 {vdd}
vs_a1 s_a1 0 {vdd}
vs_a2 s_a2 0 {vdd}
vs_a3 s_a3 0 0
vs_a4 s_a4 0 {vdd}
vs_a5 s_a5 0 0
vs_d0 s_d0 0 0
vs_d1 s_d1 0 0
vs_d2 s_d2 0 0
vs_d3 s_d3 0 0
vs_we s_we 0 0
vs_sleep s_sleep 0 pwl(0 {vdd} {4.1e-08+phase} {vdd} {4.1e-08+phase+1e-10} 0)

.ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd}
.ic v(xdut.vvdd)=0
.ic v(xdut.xslice.xc00_q)=0 v(xdut.xslice.xc00_qb)={vdd} v(xdut.xgroup1.xc00.q)=0 v(xdut.xgroup1.xc00.qb)={vdd} v(xdut.xgroup2.xc00.q)=0 v(xdut.xgroup2.xc00.qb)={vdd} v(xdut.xgroup3.xc00.q)=0 v(xdut.xgroup3.xc00.qb)={vdd}
.ic v(xdut.xslice.xc01_q)=0 v(xdut.xslice.xc01_qb)={vdd} v(xdut.xgroup1.xc01.q)=0 v(xdut.xgroup1.xc01.qb)={vdd} v(xdut.xgroup2.xc01.q)=0 v(xdut.xgroup2.xc01.qb)={vdd} v(xdut.xgroup3.xc01.q)=0 v(xdut.xgroup3.xc01.qb)={vdd}
.ic v(xdut.xarray.xc0_2.q)=0 v(xdut.xarray.xc0_2.qb)={vdd} v(xdut.xarray.xc0_6.q)=0 v(xdut.xarray.xc0_6.qb)={vdd} v(xdut.xarray.xc0_10.q)=0 v(xdut.xarray.xc0_10.qb)={vdd} v(xdut.xarray.xc0_14.q)=0 v(xdut.xarray.xc0_14.qb)={vdd}
.ic v(xdut.xarray.xc0_3.q)=0 v(xdut.xarray.xc0_3.qb)={vdd} v(xdut.xarray.xc0_7.q)=0 v(xdut.xarray.xc0_7.qb)={vdd} v(xdut.xarray.xc0_11.q)=0 v(xdut.xarray.xc0_11.qb)={vdd} v(xdut.xarray.xc0_15.q)=0 v(xdut.xarray.xc0_15.qb)={vdd}
.ic v(xdut.xslice.xc10_q)=0 v(xdut.xslice.xc10_qb)={vdd} v(xdut.xgroup1.xc10.q)=0 v(xdut.xgroup1.xc10.qb)={vdd} v(xdut.xgroup2.xc10.q)=0 v(xdut.xgroup2.xc10.qb)={vdd} v(xdut.xgroup3.xc10.q)=0 v(xdut.xgroup3.xc10.qb)={vdd}
.ic v(xdut.xslice.xc11_q)=0 v(xdut.xslice.xc11_qb)={vdd} v(xdut.xgroup1.xc11.q)=0 v(xdut.xgroup1.xc11.qb)={vdd} v(xdut.xgroup2.xc11.q)=0 v(xdut.xgroup2.xc11.qb)={vdd} v(xdut.xgroup3.xc11.q)=0 v(xdut.xgroup3.xc11.qb)={vdd}
.ic v(xdut.xarray.xc1_2.q)=0 v(xdut.xarray.xc1_2.qb)={vdd} v(xdut.xarray.xc1_6.q)=0 v(xdut.xarray.xc1_6.qb)={vdd} v(xdut.xarray.xc1_10.q)=0 v(xdut.xarray.xc1_10.qb)={vdd} v(xdut.xarray.xc1_14.q)=0 v(xdut.xarray.xc1_14.qb)={vdd}
.ic v(xdut.xarray.xc1_3.q)=0 v(xdut.xarray.xc1_3.qb)={vdd} v(xdut.xarray.xc1_7.q)=0 v(xdut.xarray.xc1_7.qb)={vdd} v(xdut.xarray.xc1_11.q)=0 v(xdut.xarray.xc1_11.qb)={vdd} v(xdut.xarray.xc1_15.q)=0 v(xdut.xarray.xc1_15.qb)={vdd}
.ic v(xdut.xarray.xc2_0.q)=0 v(xdut.xarray.xc2_0.qb)={vdd} v(xdut.xarray.xc2_4.q)=0 v(xdut.xarray.xc2_4.qb)={vdd} v(xdut.xarray.xc2_8.q)=0 v(xdut.xarray.xc2_8.qb)={vdd} v(xdut.xarray.xc2_12.q)=0 v(xdut.xarray.xc2_12.qb)={vdd}
.ic v(xdut.xarray.xc2_1.q)=0 v(xdut.xarray.xc2_1.qb)={vdd} v(xdut.xarray.xc2_5.q)=0 v(xdut.xarray.xc2_5.qb)={vdd} v(xdut.xarray.xc2_9.q)=0 v(xdut.xarray.xc2_9.qb)={vdd} v(xdut.xarray.xc2_13.q)=0 v(xdut.xarray.xc2_13.qb)={vdd}
.ic v(xdut.xarray.xc2_2.q)=0 v(xdut.xarray.xc2_2.qb)={vdd} v(xdut.xarray.xc2_6.q)=0 v(xdut.xarray.xc2_6.qb)={vdd} v(xdut.xarray.xc2_10.q)=0 v(xdut.xarray.xc2_10.qb)={vdd} v(xdut.xarray.xc2_14.q)=0 v(xdut.xarray.xc2_14.qb)={vdd}
.ic v(xdut.xarray.xc2_3.q)=0 v(xdut.xarray.xc2_3.qb)={vdd} v(xdut.xarray.xc2_7.q)=0 v(xdut.xarray.xc2_7.qb)={vdd} v(xdut.xarray.xc2_11.q)=0 v(xdut.xarray.xc2_11.qb)={vdd} v(xdut.xarray.xc2_15.q)=0 v(xdut.xarray.xc2_15.qb)={vdd}
.ic v(xdut.xarray.xc3_0.q)=0 v(xdut.xarray.xc3_0.qb)={vdd} v(xdut.xarray.xc3_4.q)=0 v(xdut.xarray.xc3_4.qb)={vdd} v(xdut.xarray.xc3_8.q)=0 v(xdut.xarray.xc3_8.qb)={vdd} v(xdut.xarray.xc3_12.q)=0 v(xdut.xarray.xc3_12.qb)={vdd}
.ic v(xdut.xarray.xc3_1.q)=0 v(xdut.xarray.xc3_1.qb)={vdd} v(xdut.xarray.xc3_5.q)=0 v(xdut.xarray.xc3_5.qb)={vdd} v(xdut.xarray.xc3_9.q)=0 v(xdut.xarray.xc3_9.qb)={vdd} v(xdut.xarray.xc3_13.q)=0 v(xdut.xarray.xc3_13.qb)={vdd}
.ic v(xdut.xarray.xc3_2.q)=0 v(xdut.xarray.xc3_2.qb)={vdd} v(xdut.xarray.xc3_6.q)=0 v(xdut.xarray.xc3_6.qb)={vdd} v(xdut.xarray.xc3_10.q)=0 v(xdut.xarray.xc3_10.qb)={vdd} v(xdut.xarray.xc3_14.q)=0 v(xdut.xarray.xc3_14.qb)={vdd}
.ic v(xdut.xarray.xc3_3.q)=0 v(xdut.xarray.xc3_3.qb)={vdd} v(xdut.xarray.xc3_7.q)=0 v(xdut.xarray.xc3_7.qb)={vdd} v(xdut.xarray.xc3_11.q)=0 v(xdut.xarray.xc3_11.qb)={vdd} v(xdut.xarray.xc3_15.q)=0 v(xdut.xarray.xc3_15.qb)={vdd}
.ic v(xdut.xarray.xc4_0.q)=0 v(xdut.xarray.xc4_0.qb)={vdd} v(xdut.xarray.xc4_4.q)=0 v(xdut.xarray.xc4_4.qb)={vdd} v(xdut.xarray.xc4_8.q)=0 v(xdut.xarray.xc4_8.qb)={vdd} v(xdut.xarray.xc4_12.q)=0 v(xdut.xarray.xc4_12.qb)={vdd}
.ic v(xdut.xarray.xc4_1.q)=0 v(xdut.xarray.xc4_1.qb)={vdd} v(xdut.xarray.xc4_5.q)=0 v(xdut.xarray.xc4_5.qb)={vdd} v(xdut.xarray.xc4_9.q)=0 v(xdut.xarray.xc4_9.qb)={vdd} v(xdut.xarray.xc4_13.q)=0 v(xdut.xarray.xc4_13.qb)={vdd}
.ic v(xdut.xarray.xc4_2.q)=0 v(xdut.xarray.xc4_2.qb)={vdd} v(xdut.xarray.xc4_6.q)=0 v(xdut.xarray.xc4_6.qb)={vdd} v(xdut.xarray.xc4_10.q)=0 v(xdut.xarray.xc4_10.qb)={vdd} v(xdut.xarray.xc4_14.q)=0 v(xdut.xarray.xc4_14.qb)={vdd}
.ic v(xdut.xarray.xc4_3.q)=0 v(xdut.xarray.xc4_3.qb)={vdd} v(xdut.xarray.xc4_7.q)=0 v(xdut.xarray.xc4_7.qb)={vdd} v(xdut.xarray.xc4_11.q)=0 v(xdut.xarray.xc4_11.qb)={vdd} v(xdut.xarray.xc4_15.q)=0 v(xdut.xarray.xc4_15.qb)={vdd}
.ic v(xdut.xarray.xc5_0.q)=0 v(xdut.xarray.xc5_0.qb)={vdd} v(xdut.xarray.xc5_4.q)=0 v(xdut.xarray.xc5_4.qb)={vdd} v(xdut.xarray.xc5_8.q)=0 v(xdut.xarray.xc5_8.qb)={vdd} v(xdut.xarray.xc5_12.q)=0 v(xdut.xarray.xc5_12.qb)={vdd}
.ic v(xdut.xarray.xc5_1.q)=0 v(xdut.xarray.xc5_1.qb)={vdd} v(xdut.xarray.xc5_5.q)=0 v(xdut.xarray.xc5_5.qb)={vdd} v(xdut.xarray.xc5_9.q)=0 v(xdut.xarray.xc5_9.qb)={vdd} v(xdut.xarray.xc5_13.q)=0 v(xdut.xarray.xc5_13.qb)={vdd}
.ic v(xdut.xarray.xc5_2.q)=0 v(xdut.xarray.xc5_2.qb)={vdd} v(xdut.xarray.xc5_6.q)=0 v(xdut.xarray.xc5_6.qb)={vdd} v(xdut.xarray.xc5_10.q)=0 v(xdut.xarray.xc5_10.qb)={vdd} v(xdut.xarray.xc5_14.q)=0 v(xdut.xarray.xc5_14.qb)={vdd}
.ic v(xdut.xarray.xc5_3.q)={vdd} v(xdut.xarray.xc5_3.qb)=0 v(xdut.xarray.xc5_7.q)={vdd} v(xdut.xarray.xc5_7.qb)=0 v(xdut.xarray.xc5_11.q)={vdd} v(xdut.xarray.xc5_11.qb)=0 v(xdut.xarray.xc5_15.q)={vdd} v(xdut.xarray.xc5_15.qb)=0
.ic v(xdut.xarray.xc6_0.q)=0 v(xdut.xarray.xc6_0.qb)={vdd} v(xdut.xarray.xc6_4.q)=0 v(xdut.xarray.xc6_4.qb)={vdd} v(xdut.xarray.xc6_8.q)=0 v(xdut.xarray.xc6_8.qb)={vdd} v(xdut.xarray.xc6_12.q)=0 v(xdut.xarray.xc6_12.qb)={vdd}
.ic v(xdut.xarray.xc6_1.q)=0 v(xdut.xarray.xc6_1.qb)={vdd} v(xdut.xarray.xc6_5.q)=0 v(xdut.xarray.xc6_5.qb)={vdd} v(xdut.xarray.xc6_9.q)=0 v(xdut.xarray.xc6_9.qb)={vdd} v(xdut.xarray.xc6_13.q)=0 v(xdut.xarray.xc6_13.qb)={vdd}
.ic v(xdut.xarray.xc6_2.q)=0 v(xdut.xarray.xc6_2.qb)={vdd} v(xdut.xarray.xc6_6.q)=0 v(xdut.xarray.xc6_6.qb)={vdd} v(xdut.xarray.xc6_10.q)=0 v(xdut.xarray.xc6_10.qb)={vdd} v(xdut.xarray.xc6_14.q)=0 v(xdut.xarray.xc6_14.qb)={vdd}
.ic v(xdut.xarray.xc6_3.q)=0 v(xdut.xarray.xc6_3.qb)={vdd} v(xdut.xarray.xc6_7.q)=0 v(xdut.xarray.xc6_7.qb)={vdd} v(xdut.xarray.xc6_11.q)=0 v(xdut.xarray.xc6_11.qb)={vdd} v(xdut.xarray.xc6_15.q)=0 v(xdut.xarray.xc6_15.qb)={vdd}
.ic v(xdut.xarray.xc7_0.q)=0 v(xdut.xarray.xc7_0.qb)={vdd} v(xdut.xarray.xc7_4.q)=0 v(xdut.xarray.xc7_4.qb)={vdd} v(xdut.xarray.xc7_8.q)=0 v(xdut.xarray.xc7_8.qb)={vdd} v(xdut.xarray.xc7_12.q)=0 v(xdut.xarray.xc7_12.qb)={vdd}
.ic v(xdut.xarray.xc7_1.q)=0 v(xdut.xarray.xc7_1.qb)={vdd} v(xdut.xarray.xc7_5.q)=0 v(xdut.xarray.xc7_5.qb)={vdd} v(xdut.xarray.xc7_9.q)=0 v(xdut.xarray.xc7_9.qb)={vdd} v(xdut.xarray.xc7_13.q)=0 v(xdut.xarray.xc7_13.qb)={vdd}
.ic v(xdut.xarray.xc7_2.q)=0 v(xdut.xarray.xc7_2.qb)={vdd} v(xdut.xarray.xc7_6.q)=0 v(xdut.xarray.xc7_6.qb)={vdd} v(xdut.xarray.xc7_10.q)=0 v(xdut.xarray.xc7_10.qb)={vdd} v(xdut.xarray.xc7_14.q)=0 v(xdut.xarray.xc7_14.qb)={vdd}
.ic v(xdut.xarray.xc7_3.q)=0 v(xdut.xarray.xc7_3.qb)={vdd} v(xdut.xarray.xc7_7.q)=0 v(xdut.xarray.xc7_7.qb)={vdd} v(xdut.xarray.xc7_11.q)=0 v(xdut.xarray.xc7_11.qb)={vdd} v(xdut.xarray.xc7_15.q)=0 v(xdut.xarray.xc7_15.qb)={vdd}
.ic v(xdut.xarray.xc8_0.q)=0 v(xdut.xarray.xc8_0.qb)={vdd} v(xdut.xarray.xc8_4.q)=0 v(xdut.xarray.xc8_4.qb)={vdd} v(xdut.xarray.xc8_8.q)=0 v(xdut.xarray.xc8_8.qb)={vdd} v(xdut.xarray.xc8_12.q)=0 v(xdut.xarray.xc8_12.qb)={vdd}
.ic v(xdut.xarray.xc8_1.q)=0 v(xdut.xarray.xc8_1.qb)={vdd} v(xdut.xarray.xc8_5.q)=0 v(xdut.xarray.xc8_5.qb)={vdd} v(xdut.xarray.xc8_9.q)=0 v(xdut.xarray.xc8_9.qb)={vdd} v(xdut.xarray.xc8_13.q)=0 v(xdut.xarray.xc8_13.qb)={vdd}
.ic v(xdut.xarray.xc8_2.q)=0 v(xdut.xarray.xc8_2.qb)={vdd} v(xdut.xarray.xc8_6.q)=0 v(xdut.xarray.xc8_6.qb)={vdd} v(xdut.xarray.xc8_10.q)=0 v(xdut.xarray.xc8_10.qb)={vdd} v(xdut.xarray.xc8_14.q)=0 v(xdut.xarray.xc8_14.qb)={vdd}
.ic v(xdut.xarray.xc8_3.q)=0 v(xdut.xarray.xc8_3.qb)={vdd} v(xdut.xarray.xc8_7.q)=0 v(xdut.xarray.xc8_7.qb)={vdd} v(xdut.xarray.xc8_11.q)=0 v(xdut.xarray.xc8_11.qb)={vdd} v(xdut.xarray.xc8_15.q)=0 v(xdut.xarray.xc8_15.qb)={vdd}
.ic v(xdut.xarray.xc9_0.q)=0 v(xdut.xarray.xc9_0.qb)={vdd} v(xdut.xarray.xc9_4.q)=0 v(xdut.xarray.xc9_4.qb)={vdd} v(xdut.xarray.xc9_8.q)=0 v(xdut.xarray.xc9_8.qb)={vdd} v(xdut.xarray.xc9_12.q)=0 v(xdut.xarray.xc9_12.qb)={vdd}
.ic v(xdut.xarray.xc9_1.q)=0 v(xdut.xarray.xc9_1.qb)={vdd} v(xdut.xarray.xc9_5.q)=0 v(xdut.xarray.xc9_5.qb)={vdd} v(xdut.xarray.xc9_9.q)=0 v(xdut.xarray.xc9_9.qb)={vdd} v(xdut.xarray.xc9_13.q)=0 v(xdut.xarray.xc9_13.qb)={vdd}
.ic v(xdut.xarray.xc9_2.q)=0 v(xdut.xarray.xc9_2.qb)={vdd} v(xdut.xarray.xc9_6.q)=0 v(xdut.xarray.xc9_6.qb)={vdd} v(xdut.xarray.xc9_10.q)=0 v(xdut.xarray.xc9_10.qb)={vdd} v(xdut.xarray.xc9_14.q)=0 v(xdut.xarray.xc9_14.qb)={vdd}
.ic v(xdut.xarray.xc9_3.q)=0 v(xdut.xarray.xc9_3.qb)={vdd} v(xdut.xarray.xc9_7.q)=0 v(xdut.xarray.xc9_7.qb)={vdd} v(xdut.xarray.xc9_11.q)=0 v(xdut.xarray.xc9_11.qb)={vdd} v(xdut.xarray.xc9_15.q)=0 v(xdut.xarray.xc9_15.qb)={vdd}
.ic v(xdut.xarray.xc10_0.q)=0 v(xdut.xarray.xc10_0.qb)={vdd} v(xdut.xarray.xc10_4.q)=0 v(xdut.xarray.xc10_4.qb)={vdd} v(xdut.xarray.xc10_8.q)=0 v(xdut.xarray.xc10_8.qb)={vdd} v(xdut.xarray.xc10_12.q)=0 v(xdut.xarray.xc10_12.qb)={vdd}
.ic v(xdut.xarray.xc10_1.q)=0 v(xdut.xarray.xc10_1.qb)={vdd} v(xdut.xarray.xc10_5.q)=0 v(xdut.xarray.xc10_5.qb)={vdd} v(xdut.xarray.xc10_9.q)=0 v(xdut.xarray.xc10_9.qb)={vdd} v(xdut.xarray.xc10_13.q)=0 v(xdut.xarray.xc10_13.qb)={vdd}
.ic v(xdut.xarray.xc10_2.q)=0 v(xdut.xarray.xc10_2.qb)={vdd} v(xdut.xarray.xc10_6.q)=0 v(xdut.xarray.xc10_6.qb)={vdd} v(xdut.xarray.xc10_10.q)=0 v(xdut.xarray.xc10_10.qb)={vdd} v(xdut.xarray.xc10_14.q)=0 v(xdut.xarray.xc10_14.qb)={vdd}
.ic v(xdut.xarray.xc10_3.q)=0 v(xdut.xarray.xc10_3.qb)={vdd} v(xdut.xarray.xc10_7.q)=0 v(xdut.xarray.xc10_7.qb)={vdd} v(xdut.xarray.xc10_11.q)=0 v(xdut.xarray.xc10_11.qb)={vdd} v(xdut.xarray.xc10_15.q)=0 v(xdut.xarray.xc10_15.qb)={vdd}
.ic v(xdut.xarray.xc11_0.q)=0 v(xdut.xarray.xc11_0.qb)={vdd} v(xdut.xarray.xc11_4.q)=0 v(xdut.xarray.xc11_4.qb)={vdd} v(xdut.xarray.xc11_8.q)=0 v(xdut.xarray.xc11_8.qb)={vdd} v(xdut.xarray.xc11_12.q)=0 v(xdut.xarray.xc11_12.qb)={vdd}
.ic v(xdut.xarray.xc11_1.q)=0 v(xdut.xarray.xc11_1.qb)={vdd} v(xdut.xarray.xc11_5.q)=0 v(xdut.xarray.xc11_5.qb)={vdd} v(xdut.xarray.xc11_9.q)=0 v(xdut.xarray.xc11_9.qb)={vdd} v(xdut.xarray.xc11_13.q)=0 v(xdut.xarray.xc11_13.qb)={vdd}
.ic v(xdut.xarray.xc11_2.q)=0 v(xdut.xarray.xc11_2.qb)={vdd} v(xdut.xarray.xc11_6.q)=0 v(xdut.xarray.xc11_6.qb)={vdd} v(xdut.xarray.xc11_10.q)=0 v(xdut.xarray.xc11_10.qb)={vdd} v(xdut.xarray.xc11_14.q)=0 v(xdut.xarray.xc11_14.qb)={vdd}
.ic v(xdut.xarray.xc11_3.q)=0 v(xdut.xarray.xc11_3.qb)={vdd} v(xdut.xarray.xc11_7.q)=0 v(xdut.xarray.xc11_7.qb)={vdd} v(xdut.xarray.xc11_11.q)=0 v(xdut.xarray.xc11_11.qb)={vdd} v(xdut.xarray.xc11_15.q)=0 v(xdut.xarray.xc11_15.qb)={vdd}
.ic v(xdut.xarray.xc12_0.q)=0 v(xdut.xarray.xc12_0.qb)={vdd} v(xdut.xarray.xc12_4.q)=0 v(xdut.xarray.xc12_4.qb)={vdd} v(xdut.xarray.xc12_8.q)=0 v(xdut.xarray.xc12_8.qb)={vdd} v(xdut.xarray.xc12_12.q)=0 v(xdut.xarray.xc12_12.qb)={vdd}
.ic v(xdut.xarray.xc12_1.q)=0 v(xdut.xarray.xc12_1.qb)={vdd} v(xdut.xarray.xc12_5.q)=0 v(xdut.xarray.xc12_5.qb)={vdd} v(xdut.xarray.xc12_9.q)=0 v(xdut.xarray.xc12_9.qb)={vdd} v(xdut.xarray.xc12_13.q)=0 v(xdut.xarray.xc12_13.qb)={vdd}
.ic v(xdut.xarray.xc12_2.q)=0 v(xdut.xarray.xc12_2.qb)={vdd} v(xdut.xarray.xc12_6.q)=0 v(xdut.xarray.xc12_6.qb)={vdd} v(xdut.xarray.xc12_10.q)=0 v(xdut.xarray.xc12_10.qb)={vdd} v(xdut.xarray.xc12_14.q)=0 v(xdut.xarray.xc12_14.qb)={vdd}
.ic v(xdut.xarray.xc12_3.q)=0 v(xdut.xarray.xc12_3.qb)={vdd} v(xdut.xarray.xc12_7.q)=0 v(xdut.xarray.xc12_7.qb)={vdd} v(xdut.xarray.xc12_11.q)=0 v(xdut.xarray.xc12_11.qb)={vdd} v(xdut.xarray.xc12_15.q)=0 v(xdut.xarray.xc12_15.qb)={vdd}
.ic v(xdut.xarray.xc13_0.q)=0 v(xdut.xarray.xc13_0.qb)={vdd} v(xdut.xarray.xc13_4.q)=0 v(xdut.xarray.xc13_4.qb)={vdd} v(xdut.xarray.xc13_8.q)=0 v(xdut.xarray.xc13_8.qb)={vdd} v(xdut.xarray.xc13_12.q)=0 v(xdut.xarray.xc13_12.qb)={vdd}
.ic v(xdut.xarray.xc13_1.q)=0 v(xdut.xarray.xc13_1.qb)={vdd} v(xdut.xarray.xc13_5.q)=0 v(xdut.xarray.xc13_5.qb)={vdd} v(xdut.xarray.xc13_9.q)=0 v(xdut.xarray.xc13_9.qb)={vdd} v(xdut.xarray.xc13_13.q)=0 v(xdut.xarray.xc13_13.qb)={vdd}
.ic v(xdut.xarray.xc13_2.q)=0 v(xdut.xarray.xc13_2.qb)={vdd} v(xdut.xarray.xc13_6.q)=0 v(xdut.xarray.xc13_6.qb)={vdd} v(xdut.xarray.xc13_10.q)=0 v(xdut.xarray.xc13_10.qb)={vdd} v(xdut.xarray.xc13_14.q)=0 v(xdut.xarray.xc13_14.qb)={vdd}
.ic v(xdut.xarray.xc13_3.q)=0 v(xdut.xarray.xc13_3.qb)={vdd} v(xdut.xarray.xc13_7.q)=0 v(xdut.xarray.xc13_7.qb)={vdd} v(xdut.xarray.xc13_11.q)=0 v(xdut.xarray.xc13_11.qb)={vdd} v(xdut.xarray.xc13_15.q)=0 v(xdut.xarray.xc13_15.qb)={vdd}
.ic v(xdut.xarray.xc14_0.q)=0 v(xdut.xarray.xc14_0.qb)={vdd} v(xdut.xarray.xc14_4.q)=0 v(xdut.xarray.xc14_4.qb)={vdd} v(xdut.xarray.xc14_8.q)=0 v(xdut.xarray.xc14_8.qb)={vdd} v(xdut.xarray.xc14_12.q)=0 v(xdut.xarray.xc14_12.qb)={vdd}
.ic v(xdut.xarray.xc14_1.q)=0 v(xdut.xarray.xc14_1.qb)={vdd} v(xdut.xarray.xc14_5.q)=0 v(xdut.xarray.xc14_5.qb)={vdd} v(xdut.xarray.xc14_9.q)=0 v(xdut.xarray.xc14_9.qb)={vdd} v(xdut.xarray.xc14_13.q)=0 v(xdut.xarray.xc14_13.qb)={vdd}
.ic v(xdut.xarray.xc14_2.q)=0 v(xdut.xarray.xc14_2.qb)={vdd} v(xdut.xarray.xc14_6.q)=0 v(xdut.xarray.xc14_6.qb)={vdd} v(xdut.xarray.xc14_10.q)=0 v(xdut.xarray.xc14_10.qb)={vdd} v(xdut.xarray.xc14_14.q)=0 v(xdut.xarray.xc14_14.qb)={vdd}
.ic v(xdut.xarray.xc14_3.q)=0 v(xdut.xarray.xc14_3.qb)={vdd} v(xdut.xarray.xc14_7.q)=0 v(xdut.xarray.xc14_7.qb)={vdd} v(xdut.xarray.xc14_11.q)=0 v(xdut.xarray.xc14_11.qb)={vdd} v(xdut.xarray.xc14_15.q)=0 v(xdut.xarray.xc14_15.qb)={vdd}
.ic v(xdut.xarray.xc15_0.q)=0 v(xdut.xarray.xc15_0.qb)={vdd} v(xdut.xarray.xc15_4.q)=0 v(xdut.xarray.xc15_4.qb)={vdd} v(xdut.xarray.xc15_8.q)=0 v(xdut.xarray.xc15_8.qb)={vdd} v(xdut.xarray.xc15_12.q)=0 v(xdut.xarray.xc15_12.qb)={vdd}
.ic v(xdut.xarray.xc15_1.q)=0 v(xdut.xarray.xc15_1.qb)={vdd} v(xdut.xarray.xc15_5.q)=0 v(xdut.xarray.xc15_5.qb)={vdd} v(xdut.xarray.xc15_9.q)=0 v(xdut.xarray.xc15_9.qb)={vdd} v(xdut.xarray.xc15_13.q)=0 v(xdut.xarray.xc15_13.qb)={vdd}
.ic v(xdut.xarray.xc15_2.q)=0 v(xdut.xarray.xc15_2.qb)={vdd} v(xdut.xarray.xc15_6.q)=0 v(xdut.xarray.xc15_6.qb)={vdd} v(xdut.xarray.xc15_10.q)=0 v(xdut.xarray.xc15_10.qb)={vdd} v(xdut.xarray.xc15_14.q)=0 v(xdut.xarray.xc15_14.qb)={vdd}
.ic v(xdut.xarray.xc15_3.q)=0 v(xdut.xarray.xc15_3.qb)={vdd} v(xdut.xarray.xc15_7.q)=0 v(xdut.xarray.xc15_7.qb)={vdd} v(xdut.xarray.xc15_11.q)=0 v(xdut.xarray.xc15_11.qb)={vdd} v(xdut.xarray.xc15_15.q)=0 v(xdut.xarray.xc15_15.qb)={vdd}

.tran 2n 1.3e-07 0 8e-09 uic
.control
save v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup) v(vbench) i(vsupply) i(vcontrol) i(vbench) v(xdut.gclk) v(xdut.xctrl.awake) v(xdut.hdr_off) v(xdut.vgood) v(xdut.rgood) v(xdut.iso)
let t_wake = 0
let gclk_min = 1
let vvdd_min = 2
let tries = 0
let phase = 0
while tries < 4
  alterparam phase = $&phase
  reset
  run
  meas tran rail find v(vbench) at=1n
  let half = rail / 2
  let fall = 4.1e-08 + phase
  meas tran t_awake when v(xdut.xctrl.awake)=$&half rise=1 from=$&fall
  meas tran t_q0 when v(q0)=$&half rise=1 from=$&fall
  meas tran t_q1 when v(q1)=$&half rise=1 from=$&fall
  meas tran t_q2 when v(q2)=$&half rise=1 from=$&fall
  meas tran t_q3 when v(q3)=$&half rise=1 from=$&fall
  meas tran g_rise when v(xdut.gclk)=$&half rise=1 from=$&fall
  meas tran g_fall when v(xdut.gclk)=$&half fall=1 from=$&g_rise
  meas tran g_next when v(xdut.gclk)=$&half rise=1 from=$&g_fall
  meas tran g_second when v(xdut.gclk)=$&half fall=1 from=$&g_next
  let access_end = g_rise + 10e-9
  meas tran v_first min v(xdut.vvdd) from=$&g_rise to=$&access_end
  let done = max(max(t_q0, t_q1), max(t_q2, t_q3)) - fall
  let t_wake = max(t_wake, done)
  let gclk_min = min(gclk_min, min(g_fall - g_rise, g_second - g_next))
  let vvdd_min = min(vvdd_min, v_first / rail)
  print phase done
  if tries = 0
    wrdata wake_waves.txt v(sleep) v(xdut.hdr_off) v(xdut.vvdd) v(xdut.vgood) v(xdut.rgood) v(xdut.iso) v(clk) v(xdut.gclk) v(ready) v(q0)
  end
  let delay = t_awake - fall
  let falling = 1e-08 + 2e-08 * ceil((4.1e-08 + delay - 1e-08) / 2e-08)
  if tries = 0
    let phase = falling + 0.8e-9 - delay - 4.1e-08
  end
  if tries = 1
    let phase = falling + 2.5e-9 - delay - 4.1e-08
  end
  if tries = 2
    let phase = falling - 0.05e-9 - delay - 4.1e-08
  end
  let tries = tries + 1
end
let t_wake_ns = t_wake * 1e9
let gclk_min_ns = gclk_min * 1e9
let vvdd_min_pct = vvdd_min * 100
print t_wake_ns gclk_min_ns vvdd_min_pct
.endc
.end
