* vt_rbitcell: replica cell, always reads 0 onto RBL
.subckt vt_rbitcell RBL RWL VDD VSS

* bitcell pull-downs, with QB tied to VDD so that Q is held low and the left pull-down is fully on
XPDL Q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92
XPDR VDD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.0896 pd=0.92 ps=0.92

* bitcell pass gates, so the cell current and the drain load on RBL match a bitline's
XPGL RBL RWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPGR VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.70 ps=0.70

* bitcell pull-ups, kept so the cell matches the array in layout and load
XPUL Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPUR VDD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
.ends vt_rbitcell
