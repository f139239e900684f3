* vt_bitcell: 6T cell, Q on the BL side
.subckt vt_bitcell BL BLB WL VDD VSS

* pull-downs, 1.52x the pass gate for read stability
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92

* pass gates at minimum width
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

* pull-ups long, so the pass gate wins a write at fs cold
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
.ends vt_bitcell
