* vt_precharge: bitline precharge and equalise
.subckt vt_precharge PRE_B BL BLB VVDD VDD

* precharge, restores a bitline written to vss within 0.6 ns at ss cold
XPBL BL PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93
XPBLB BLB PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93

* equaliser, only removes the last offset between the pair
XEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vt_precharge
