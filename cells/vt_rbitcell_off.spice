* vt_rbitcell_off: replica cell holding 1 on RBL, so it loads RBL and RWL without pulling RBL down
.subckt vt_rbitcell_off RBL RWL VDD VSS

* bitcell pull-downs, with QB tied to VSS rather than latched, because RBL falls to within 0.35 V of VSS
* in every access while RWL is high, which would write a latched 1
XPDL Q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XPDR VSS Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92

* bitcell pass gates; the right one has both ends at VSS, so its channel loads RWL as the conducting
* pass gate of a selected cell does, while drawing no current
* once RBL is below about VDD less a threshold, the left one feeds RBL from Q as a stored 1 would, so
* RBL stops 0.1 to 0.35 V above VSS until RWL falls, which slows DET's rise
XPGL RBL RWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPGR VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

* bitcell pull-ups, the left one holding Q high
XPUL Q VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPUR VSS Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
.ends vt_rbitcell_off
