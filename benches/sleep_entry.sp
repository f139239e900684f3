vantram sleep entry: SLEEP t_entry from a write edge, or with the clock stopped, then wake and read the row
* written by scripts/gen_benches.py; do not edit
.include benches/harness.spice

.param t_entry=2.7n
.param stopped=0
vsupply vsup 0 {vdd}
vcontrol vsupc 0 {vdd}
vs_clk s_clk 0 pwl(0 0 1.995e-08 0 2.005e-08 {vdd} 2.995e-08 {vdd} 3.005e-08 0 3.995e-08 0 4.005e-08 {vdd} 4.995e-08 {vdd} 5.005e-08 0 5.995e-08 0 6.005e-08 {vdd} 6.995e-08 {vdd} 7.005e-08 0 7.995e-08 0 8.005e-08 {vdd*(1-stopped)} 8.995e-08 {vdd*(1-stopped)} 9.005e-08 0 9.995e-08 0 1.0005e-07 {vdd*(1-stopped)} 1.0995e-07 {vdd*(1-stopped)} 1.1005e-07 0 1.1995e-07 0 1.2005e-07 {vdd*(1-stopped)} 1.2995e-07 {vdd*(1-stopped)} 1.3005e-07 0 1.3995e-07 0 1.4005e-07 {vdd} 1.4995e-07 {vdd} 1.5005e-07 0 1.5995e-07 0 1.6005e-07 {vdd} 1.6995e-07 {vdd} 1.7005e-07 0 1.7995e-07 0 1.8005e-07 {vdd} 1.8995e-07 {vdd} 1.9005e-07 0 1.9995e-07 0 2.0005e-07 {vdd} 2.0995e-07 {vdd} 2.1005e-07 0 2.1995e-07 0 2.2005e-07 {vdd} 2.2995e-07 {vdd} 2.3005e-07 0 2.3995e-07 0 2.4005e-07 {vdd} 2.4995e-07 {vdd} 2.5005e-07 0 2.5995e-07 0 2.6005e-07 {vdd} 2.6995e-07 {vdd} 2.7005e-07 0 2.7995e-07 0 2.8005e-07 {vdd} 2.8995e-07 {vdd} 2.9005e-07 0 2.9995e-07 0 3.0005e-07 {vdd} 3.0995e-07 {vdd} 3.1005e-07 0 3.1995e-07 0 3.2005e-07 {vdd} 3.2995e-07 {vdd} 3.3005e-07 0 3.3995e-07 0 3.4005e-07 {vdd} 3.4995e-07 {vdd} 3.5005e-07 0 3.5995e-07 0 3.6005e-07 {vdd} 3.6995e-07 {vdd} 3.7005e-07 0 3.7995e-07 0 3.8005e-07 {vdd} 3.8995e-07 {vdd} 3.9005e-07 0)
vs_a0 s_a0 0 pwl(0 0 7e-08 0 7.01e-08 {vdd} 2.7e-07 {vdd} 2.701e-07 0 2.9e-07 0 2.901e-07 {vdd} 3.1e-07 {vdd} 3.101e-07 0 3.3e-07 0 3.301e-07 {vdd})
vs_a1 s_a1 0 pwl(0 0 7e-08 0 7.01e-08 {vdd} 2.7e-07 {vdd} 2.701e-07 0 3.1e-07 0 3.101e-07 {vdd})
vs_a2 s_a2 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_a3 s_a3 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_a4 s_a4 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_a5 s_a5 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_d0 s_d0 0 pwl(0 0)
vs_d1 s_d1 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_d2 s_d2 0 pwl(0 0)
vs_d3 s_d3 0 pwl(0 0 7e-08 0 7.01e-08 {vdd})
vs_we s_we 0 pwl(0 0 7e-08 0 7.01e-08 {vdd} 1.9e-07 {vdd} 1.901e-07 0)
vs_sleep s_sleep 0 pwl(0 0 {8e-08+t_entry} 0 {8e-08+t_entry+1e-10} {vdd} {8e-08+t_entry+1e-07} {vdd} {8e-08+t_entry+1e-07+1e-10} 0)

