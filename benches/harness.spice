* macro harness: pins driven through buf_2 from a bench supply, Q loaded as the next stage
.include macro/vantram.spice

* supplies, each through 1 ohm from the sources vsupply and vcontrol of the bench
rvdd vsup VDD 1
rvddc vsupc VDDC 1
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* pin drivers
xbclk s_clk 0 0 vbench vbench CLK sky130_fd_sc_hd__buf_2
xbsleep s_sleep 0 0 vbench vbench SLEEP sky130_fd_sc_hd__buf_2
xbwe s_we 0 0 vbench vbench WE sky130_fd_sc_hd__buf_2
xba0 s_a0 0 0 vbench vbench A0 sky130_fd_sc_hd__buf_2
xba1 s_a1 0 0 vbench vbench A1 sky130_fd_sc_hd__buf_2
xba2 s_a2 0 0 vbench vbench A2 sky130_fd_sc_hd__buf_2
xba3 s_a3 0 0 vbench vbench A3 sky130_fd_sc_hd__buf_2
xba4 s_a4 0 0 vbench vbench A4 sky130_fd_sc_hd__buf_2
xba5 s_a5 0 0 vbench vbench A5 sky130_fd_sc_hd__buf_2
xbd0 s_d0 0 0 vbench vbench D0 sky130_fd_sc_hd__buf_2
xbd1 s_d1 0 0 vbench vbench D1 sky130_fd_sc_hd__buf_2
xbd2 s_d2 0 0 vbench vbench D2 sky130_fd_sc_hd__buf_2
xbd3 s_d3 0 0 vbench vbench D3 sky130_fd_sc_hd__buf_2

* macro
xdut CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE SLEEP Q0 Q1 Q2 Q3 READY VDD VDDC 0 vantram

* output loads, on a supply of their own so that the input drivers' current reads apart
xlq0 Q0 0 0 vload vload lq0 sky130_fd_sc_hd__inv_2
xlq1 Q1 0 0 vload vload lq1 sky130_fd_sc_hd__inv_2
xlq2 Q2 0 0 vload vload lq2 sky130_fd_sc_hd__inv_2
xlq3 Q3 0 0 vload vload lq3 sky130_fd_sc_hd__inv_2
xlready READY 0 0 vload vload lready sky130_fd_sc_hd__inv_2
cq0 Q0 0 10f
cq1 Q1 0 10f
cq2 Q2 0 10f
cq3 Q3 0 10f
cready READY 0 10f
