* vt_detector: replica bitline precharge and trip detector
.subckt vt_detector RBL PRE_B DET VVDD VDD VSS

* precharge, the same device as a bitline precharge so RBL restores as a bitline does
XPRE RBL PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* trip inverter, p:n of 2 for a switching point of 0.47 to 0.52 VDD over the corners
* wide enough to drive DET and its wire, which is not tracked by the replica
XTN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTP DET RBL VVDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vt_detector