.ic v(xdut.xctrl.awake)=0 v(xdut.xctrl.awake_n)={vdd} v(xdut.vvdd)=0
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
.ic v(xdut.xarray.xc5_3.q)=0 v(xdut.xarray.xc5_3.qb)={vdd} v(xdut.xarray.xc5_7.q)=0 v(xdut.xarray.xc5_7.qb)={vdd} v(xdut.xarray.xc5_11.q)=0 v(xdut.xarray.xc5_11.qb)={vdd} v(xdut.xarray.xc5_15.q)=0 v(xdut.xarray.xc5_15.qb)={vdd}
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
.ic v(xdut.xarray.xc15_0.q)=0 v(xdut.xarray.xc15_0.qb)={vdd} v(xdut.xarray.xc15_4.q)={vdd} v(xdut.xarray.xc15_4.qb)=0 v(xdut.xarray.xc15_8.q)={vdd} v(xdut.xarray.xc15_8.qb)=0 v(xdut.xarray.xc15_12.q)=0 v(xdut.xarray.xc15_12.qb)={vdd}
.ic v(xdut.xarray.xc15_1.q)={vdd} v(xdut.xarray.xc15_1.qb)=0 v(xdut.xarray.xc15_5.q)=0 v(xdut.xarray.xc15_5.qb)={vdd} v(xdut.xarray.xc15_9.q)=0 v(xdut.xarray.xc15_9.qb)={vdd} v(xdut.xarray.xc15_13.q)={vdd} v(xdut.xarray.xc15_13.qb)=0
.ic v(xdut.xarray.xc15_2.q)={vdd} v(xdut.xarray.xc15_2.qb)=0 v(xdut.xarray.xc15_6.q)={vdd} v(xdut.xarray.xc15_6.qb)=0 v(xdut.xarray.xc15_10.q)=0 v(xdut.xarray.xc15_10.qb)={vdd} v(xdut.xarray.xc15_14.q)=0 v(xdut.xarray.xc15_14.qb)={vdd}
.ic v(xdut.xarray.xc15_3.q)={vdd} v(xdut.xarray.xc15_3.qb)=0 v(xdut.xarray.xc15_7.q)=0 v(xdut.xarray.xc15_7.qb)={vdd} v(xdut.xarray.xc15_11.q)={vdd} v(xdut.xarray.xc15_11.qb)=0 v(xdut.xarray.xc15_15.q)=0 v(xdut.xarray.xc15_15.qb)={vdd}

.csparam t_entry={t_entry} stopped={stopped}
.tran 2n 3.8e-07 uic
.control
save v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup) v(vbench) i(vsupply) i(vcontrol) i(vbench)
save v(xdut.hdr_off)
run
meas tran rail find v(vbench) at=1n
let half = rail / 2
let errors = 0
meas tran lat0 max v(xdut.lat) from=2.8e-07 to=2.95e-07
let errors = errors + 4 * (lat0 lt half)
meas tran q0_0 find v(q0) at=2.95e-07
let errors = errors + (q0_0 gt half)
meas tran q0_1 find v(q1) at=2.95e-07
let errors = errors + (q0_1 lt half)
meas tran q0_2 find v(q2) at=2.95e-07
let errors = errors + (q0_2 lt half)
meas tran q0_3 find v(q3) at=2.95e-07
let errors = errors + (q0_3 gt half)
meas tran lat1 max v(xdut.lat) from=3e-07 to=3.15e-07
let errors = errors + 4 * (lat1 lt half)
meas tran q1_0 find v(q0) at=3.15e-07
let errors = errors + (q1_0 lt half)
meas tran q1_1 find v(q1) at=3.15e-07
let errors = errors + (q1_1 gt half)
meas tran q1_2 find v(q2) at=3.15e-07
let errors = errors + (q1_2 gt half)
meas tran q1_3 find v(q3) at=3.15e-07
let errors = errors + (q1_3 lt half)
meas tran lat2 max v(xdut.lat) from=3.2e-07 to=3.35e-07
let errors = errors + 4 * (lat2 lt half)
meas tran q2_0 find v(q0) at=3.35e-07
let errors = errors + (q2_0 lt half)
meas tran q2_1 find v(q1) at=3.35e-07
let errors = errors + (q2_1 lt half)
meas tran q2_2 find v(q2) at=3.35e-07
let errors = errors + (q2_2 gt half)
meas tran q2_3 find v(q3) at=3.35e-07
let errors = errors + (q2_3 gt half)
meas tran lat3 max v(xdut.lat) from=3.4e-07 to=3.55e-07
let errors = errors + 4 * (lat3 lt half)
meas tran q3_0 find v(q0) at=3.55e-07
let errors = errors + (q3_0 gt half)
meas tran q3_1 find v(q1) at=3.55e-07
let errors = errors + (q3_1 lt half)
meas tran q3_2 find v(q2) at=3.55e-07
let errors = errors + (q3_2 gt half)
meas tran q3_3 find v(q3) at=3.55e-07
let errors = errors + (q3_3 lt half)
let errors_new = 0
let errors_old = 0
let errors_new = errors_new + (q3_0 gt half)
let errors_old = errors_old + (q3_0 lt half)
let errors_new = errors_new + (q3_1 lt half)
let errors_old = errors_old + (q3_1 gt half)
let errors_new = errors_new + (q3_2 gt half)
let errors_old = errors_old + (q3_2 lt half)
let errors_new = errors_new + (q3_3 lt half)
let errors_old = errors_old + (q3_3 gt half)
let want_new = (t_entry gt 0) * (1 - stopped)
let want_old = ((t_entry lt -0.5e-9) + stopped) gt 0
let either = min(errors_new, errors_old)
let errors = errors - errors_new + want_new * errors_new + want_old * errors_old + (1 - want_new) * (1 - want_old) * either
meas tran t_sleep when v(sleep)=$&half rise=1
meas tran t_header when v(xdut.hdr_off)=$&half rise=1
let t_entry_done_ns = (t_header - t_sleep) * 1e9
let written = errors_new eq 0
print errors t_entry_done_ns written
.endc
.end
