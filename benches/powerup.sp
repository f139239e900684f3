vantram power-up: supplies ramp with SLEEP low, then writes and reads
* written by scripts/gen_benches.py; do not edit
.include benches/harness.spice

vsupply vsup 0 pwl(0 0 2e-08 {vdd})
vcontrol vsupc 0 pwl(0 0 2e-08 {vdd})
vs_clk s_clk 0 pulse(0 {vdd} 1.995e-08 1e-10 1e-10 9.9e-09 2e-08)
vs_a0 s_a0 0 pwl(0 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.7e-07 0 1.701e-07 {vdd} 1.9e-07 {vdd} 1.901e-07 0)
vs_a1 s_a1 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 1.7e-07 {vdd} 1.701e-07 0 1.9e-07 0 1.901e-07 {vdd})
vs_a2 s_a2 0 pwl(0 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0 1.7e-07 0 1.701e-07 {vdd} 1.9e-07 {vdd} 1.901e-07 0)
vs_a3 s_a3 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 1.7e-07 {vdd} 1.701e-07 0 1.9e-07 0 1.901e-07 {vdd})
vs_a4 s_a4 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 1.7e-07 {vdd} 1.701e-07 0 1.9e-07 0 1.901e-07 {vdd})
vs_a5 s_a5 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd} 1.7e-07 {vdd} 1.701e-07 0 1.9e-07 0 1.901e-07 {vdd})
vs_d0 s_d0 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd})
vs_d1 s_d1 0 pwl(0 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0)
vs_d2 s_d2 0 pwl(0 0 1.5e-07 0 1.501e-07 {vdd})
vs_d3 s_d3 0 pwl(0 0 1.3e-07 0 1.301e-07 {vdd} 1.5e-07 {vdd} 1.501e-07 0)
vs_we s_we 0 pwl(0 0 1.3e-07 0 1.301e-07 {vdd} 1.7e-07 {vdd} 1.701e-07 0)
vs_sleep s_sleep 0 pwl(0 0)


.tran 2n 2.4e-07 uic
.control
save v(q0) v(q1) v(q2) v(q3) v(xdut.lat) v(clk) v(ready) v(sleep) v(xdut.vvdd) v(vsup) v(vbench) i(vsupply) i(vcontrol) i(vbench)
run
meas tran rail find v(vbench) at=1n
let half = rail / 2
let errors = 0
meas tran lat0 max v(xdut.lat) from=1.8e-07 to=1.95e-07
let errors = errors + 4 * (lat0 lt half)
meas tran q0_0 find v(q0) at=1.95e-07
let errors = errors + (q0_0 gt half)
meas tran q0_1 find v(q1) at=1.95e-07
let errors = errors + (q0_1 lt half)
meas tran q0_2 find v(q2) at=1.95e-07
let errors = errors + (q0_2 gt half)
meas tran q0_3 find v(q3) at=1.95e-07
let errors = errors + (q0_3 lt half)
meas tran lat1 max v(xdut.lat) from=2e-07 to=2.15e-07
let errors = errors + 4 * (lat1 lt half)
meas tran q1_0 find v(q0) at=2.15e-07
let errors = errors + (q1_0 lt half)
meas tran q1_1 find v(q1) at=2.15e-07
let errors = errors + (q1_1 gt half)
meas tran q1_2 find v(q2) at=2.15e-07
let errors = errors + (q1_2 lt half)
meas tran q1_3 find v(q3) at=2.15e-07
let errors = errors + (q1_3 gt half)
print errors
.endc
.end
