* macro harness: pins driven through buf_2 from a bench supply, Q loaded as the next stage
.include macro/vantram.spice

* supplies, each through 1 ohm from the sources vsupply and vcontrol of the bench
rvdd vsup VDD 1
rvddc vsupc VDDC 1
vbench vbench 0 {vdd}
vload vload 0 {vdd}

* pin drivers, A, D and WE through 0 V sources that read the current into each pin
xbclk s_clk 0 0 vbench vbench CLK sky130_fd_sc_hd__buf_2
xbsleep s_sleep 0 0 vbench vbench SLEEP sky130_fd_sc_hd__buf_2
xbwe s_we 0 0 vbench vbench p_we sky130_fd_sc_hd__buf_2
vpin_we p_we WE 0
xba0 s_a0 0 0 vbench vbench p_a0 sky130_fd_sc_hd__buf_2
vpin_a0 p_a0 A0 0
xba1 s_a1 0 0 vbench vbench p_a1 sky130_fd_sc_hd__buf_2
vpin_a1 p_a1 A1 0
xba2 s_a2 0 0 vbench vbench p_a2 sky130_fd_sc_hd__buf_2
vpin_a2 p_a2 A2 0
xba3 s_a3 0 0 vbench vbench p_a3 sky130_fd_sc_hd__buf_2
vpin_a3 p_a3 A3 0
xba4 s_a4 0 0 vbench vbench p_a4 sky130_fd_sc_hd__buf_2
vpin_a4 p_a4 A4 0
xba5 s_a5 0 0 vbench vbench p_a5 sky130_fd_sc_hd__buf_2
vpin_a5 p_a5 A5 0
xbd0 s_d0 0 0 vbench vbench p_d0 sky130_fd_sc_hd__buf_2
vpin_d0 p_d0 D0 0
xbd1 s_d1 0 0 vbench vbench p_d1 sky130_fd_sc_hd__buf_2
vpin_d1 p_d1 D1 0
xbd2 s_d2 0 0 vbench vbench p_d2 sky130_fd_sc_hd__buf_2
vpin_d2 p_d2 D2 0
xbd3 s_d3 0 0 vbench vbench p_d3 sky130_fd_sc_hd__buf_2
vpin_d3 p_d3 D3 0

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
