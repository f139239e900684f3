* vt_wdrv: write driver
.subckt vt_wdrv D WEN DL DLB VVDD VDD VSS

* data inverse, drives one stack gate
XPI DB D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, 2 um a device so the written bitline is under 10% of vdd within 0.1 ns at fs cold
* wen sits on the data-line side, so the stack node is already at vss when it rises
XNWB DLB WEN STACKB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
XNDB STACKB D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
XNW DL WEN STACK VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
XND STACK DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
.ends vt_wdrv
