* vt_wldrv: wordline driver
.subckt vt_wldrv PA PB WLEN WL VVDD VDD VSS

* nand3, stack at three times minimum, late wlen at the output end
* wlen pmos at 2.5 um so that SEL rises soon after WLEN falls at the end of a read
XNC SEL WLEN N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1575 pd=3.1 ps=1.51
XNB N1 PB N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.1575 pd=1.51 ps=1.51
XNA N2 PA VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.3654 pd=1.51 ps=3.1
XPC SEL WLEN VVDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.5375 as=0.725 pd=2.1 ps=5.58
XPB SEL PB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XPA SEL PA VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* driver, 34 pass-gate gates and the wordline wire with a 0.2 ns rise at ss cold, and a 2 um pull-down
* for a fast fall at the end of a read
XDN WL SEL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP WL SEL VVDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vt_wldrv
