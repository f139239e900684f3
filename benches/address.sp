vantram address: row numbers into one word a row, then four values in one row
* written by scripts/gen_benches.py; do not edit
.include benches/harness.spice

vsupply vsup 0 {vdd}
vcontrol vsupc 0 {vdd}
vs_clk s_clk 0 pulse(0 {vdd} 1.995e-08 1e-10 1e-10 9.9e-09 2e-08)
vs_a0 s_a0 0 pwl(0 0 9e-08 0 9.01e-08 {vdd} 1.1e-07 {vdd} 1.101e-07 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.7e-07 0 1.701e-07 {vdd} 1.9e-07 {vdd} 1.901e-07 0 2.1e-07 0 2.101e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.5e-07 0 2.501e-07 {vdd} 2.7e-07 {vdd} 2.701e-07 0 2.9e-07 0 2.901e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.3e-07 0 3.301e-07 {vdd} 3.5e-07 {vdd} 3.501e-07 0 3.7e-07 0 3.701e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 4.1e-07 0 4.101e-07 {vdd} 4.3e-07 {vdd} 4.301e-07 0 4.5e-07 0 4.501e-07 {vdd} 4.7e-07 {vdd} 4.701e-07 0 4.9e-07 0 4.901e-07 {vdd} 5.1e-07 {vdd} 5.101e-07 0 5.3e-07 0 5.301e-07 {vdd} 5.5e-07 {vdd} 5.501e-07 0 5.7e-07 0 5.701e-07 {vdd} 5.9e-07 {vdd} 5.901e-07 0 6.1e-07 0 6.101e-07 {vdd} 6.3e-07 {vdd} 6.301e-07 0 6.5e-07 0 6.501e-07 {vdd} 6.7e-07 {vdd} 6.701e-07 0 6.9e-07 0 6.901e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0 7.3e-07 0 7.301e-07 {vdd} 7.5e-07 {vdd} 7.501e-07 0 7.7e-07 0 7.701e-07 {vdd} 7.9e-07 {vdd} 7.901e-07 0 8.1e-07 0 8.101e-07 {vdd} 8.3e-07 {vdd} 8.301e-07 0 8.5e-07 0 8.501e-07 {vdd})
vs_a1 s_a1 0 pwl(0 0 1.1e-07 0 1.101e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.9e-07 0 1.901e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.7e-07 0 2.701e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.5e-07 0 3.501e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 4.3e-07 0 4.301e-07 {vdd} 4.7e-07 {vdd} 4.701e-07 0 5.1e-07 0 5.101e-07 {vdd} 5.5e-07 {vdd} 5.501e-07 0 5.9e-07 0 5.901e-07 {vdd} 6.3e-07 {vdd} 6.301e-07 0 6.7e-07 0 6.701e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0 7.5e-07 0 7.501e-07 {vdd} 7.9e-07 {vdd} 7.901e-07 0 8.3e-07 0 8.301e-07 {vdd})
vs_a2 s_a2 0 pwl(0 0 9e-08 0 9.01e-08 {vdd} 1.1e-07 {vdd} 1.101e-07 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.7e-07 0 1.701e-07 {vdd} 1.9e-07 {vdd} 1.901e-07 0 2.1e-07 0 2.101e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.5e-07 0 2.501e-07 {vdd} 2.7e-07 {vdd} 2.701e-07 0 2.9e-07 0 2.901e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.3e-07 0 3.301e-07 {vdd} 3.5e-07 {vdd} 3.501e-07 0 3.7e-07 0 3.701e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 4.1e-07 0 4.101e-07 {vdd} 4.3e-07 {vdd} 4.301e-07 0 4.5e-07 0 4.501e-07 {vdd} 4.7e-07 {vdd} 4.701e-07 0 4.9e-07 0 4.901e-07 {vdd} 5.1e-07 {vdd} 5.101e-07 0 5.3e-07 0 5.301e-07 {vdd} 5.5e-07 {vdd} 5.501e-07 0 5.7e-07 0 5.701e-07 {vdd} 5.9e-07 {vdd} 5.901e-07 0 6.1e-07 0 6.101e-07 {vdd} 6.3e-07 {vdd} 6.301e-07 0 6.5e-07 0 6.501e-07 {vdd} 6.7e-07 {vdd} 6.701e-07 0 6.9e-07 0 6.901e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0)
vs_a3 s_a3 0 pwl(0 0 1.1e-07 0 1.101e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.9e-07 0 1.901e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.7e-07 0 2.701e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.5e-07 0 3.501e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 4.3e-07 0 4.301e-07 {vdd} 4.7e-07 {vdd} 4.701e-07 0 5.1e-07 0 5.101e-07 {vdd} 5.5e-07 {vdd} 5.501e-07 0 5.9e-07 0 5.901e-07 {vdd} 6.3e-07 {vdd} 6.301e-07 0 6.7e-07 0 6.701e-07 {vdd})
vs_a4 s_a4 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 3.1e-07 0 3.101e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 4.7e-07 0 4.701e-07 {vdd} 5.5e-07 {vdd} 5.501e-07 0 6.3e-07 0 6.301e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0)
vs_a5 s_a5 0 pwl(0 0 2.3e-07 0 2.301e-07 {vdd} 3.9e-07 {vdd} 3.901e-07 0 5.5e-07 0 5.501e-07 {vdd})
vs_d0 s_d0 0 pwl(0 0 9e-08 0 9.01e-08 {vdd} 1.1e-07 {vdd} 1.101e-07 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.7e-07 0 1.701e-07 {vdd} 1.9e-07 {vdd} 1.901e-07 0 2.1e-07 0 2.101e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.5e-07 0 2.501e-07 {vdd} 2.7e-07 {vdd} 2.701e-07 0 2.9e-07 0 2.901e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.3e-07 0 3.301e-07 {vdd} 3.5e-07 {vdd} 3.501e-07 0 3.7e-07 0 3.701e-07 {vdd} 7.3e-07 {vdd} 7.301e-07 0 7.7e-07 0 7.701e-07 {vdd})
vs_d1 s_d1 0 pwl(0 0 1.1e-07 0 1.101e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.9e-07 0 1.901e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 2.7e-07 0 2.701e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.5e-07 0 3.501e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0 7.3e-07 0 7.301e-07 {vdd} 7.5e-07 {vdd} 7.501e-07 0 7.7e-07 0 7.701e-07 {vdd})
vs_d2 s_d2 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0 3.1e-07 0 3.101e-07 {vdd} 7.1e-07 {vdd} 7.101e-07 0 7.3e-07 0 7.301e-07 {vdd} 7.7e-07 {vdd} 7.701e-07 0)
vs_d3 s_d3 0 pwl(0 0 2.3e-07 0 2.301e-07 {vdd} 7.3e-07 {vdd} 7.301e-07 0 7.5e-07 0 7.501e-07 {vdd} 7.7e-07 {vdd} 7.701e-07 0)
vs_we s_we 0 pwl(0 0 7e-08 0 7.01e-08 {vdd} 3.9e-07 {vdd} 3.901e-07 0 7.1e-07 0 7.101e-07 {vdd} 7.9e-07 {vdd} 7.901e-07 0)
vs_sleep s_sleep 0 pwl(0 0)

.ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd} v(xdut.vvdd)=0
.ic v(xdut.xslice.xc00_q)={vdd} v(xdut.xslice.xc00_qb)=0 v(xdut.xgroup1.xc00.q)={vdd} v(xdut.xgroup1.xc00.qb)=0 v(xdut.xgroup2.xc00.q)={vdd} v(xdut.xgroup2.xc00.qb)=0 v(xdut.xgroup3.xc00.q)={vdd} v(xdut.xgroup3.xc00.qb)=0
.ic v(xdut.xslice.xc01_q)={vdd} v(xdut.xslice.xc01_qb)=0 v(xdut.xgroup1.xc01.q)={vdd} v(xdut.xgroup1.xc01.qb)=0 v(xdut.xgroup2.xc01.q)={vdd} v(xdut.xgroup2.xc01.qb)=0 v(xdut.xgroup3.xc01.q)={vdd} v(xdut.xgroup3.xc01.qb)=0
.ic v(xdut.xarray.xc0_2.q)={vdd} v(xdut.xarray.xc0_2.qb)=0 v(xdut.xarray.xc0_6.q)={vdd} v(xdut.xarray.xc0_6.qb)=0 v(xdut.xarray.xc0_10.q)={vdd} v(xdut.xarray.xc0_10.qb)=0 v(xdut.xarray.xc0_14.q)={vdd} v(xdut.xarray.xc0_14.qb)=0
.ic v(xdut.xarray.xc0_3.q)={vdd} v(xdut.xarray.xc0_3.qb)=0 v(xdut.xarray.xc0_7.q)={vdd} v(xdut.xarray.xc0_7.qb)=0 v(xdut.xarray.xc0_11.q)={vdd} v(xdut.xarray.xc0_11.qb)=0 v(xdut.xarray.xc0_15.q)={vdd} v(xdut.xarray.xc0_15.qb)=0
.ic v(xdut.xslice.xc10_q)=0 v(xdut.xslice.xc10_qb)={vdd} v(xdut.xgroup1.xc10.q)={vdd} v(xdut.xgroup1.xc10.qb)=0 v(xdut.xgroup2.xc10.q)={vdd} v(xdut.xgroup2.xc10.qb)=0 v(xdut.xgroup3.xc10.q)={vdd} v(xdut.xgroup3.xc10.qb)=0
.ic v(xdut.xslice.xc11_q)=0 v(xdut.xslice.xc11_qb)={vdd} v(xdut.xgroup1.xc11.q)={vdd} v(xdut.xgroup1.xc11.qb)=0 v(xdut.xgroup2.xc11.q)={vdd} v(xdut.xgroup2.xc11.qb)=0 v(xdut.xgroup3.xc11.q)={vdd} v(xdut.xgroup3.xc11.qb)=0
.ic v(xdut.xarray.xc1_2.q)=0 v(xdut.xarray.xc1_2.qb)={vdd} v(xdut.xarray.xc1_6.q)={vdd} v(xdut.xarray.xc1_6.qb)=0 v(xdut.xarray.xc1_10.q)={vdd} v(xdut.xarray.xc1_10.qb)=0 v(xdut.xarray.xc1_14.q)={vdd} v(xdut.xarray.xc1_14.qb)=0
.ic v(xdut.xarray.xc1_3.q)=0 v(xdut.xarray.xc1_3.qb)={vdd} v(xdut.xarray.xc1_7.q)={vdd} v(xdut.xarray.xc1_7.qb)=0 v(xdut.xarray.xc1_11.q)={vdd} v(xdut.xarray.xc1_11.qb)=0 v(xdut.xarray.xc1_15.q)={vdd} v(xdut.xarray.xc1_15.qb)=0
.ic v(xdut.xarray.xc2_0.q)={vdd} v(xdut.xarray.xc2_0.qb)=0 v(xdut.xarray.xc2_4.q)=0 v(xdut.xarray.xc2_4.qb)={vdd} v(xdut.xarray.xc2_8.q)={vdd} v(xdut.xarray.xc2_8.qb)=0 v(xdut.xarray.xc2_12.q)={vdd} v(xdut.xarray.xc2_12.qb)=0
.ic v(xdut.xarray.xc2_1.q)={vdd} v(xdut.xarray.xc2_1.qb)=0 v(xdut.xarray.xc2_5.q)=0 v(xdut.xarray.xc2_5.qb)={vdd} v(xdut.xarray.xc2_9.q)={vdd} v(xdut.xarray.xc2_9.qb)=0 v(xdut.xarray.xc2_13.q)={vdd} v(xdut.xarray.xc2_13.qb)=0
.ic v(xdut.xarray.xc2_2.q)={vdd} v(xdut.xarray.xc2_2.qb)=0 v(xdut.xarray.xc2_6.q)=0 v(xdut.xarray.xc2_6.qb)={vdd} v(xdut.xarray.xc2_10.q)={vdd} v(xdut.xarray.xc2_10.qb)=0 v(xdut.xarray.xc2_14.q)={vdd} v(xdut.xarray.xc2_14.qb)=0
.ic v(xdut.xarray.xc2_3.q)={vdd} v(xdut.xarray.xc2_3.qb)=0 v(xdut.xarray.xc2_7.q)=0 v(xdut.xarray.xc2_7.qb)={vdd} v(xdut.xarray.xc2_11.q)={vdd} v(xdut.xarray.xc2_11.qb)=0 v(xdut.xarray.xc2_15.q)={vdd} v(xdut.xarray.xc2_15.qb)=0
.ic v(xdut.xarray.xc3_0.q)=0 v(xdut.xarray.xc3_0.qb)={vdd} v(xdut.xarray.xc3_4.q)=0 v(xdut.xarray.xc3_4.qb)={vdd} v(xdut.xarray.xc3_8.q)={vdd} v(xdut.xarray.xc3_8.qb)=0 v(xdut.xarray.xc3_12.q)={vdd} v(xdut.xarray.xc3_12.qb)=0
.ic v(xdut.xarray.xc3_1.q)=0 v(xdut.xarray.xc3_1.qb)={vdd} v(xdut.xarray.xc3_5.q)=0 v(xdut.xarray.xc3_5.qb)={vdd} v(xdut.xarray.xc3_9.q)={vdd} v(xdut.xarray.xc3_9.qb)=0 v(xdut.xarray.xc3_13.q)={vdd} v(xdut.xarray.xc3_13.qb)=0
.ic v(xdut.xarray.xc3_2.q)=0 v(xdut.xarray.xc3_2.qb)={vdd} v(xdut.xarray.xc3_6.q)=0 v(xdut.xarray.xc3_6.qb)={vdd} v(xdut.xarray.xc3_10.q)={vdd} v(xdut.xarray.xc3_10.qb)=0 v(xdut.xarray.xc3_14.q)={vdd} v(xdut.xarray.xc3_14.qb)=0
.ic v(xdut.xarray.xc3_3.q)=0 v(xdut.xarray.xc3_3.qb)={vdd} v(xdut.xarray.xc3_7.q)=0 v(xdut.xarray.xc3_7.qb)={vdd} v(xdut.xarray.xc3_11.q)={vdd} v(xdut.xarray.xc3_11.qb)=0 v(xdut.xarray.xc3_15.q)={vdd} v(xdut.xarray.xc3_15.qb)=0
.ic v(xdut.xarray.xc4_0.q)={vdd} v(xdut.xarray.xc4_0.qb)=0 v(xdut.xarray.xc4_4.q)={vdd} v(xdut.xarray.xc4_4.qb)=0 v(xdut.xarray.xc4_8.q)=0 v(xdut.xarray.xc4_8.qb)={vdd} v(xdut.xarray.xc4_12.q)={vdd} v(xdut.xarray.xc4_12.qb)=0
.ic v(xdut.xarray.xc4_1.q)={vdd} v(xdut.xarray.xc4_1.qb)=0 v(xdut.xarray.xc4_5.q)={vdd} v(xdut.xarray.xc4_5.qb)=0 v(xdut.xarray.xc4_9.q)=0 v(xdut.xarray.xc4_9.qb)={vdd} v(xdut.xarray.xc4_13.q)={vdd} v(xdut.xarray.xc4_13.qb)=0
.ic v(xdut.xarray.xc4_2.q)={vdd} v(xdut.xarray.xc4_2.qb)=0 v(xdut.xarray.xc4_6.q)={vdd} v(xdut.xarray.xc4_6.qb)=0 v(xdut.xarray.xc4_10.q)=0 v(xdut.xarray.xc4_10.qb)={vdd} v(xdut.xarray.xc4_14.q)={vdd} v(xdut.xarray.xc4_14.qb)=0
.ic v(xdut.xarray.xc4_3.q)={vdd} v(xdut.xarray.xc4_3.qb)=0 v(xdut.xarray.xc4_7.q)={vdd} v(xdut.xarray.xc4_7.qb)=0 v(xdut.xarray.xc4_11.q)=0 v(xdut.xarray.xc4_11.qb)={vdd} v(xdut.xarray.xc4_15.q)={vdd} v(xdut.xarray.xc4_15.qb)=0
.ic v(xdut.xarray.xc5_0.q)=0 v(xdut.xarray.xc5_0.qb)={vdd} v(xdut.xarray.xc5_4.q)={vdd} v(xdut.xarray.xc5_4.qb)=0 v(xdut.xarray.xc5_8.q)=0 v(xdut.xarray.xc5_8.qb)={vdd} v(xdut.xarray.xc5_12.q)={vdd} v(xdut.xarray.xc5_12.qb)=0
.ic v(xdut.xarray.xc5_1.q)=0 v(xdut.xarray.xc5_1.qb)={vdd} v(xdut.xarray.xc5_5.q)={vdd} v(xdut.xarray.xc5_5.qb)=0 v(xdut.xarray.xc5_9.q)=0 v(xdut.xarray.xc5_9.qb)={vdd} v(xdut.xarray.xc5_13.q)={vdd} v(xdut.xarray.xc5_13.qb)=0
.ic v(xdut.xarray.xc5_2.q)=0 v(xdut.xarray.xc5_2.qb)={vdd} v(xdut.xarray.xc5_6.q)={vdd} v(xdut.xarray.xc5_6.qb)=0 v(xdut.xarray.xc5_10.q)=0 v(xdut.xarray.xc5_10.qb)={vdd} v(xdut.xarray.xc5_14.q)={vdd} v(xdut.xarray.xc5_14.qb)=0
.ic v(xdut.xarray.xc5_3.q)=0 v(xdut.xarray.xc5_3.qb)={vdd} v(xdut.xarray.xc5_7.q)={vdd} v(xdut.xarray.xc5_7.qb)=0 v(xdut.xarray.xc5_11.q)=0 v(xdut.xarray.xc5_11.qb)={vdd} v(xdut.xarray.xc5_15.q)={vdd} v(xdut.xarray.xc5_15.qb)=0
.ic v(xdut.xarray.xc6_0.q)={vdd} v(xdut.xarray.xc6_0.qb)=0 v(xdut.xarray.xc6_4.q)=0 v(xdut.xarray.xc6_4.qb)={vdd} v(xdut.xarray.xc6_8.q)=0 v(xdut.xarray.xc6_8.qb)={vdd} v(xdut.xarray.xc6_12.q)={vdd} v(xdut.xarray.xc6_12.qb)=0
.ic v(xdut.xarray.xc6_1.q)={vdd} v(xdut.xarray.xc6_1.qb)=0 v(xdut.xarray.xc6_5.q)=0 v(xdut.xarray.xc6_5.qb)={vdd} v(xdut.xarray.xc6_9.q)=0 v(xdut.xarray.xc6_9.qb)={vdd} v(xdut.xarray.xc6_13.q)={vdd} v(xdut.xarray.xc6_13.qb)=0
.ic v(xdut.xarray.xc6_2.q)={vdd} v(xdut.xarray.xc6_2.qb)=0 v(xdut.xarray.xc6_6.q)=0 v(xdut.xarray.xc6_6.qb)={vdd} v(xdut.xarray.xc6_10.q)=0 v(xdut.xarray.xc6_10.qb)={vdd} v(xdut.xarray.xc6_14.q)={vdd} v(xdut.xarray.xc6_14.qb)=0
.ic v(xdut.xarray.xc6_3.q)={vdd} v(xdut.xarray.xc6_3.qb)=0 v(xdut.xarray.xc6_7.q)=0 v(xdut.xarray.xc6_7.qb)={vdd} v(xdut.xarray.xc6_11.q)=0 v(xdut.xarray.xc6_11.qb)={vdd} v(xdut.xarray.xc6_15.q)={vdd} v(xdut.xarray.xc6_15.qb)=0
.ic v(xdut.xarray.xc7_0.q)=0 v(xdut.xarray.xc7_0.qb)={vdd} v(xdut.xarray.xc7_4.q)=0 v(xdut.xarray.xc7_4.qb)={vdd} v(xdut.xarray.xc7_8.q)=0 v(xdut.xarray.xc7_8.qb)={vdd} v(xdut.xarray.xc7_12.q)={vdd} v(xdut.xarray.xc7_12.qb)=0
.ic v(xdut.xarray.xc7_1.q)=0 v(xdut.xarray.xc7_1.qb)={vdd} v(xdut.xarray.xc7_5.q)=0 v(xdut.xarray.xc7_5.qb)={vdd} v(xdut.xarray.xc7_9.q)=0 v(xdut.xarray.xc7_9.qb)={vdd} v(xdut.xarray.xc7_13.q)={vdd} v(xdut.xarray.xc7_13.qb)=0
.ic v(xdut.xarray.xc7_2.q)=0 v(xdut.xarray.xc7_2.qb)={vdd} v(xdut.xarray.xc7_6.q)=0 v(xdut.xarray.xc7_6.qb)={vdd} v(xdut.xarray.xc7_10.q)=0 v(xdut.xarray.xc7_10.qb)={vdd} v(xdut.xarray.xc7_14.q)={vdd} v(xdut.xarray.xc7_14.qb)=0
.ic v(xdut.xarray.xc7_3.q)=0 v(xdut.xarray.xc7_3.qb)={vdd} v(xdut.xarray.xc7_7.q)=0 v(xdut.xarray.xc7_7.qb)={vdd} v(xdut.xarray.xc7_11.q)=0 v(xdut.xarray.xc7_11.qb)={vdd} v(xdut.xarray.xc7_15.q)={vdd} v(xdut.xarray.xc7_15.qb)=0
.ic v(xdut.xarray.xc8_0.q)={vdd} v(xdut.xarray.xc8_0.qb)=0 v(xdut.xarray.xc8_4.q)={vdd} v(xdut.xarray.xc8_4.qb)=0 v(xdut.xarray.xc8_8.q)={vdd} v(xdut.xarray.xc8_8.qb)=0 v(xdut.xarray.xc8_12.q)=0 v(xdut.xarray.xc8_12.qb)={vdd}
.ic v(xdut.xarray.xc8_1.q)={vdd} v(xdut.xarray.xc8_1.qb)=0 v(xdut.xarray.xc8_5.q)={vdd} v(xdut.xarray.xc8_5.qb)=0 v(xdut.xarray.xc8_9.q)={vdd} v(xdut.xarray.xc8_9.qb)=0 v(xdut.xarray.xc8_13.q)=0 v(xdut.xarray.xc8_13.qb)={vdd}
.ic v(xdut.xarray.xc8_2.q)={vdd} v(xdut.xarray.xc8_2.qb)=0 v(xdut.xarray.xc8_6.q)={vdd} v(xdut.xarray.xc8_6.qb)=0 v(xdut.xarray.xc8_10.q)={vdd} v(xdut.xarray.xc8_10.qb)=0 v(xdut.xarray.xc8_14.q)=0 v(xdut.xarray.xc8_14.qb)={vdd}
.ic v(xdut.xarray.xc8_3.q)={vdd} v(xdut.xarray.xc8_3.qb)=0 v(xdut.xarray.xc8_7.q)={vdd} v(xdut.xarray.xc8_7.qb)=0 v(xdut.xarray.xc8_11.q)={vdd} v(xdut.xarray.xc8_11.qb)=0 v(xdut.xarray.xc8_15.q)=0 v(xdut.xarray.xc8_15.qb)={vdd}
.ic v(xdut.xarray.xc9_0.q)=0 v(xdut.xarray.xc9_0.qb)={vdd} v(xdut.xarray.xc9_4.q)={vdd} v(xdut.xarray.xc9_4.qb)=0 v(xdut.xarray.xc9_8.q)={vdd} v(xdut.xarray.xc9_8.qb)=0 v(xdut.xarray.xc9_12.q)=0 v(xdut.xarray.xc9_12.qb)={vdd}
.ic v(xdut.xarray.xc9_1.q)=0 v(xdut.xarray.xc9_1.qb)={vdd} v(xdut.xarray.xc9_5.q)={vdd} v(xdut.xarray.xc9_5.qb)=0 v(xdut.xarray.xc9_9.q)={vdd} v(xdut.xarray.xc9_9.qb)=0 v(xdut.xarray.xc9_13.q)=0 v(xdut.xarray.xc9_13.qb)={vdd}
.ic v(xdut.xarray.xc9_2.q)=0 v(xdut.xarray.xc9_2.qb)={vdd} v(xdut.xarray.xc9_6.q)={vdd} v(xdut.xarray.xc9_6.qb)=0 v(xdut.xarray.xc9_10.q)={vdd} v(xdut.xarray.xc9_10.qb)=0 v(xdut.xarray.xc9_14.q)=0 v(xdut.xarray.xc9_14.qb)={vdd}
.ic v(xdut.xarray.xc9_3.q)=0 v(xdut.xarray.xc9_3.qb)={vdd} v(xdut.xarray.xc9_7.q)={vdd} v(xdut.xarray.xc9_7.qb)=0 v(xdut.xarray.xc9_11.q)={vdd} v(xdut.xarray.xc9_11.qb)=0 v(xdut.xarray.xc9_15.q)=0 v(xdut.xarray.xc9_15.qb)={vdd}
.ic v(xdut.xarray.xc10_0.q)={vdd} v(xdut.xarray.xc10_0.qb)=0 v(xdut.xarray.xc10_4.q)=0 v(xdut.xarray.xc10_4.qb)={vdd} v(xdut.xarray.xc10_8.q)={vdd} v(xdut.xarray.xc10_8.qb)=0 v(xdut.xarray.xc10_12.q)=0 v(xdut.xarray.xc10_12.qb)={vdd}
.ic v(xdut.xarray.xc10_1.q)={vdd} v(xdut.xarray.xc10_1.qb)=0 v(xdut.xarray.xc10_5.q)=0 v(xdut.xarray.xc10_5.qb)={vdd} v(xdut.xarray.xc10_9.q)={vdd} v(xdut.xarray.xc10_9.qb)=0 v(xdut.xarray.xc10_13.q)=0 v(xdut.xarray.xc10_13.qb)={vdd}
.ic v(xdut.xarray.xc10_2.q)={vdd} v(xdut.xarray.xc10_2.qb)=0 v(xdut.xarray.xc10_6.q)=0 v(xdut.xarray.xc10_6.qb)={vdd} v(xdut.xarray.xc10_10.q)={vdd} v(xdut.xarray.xc10_10.qb)=0 v(xdut.xarray.xc10_14.q)=0 v(xdut.xarray.xc10_14.qb)={vdd}
.ic v(xdut.xarray.xc10_3.q)={vdd} v(xdut.xarray.xc10_3.qb)=0 v(xdut.xarray.xc10_7.q)=0 v(xdut.xarray.xc10_7.qb)={vdd} v(xdut.xarray.xc10_11.q)={vdd} v(xdut.xarray.xc10_11.qb)=0 v(xdut.xarray.xc10_15.q)=0 v(xdut.xarray.xc10_15.qb)={vdd}
.ic v(xdut.xarray.xc11_0.q)=0 v(xdut.xarray.xc11_0.qb)={vdd} v(xdut.xarray.xc11_4.q)=0 v(xdut.xarray.xc11_4.qb)={vdd} v(xdut.xarray.xc11_8.q)={vdd} v(xdut.xarray.xc11_8.qb)=0 v(xdut.xarray.xc11_12.q)=0 v(xdut.xarray.xc11_12.qb)={vdd}
.ic v(xdut.xarray.xc11_1.q)=0 v(xdut.xarray.xc11_1.qb)={vdd} v(xdut.xarray.xc11_5.q)=0 v(xdut.xarray.xc11_5.qb)={vdd} v(xdut.xarray.xc11_9.q)={vdd} v(xdut.xarray.xc11_9.qb)=0 v(xdut.xarray.xc11_13.q)=0 v(xdut.xarray.xc11_13.qb)={vdd}
.ic v(xdut.xarray.xc11_2.q)=0 v(xdut.xarray.xc11_2.qb)={vdd} v(xdut.xarray.xc11_6.q)=0 v(xdut.xarray.xc11_6.qb)={vdd} v(xdut.xarray.xc11_10.q)={vdd} v(xdut.xarray.xc11_10.qb)=0 v(xdut.xarray.xc11_14.q)=0 v(xdut.xarray.xc11_14.qb)={vdd}
.ic v(xdut.xarray.xc11_3.q)=0 v(xdut.xarray.xc11_3.qb)={vdd} v(xdut.xarray.xc11_7.q)=0 v(xdut.xarray.xc11_7.qb)={vdd} v(xdut.xarray.xc11_11.q)={vdd} v(xdut.xarray.xc11_11.qb)=0 v(xdut.xarray.xc11_15.q)=0 v(xdut.xarray.xc11_15.qb)={vdd}
.ic v(xdut.xarray.xc12_0.q)={vdd} v(xdut.xarray.xc12_0.qb)=0 v(xdut.xarray.xc12_4.q)={vdd} v(xdut.xarray.xc12_4.qb)=0 v(xdut.xarray.xc12_8.q)=0 v(xdut.xarray.xc12_8.qb)={vdd} v(xdut.xarray.xc12_12.q)=0 v(xdut.xarray.xc12_12.qb)={vdd}
.ic v(xdut.xarray.xc12_1.q)={vdd} v(xdut.xarray.xc12_1.qb)=0 v(xdut.xarray.xc12_5.q)={vdd} v(xdut.xarray.xc12_5.qb)=0 v(xdut.xarray.xc12_9.q)=0 v(xdut.xarray.xc12_9.qb)={vdd} v(xdut.xarray.xc12_13.q)=0 v(xdut.xarray.xc12_13.qb)={vdd}
.ic v(xdut.xarray.xc12_2.q)={vdd} v(xdut.xarray.xc12_2.qb)=0 v(xdut.xarray.xc12_6.q)={vdd} v(xdut.xarray.xc12_6.qb)=0 v(xdut.xarray.xc12_10.q)=0 v(xdut.xarray.xc12_10.qb)={vdd} v(xdut.xarray.xc12_14.q)=0 v(xdut.xarray.xc12_14.qb)={vdd}
.ic v(xdut.xarray.xc12_3.q)={vdd} v(xdut.xarray.xc12_3.qb)=0 v(xdut.xarray.xc12_7.q)={vdd} v(xdut.xarray.xc12_7.qb)=0 v(xdut.xarray.xc12_11.q)=0 v(xdut.xarray.xc12_11.qb)={vdd} v(xdut.xarray.xc12_15.q)=0 v(xdut.xarray.xc12_15.qb)={vdd}
.ic v(xdut.xarray.xc13_0.q)=0 v(xdut.xarray.xc13_0.qb)={vdd} v(xdut.xarray.xc13_4.q)={vdd} v(xdut.xarray.xc13_4.qb)=0 v(xdut.xarray.xc13_8.q)=0 v(xdut.xarray.xc13_8.qb)={vdd} v(xdut.xarray.xc13_12.q)=0 v(xdut.xarray.xc13_12.qb)={vdd}
.ic v(xdut.xarray.xc13_1.q)=0 v(xdut.xarray.xc13_1.qb)={vdd} v(xdut.xarray.xc13_5.q)={vdd} v(xdut.xarray.xc13_5.qb)=0 v(xdut.xarray.xc13_9.q)=0 v(xdut.xarray.xc13_9.qb)={vdd} v(xdut.xarray.xc13_13.q)=0 v(xdut.xarray.xc13_13.qb)={vdd}
.ic v(xdut.xarray.xc13_2.q)=0 v(xdut.xarray.xc13_2.qb)={vdd} v(xdut.xarray.xc13_6.q)={vdd} v(xdut.xarray.xc13_6.qb)=0 v(xdut.xarray.xc13_10.q)=0 v(xdut.xarray.xc13_10.qb)={vdd} v(xdut.xarray.xc13_14.q)=0 v(xdut.xarray.xc13_14.qb)={vdd}
.ic v(xdut.xarray.xc13_3.q)=0 v(xdut.xarray.xc13_3.qb)={vdd} v(xdut.xarray.xc13_7.q)={vdd} v(xdut.xarray.xc13_7.qb)=0 v(xdut.xarray.xc13_11.q)=0 v(xdut.xarray.xc13_11.qb)={vdd} v(xdut.xarray.xc13_15.q)=0 v(xdut.xarray.xc13_15.qb)={vdd}
.ic v(xdut.xarray.xc14_0.q)={vdd} v(xdut.xarray.xc14_0.qb)=0 v(xdut.xarray.xc14_4.q)=0 v(xdut.xarray.xc14_4.qb)={vdd} v(xdut.xarray.xc14_8.q)=0 v(xdut.xarray.xc14_8.qb)={vdd} v(xdut.xarray.xc14_12.q)=0 v(xdut.xarray.xc14_12.qb)={vdd}
.ic v(xdut.xarray.xc14_1.q)={vdd} v(xdut.xarray.xc14_1.qb)=0 v(xdut.xarray.xc14_5.q)=0 v(xdut.xarray.xc14_5.qb)={vdd} v(xdut.xarray.xc14_9.q)=0 v(xdut.xarray.xc14_9.qb)={vdd} v(xdut.xarray.xc14_13.q)=0 v(xdut.xarray.xc14_13.qb)={vdd}
.ic v(xdut.xarray.xc14_2.q)={vdd} v(xdut.xarray.xc14_2.qb)=0 v(xdut.xarray.xc14_6.q)=0 v(xdut.xarray.xc14_6.qb)={vdd} v(xdut.xarray.xc14_10.q)=0 v(xdut.xarray.xc14_10.qb)={vdd} v(xdut.xarray.xc14_14.q)=0 v(xdut.xarray.xc14_14.qb)={vdd}
.ic v(xdut.xarray.xc14_3.q)={vdd} v(xdut.xarray.xc14_3.qb)=0 v(xdut.xarray.xc14_7.q)=0 v(xdut.xarray.xc14_7.qb)={vdd} v(xdut.xarray.xc14_11.q)=0 v(xdut.xarray.xc14_11.qb)={vdd} v(xdut.xarray.xc14_15.q)=0 v(xdut.xarray.xc14_15.qb)={vdd}
.ic v(xdut.xarray.xc15_0.q)=0 v(xdut.xarray.xc15_0.qb)={vdd} v(xdut.xarray.xc15_4.q)=0 v(xdut.xarray.xc15_4.qb)={vdd} v(xdut.xarray.xc15_8.q)=0 v(xdut.xarray.xc15_8.qb)={vdd} v(xdut.xarray.xc15_12.q)=0 v(xdut.xarray.xc15_12.qb)={vdd}
.ic v(xdut.xarray.xc15_1.q)=0 v(xdut.xarray.xc15_1.qb)={vdd} v(xdut.xarray.xc15_5.q)=0 v(xdut.xarray.xc15_5.qb)={vdd} v(xdut.xarray.xc15_9.q)=0 v(xdut.xarray.xc15_9.qb)={vdd} v(xdut.xarray.xc15_13.q)=0 v(xdut.xarray.xc15_13.qb)={vdd}
.ic v(xdut.xarray.xc15_2.q)=0 v(xdut.xarray.xc15_2.qb)={vdd} v(xdut.xarray.xc15_6.q)=0 v(xdut.xarray.xc15_6.qb)={vdd} v(xdut.xarray.xc15_10.q)=0 v(xdut.xarray.xc15_10.qb)={vdd} v(xdut.xarray.xc15_14.q)=0 v(xdut.xarray.xc15_14.qb)={vdd}
.ic v(xdut.xarray.xc15_3.q)=0 v(xdut.xarray.xc15_3.qb)={vdd} v(xdut.xarray.xc15_7.q)=0 v(xdut.xarray.xc15_7.qb)={vdd} v(xdut.xarray.xc15_11.q)=0 v(xdut.xarray.xc15_11.qb)={vdd} v(xdut.xarray.xc15_15.q)=0 v(xdut.xarray.xc15_15.qb)={vdd}

