read static noise margin of vt_bitcell, wordline and both bitlines at vdd
* The loop of vt_bitcell must be opened for a butterfly, so the two halves are placed here
* with exactly the devices of cells/vt_bitcell.spice. Keep them in step with that file.

Vsupply supply 0 {vdd}
Rvdd supply vdd 1
Vline line 0 {vdd}

* left half: input qb_in, output q
XPUL q qb_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPDL q qb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XPGL line line q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

* right half: input q_in, output qb
XPUR qb q_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPDR qb q_in 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XPGR line line qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

* 45-degree rotation: the sweep sets q - qb as a fraction of vdd, and each half is solved on that line
Vsweep sweep 0 0
Bright q_in 0 V = v(sweep) * {vdd} + v(qb)
Bleft qb_in 0 V = v(q) - v(sweep) * {vdd}

.control
dc Vsweep -1 1 0.001
let vright = (v(q_in) + v(qb)) / sqrt(2)
let vleft = (v(q) + v(qb_in)) / sqrt(2)
let gap = vright - vleft
let lobe_high = vecmax(gap) / sqrt(2) * 1e3
let lobe_low = vecmax(-gap) / sqrt(2) * 1e3
let snm_mv = lobe_high lt lobe_low ? lobe_high : lobe_low
echo "snm_high_mv = $&lobe_high"
echo "snm_low_mv = $&lobe_low"
echo "snm_mv = $&snm_mv"
.endc
.end
