* vt_detector: replica bitline precharge and trip detector
.subckt vt_detector RBL PRE_B DET VVDD VDD VSS

* precharge, the same device as a bitline precharge, so RBL, which carries the detector's gate as well,
* restores after the bitlines
XPRE RBL PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* trip inverter, p:n of 16 for a switching point of 0.49 to 0.63 VDD over the corners
* the 16 um pmos drives the large first SAE stage and the wordline end, and its gate is part of the load
* that the replica cells discharge
XTN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP DET RBL VVDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vt_detector