.tran 2n 9e-07 uic
.control
save v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup) v(vbench) i(vsupply) i(vcontrol) i(vbench)
run
meas tran rail find v(vbench) at=1n
let half = rail / 2
let errors = 0
meas tran lat0 max v(xdut.lat) from=4e-07 to=4.15e-07
let errors = errors + 4 * (lat0 lt half)
meas tran q0_0 find v(q0) at=4.15e-07
let errors = errors + (q0_0 gt half)
meas tran q0_1 find v(q1) at=4.15e-07
let errors = errors + (q0_1 gt half)
meas tran q0_2 find v(q2) at=4.15e-07
let errors = errors + (q0_2 gt half)
meas tran q0_3 find v(q3) at=4.15e-07
let errors = errors + (q0_3 gt half)
meas tran lat1 max v(xdut.lat) from=4.2e-07 to=4.35e-07
let errors = errors + 4 * (lat1 lt half)
meas tran q1_0 find v(q0) at=4.35e-07
let errors = errors + (q1_0 lt half)
meas tran q1_1 find v(q1) at=4.35e-07
let errors = errors + (q1_1 gt half)
meas tran q1_2 find v(q2) at=4.35e-07
let errors = errors + (q1_2 gt half)
meas tran q1_3 find v(q3) at=4.35e-07
let errors = errors + (q1_3 gt half)
meas tran lat2 max v(xdut.lat) from=4.4e-07 to=4.55e-07
let errors = errors + 4 * (lat2 lt half)
meas tran q2_0 find v(q0) at=4.55e-07
let errors = errors + (q2_0 gt half)
meas tran q2_1 find v(q1) at=4.55e-07
let errors = errors + (q2_1 lt half)
meas tran q2_2 find v(q2) at=4.55e-07
let errors = errors + (q2_2 gt half)
meas tran q2_3 find v(q3) at=4.55e-07
let errors = errors + (q2_3 gt half)
meas tran lat3 max v(xdut.lat) from=4.6e-07 to=4.75e-07
let errors = errors + 4 * (lat3 lt half)
meas tran q3_0 find v(q0) at=4.75e-07
let errors = errors + (q3_0 lt half)
meas tran q3_1 find v(q1) at=4.75e-07
let errors = errors + (q3_1 lt half)
meas tran q3_2 find v(q2) at=4.75e-07
let errors = errors + (q3_2 gt half)
meas tran q3_3 find v(q3) at=4.75e-07
let errors = errors + (q3_3 gt half)
meas tran lat4 max v(xdut.lat) from=4.8e-07 to=4.95e-07
let errors = errors + 4 * (lat4 lt half)
meas tran q4_0 find v(q0) at=4.95e-07
let errors = errors + (q4_0 gt half)
meas tran q4_1 find v(q1) at=4.95e-07
let errors = errors + (q4_1 gt half)
meas tran q4_2 find v(q2) at=4.95e-07
let errors = errors + (q4_2 lt half)
meas tran q4_3 find v(q3) at=4.95e-07
let errors = errors + (q4_3 gt half)
meas tran lat5 max v(xdut.lat) from=5e-07 to=5.15e-07
let errors = errors + 4 * (lat5 lt half)
meas tran q5_0 find v(q0) at=5.15e-07
let errors = errors + (q5_0 lt half)
meas tran q5_1 find v(q1) at=5.15e-07
let errors = errors + (q5_1 gt half)
meas tran q5_2 find v(q2) at=5.15e-07
let errors = errors + (q5_2 lt half)
meas tran q5_3 find v(q3) at=5.15e-07
let errors = errors + (q5_3 gt half)
meas tran lat6 max v(xdut.lat) from=5.2e-07 to=5.35e-07
let errors = errors + 4 * (lat6 lt half)
meas tran q6_0 find v(q0) at=5.35e-07
let errors = errors + (q6_0 gt half)
meas tran q6_1 find v(q1) at=5.35e-07
let errors = errors + (q6_1 lt half)
meas tran q6_2 find v(q2) at=5.35e-07
let errors = errors + (q6_2 lt half)
meas tran q6_3 find v(q3) at=5.35e-07
let errors = errors + (q6_3 gt half)
meas tran lat7 max v(xdut.lat) from=5.4e-07 to=5.55e-07
let errors = errors + 4 * (lat7 lt half)
meas tran q7_0 find v(q0) at=5.55e-07
let errors = errors + (q7_0 lt half)
meas tran q7_1 find v(q1) at=5.55e-07
let errors = errors + (q7_1 lt half)
meas tran q7_2 find v(q2) at=5.55e-07
let errors = errors + (q7_2 lt half)
meas tran q7_3 find v(q3) at=5.55e-07
let errors = errors + (q7_3 gt half)
meas tran lat8 max v(xdut.lat) from=5.6e-07 to=5.75e-07
let errors = errors + 4 * (lat8 lt half)
meas tran q8_0 find v(q0) at=5.75e-07
let errors = errors + (q8_0 gt half)
meas tran q8_1 find v(q1) at=5.75e-07
let errors = errors + (q8_1 gt half)
meas tran q8_2 find v(q2) at=5.75e-07
let errors = errors + (q8_2 gt half)
meas tran q8_3 find v(q3) at=5.75e-07
let errors = errors + (q8_3 lt half)
meas tran lat9 max v(xdut.lat) from=5.8e-07 to=5.95e-07
let errors = errors + 4 * (lat9 lt half)
meas tran q9_0 find v(q0) at=5.95e-07
let errors = errors + (q9_0 lt half)
meas tran q9_1 find v(q1) at=5.95e-07
let errors = errors + (q9_1 gt half)
meas tran q9_2 find v(q2) at=5.95e-07
let errors = errors + (q9_2 gt half)
meas tran q9_3 find v(q3) at=5.95e-07
let errors = errors + (q9_3 lt half)
meas tran lat10 max v(xdut.lat) from=6e-07 to=6.15e-07
let errors = errors + 4 * (lat10 lt half)
meas tran q10_0 find v(q0) at=6.15e-07
let errors = errors + (q10_0 gt half)
meas tran q10_1 find v(q1) at=6.15e-07
let errors = errors + (q10_1 lt half)
meas tran q10_2 find v(q2) at=6.15e-07
let errors = errors + (q10_2 gt half)
meas tran q10_3 find v(q3) at=6.15e-07
let errors = errors + (q10_3 lt half)
meas tran lat11 max v(xdut.lat) from=6.2e-07 to=6.35e-07
let errors = errors + 4 * (lat11 lt half)
meas tran q11_0 find v(q0) at=6.35e-07
let errors = errors + (q11_0 lt half)
meas tran q11_1 find v(q1) at=6.35e-07
let errors = errors + (q11_1 lt half)
meas tran q11_2 find v(q2) at=6.35e-07
let errors = errors + (q11_2 gt half)
meas tran q11_3 find v(q3) at=6.35e-07
let errors = errors + (q11_3 lt half)
meas tran lat12 max v(xdut.lat) from=6.4e-07 to=6.55e-07
let errors = errors + 4 * (lat12 lt half)
meas tran q12_0 find v(q0) at=6.55e-07
let errors = errors + (q12_0 gt half)
meas tran q12_1 find v(q1) at=6.55e-07
let errors = errors + (q12_1 gt half)
meas tran q12_2 find v(q2) at=6.55e-07
let errors = errors + (q12_2 lt half)
meas tran q12_3 find v(q3) at=6.55e-07
let errors = errors + (q12_3 lt half)
meas tran lat13 max v(xdut.lat) from=6.6e-07 to=6.75e-07
let errors = errors + 4 * (lat13 lt half)
meas tran q13_0 find v(q0) at=6.75e-07
let errors = errors + (q13_0 lt half)
meas tran q13_1 find v(q1) at=6.75e-07
let errors = errors + (q13_1 gt half)
meas tran q13_2 find v(q2) at=6.75e-07
let errors = errors + (q13_2 lt half)
meas tran q13_3 find v(q3) at=6.75e-07
let errors = errors + (q13_3 lt half)
meas tran lat14 max v(xdut.lat) from=6.8e-07 to=6.95e-07
let errors = errors + 4 * (lat14 lt half)
meas tran q14_0 find v(q0) at=6.95e-07
let errors = errors + (q14_0 gt half)
meas tran q14_1 find v(q1) at=6.95e-07
let errors = errors + (q14_1 lt half)
meas tran q14_2 find v(q2) at=6.95e-07
let errors = errors + (q14_2 lt half)
meas tran q14_3 find v(q3) at=6.95e-07
let errors = errors + (q14_3 lt half)
meas tran lat15 max v(xdut.lat) from=7e-07 to=7.15e-07
let errors = errors + 4 * (lat15 lt half)
meas tran q15_0 find v(q0) at=7.15e-07
let errors = errors + (q15_0 lt half)
meas tran q15_1 find v(q1) at=7.15e-07
let errors = errors + (q15_1 lt half)
meas tran q15_2 find v(q2) at=7.15e-07
let errors = errors + (q15_2 lt half)
meas tran q15_3 find v(q3) at=7.15e-07
let errors = errors + (q15_3 lt half)
meas tran lat16 max v(xdut.lat) from=8e-07 to=8.15e-07
let errors = errors + 4 * (lat16 lt half)
meas tran q16_0 find v(q0) at=8.15e-07
let errors = errors + (q16_0 lt half)
meas tran q16_1 find v(q1) at=8.15e-07
let errors = errors + (q16_1 gt half)
meas tran q16_2 find v(q2) at=8.15e-07
let errors = errors + (q16_2 gt half)
meas tran q16_3 find v(q3) at=8.15e-07
let errors = errors + (q16_3 lt half)
meas tran lat17 max v(xdut.lat) from=8.2e-07 to=8.35e-07
let errors = errors + 4 * (lat17 lt half)
meas tran q17_0 find v(q0) at=8.35e-07
let errors = errors + (q17_0 gt half)
meas tran q17_1 find v(q1) at=8.35e-07
let errors = errors + (q17_1 lt half)
meas tran q17_2 find v(q2) at=8.35e-07
let errors = errors + (q17_2 lt half)
meas tran q17_3 find v(q3) at=8.35e-07
let errors = errors + (q17_3 gt half)
meas tran lat18 max v(xdut.lat) from=8.4e-07 to=8.55e-07
let errors = errors + 4 * (lat18 lt half)
meas tran q18_0 find v(q0) at=8.55e-07
let errors = errors + (q18_0 gt half)
meas tran q18_1 find v(q1) at=8.55e-07
let errors = errors + (q18_1 gt half)
meas tran q18_2 find v(q2) at=8.55e-07
let errors = errors + (q18_2 lt half)
meas tran q18_3 find v(q3) at=8.55e-07
let errors = errors + (q18_3 lt half)
meas tran lat19 max v(xdut.lat) from=8.6e-07 to=8.75e-07
let errors = errors + 4 * (lat19 lt half)
meas tran q19_0 find v(q0) at=8.75e-07
let errors = errors + (q19_0 lt half)
meas tran q19_1 find v(q1) at=8.75e-07
let errors = errors + (q19_1 lt half)
meas tran q19_2 find v(q2) at=8.75e-07
let errors = errors + (q19_2 gt half)
meas tran q19_3 find v(q3) at=8.75e-07
let errors = errors + (q19_3 gt half)
print errors
.endc
.end
