* vt_colmux: 4:1 read and write mux with data-line precharge
.subckt vt_colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3
+ WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL DLB VVDD VDD VSS

* read mux, pmos passes levels near vdd with full drive; columns 0-1 and 2-3 share a data-line contact
XR0 BL0 RSEL_B0 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XR1 BL1 RSEL_B1 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XR2 BL2 RSEL_B2 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XR3 BL3 RSEL_B3 DL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRB0 BLB0 RSEL_B0 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRB1 BLB1 RSEL_B1 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRB2 BLB2 RSEL_B2 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRB3 BLB3 RSEL_B3 DLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* write mux, in series with the driver stack, sized so the bitline ends under 10% of vdd at fs cold
XW0 BL0 WSEL0 DL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XW1 BL1 WSEL1 DL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XW2 BL2 WSEL2 DL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XW3 BL3 WSEL3 DL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XWB0 BLB0 WSEL0 DLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XWB1 BLB1 WSEL1 DLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XWB2 BLB2 WSEL2 DLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XWB3 BLB3 WSEL3 DLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.2175 pd=3.58 ps=1.79

* data-line precharge, lifts a line written to VSS back up within the restore
XPD DL PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XPDB DLB PRE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* data-line equaliser
XEQD DL PRE_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vt_colmux
