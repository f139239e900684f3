* vt_sa: latch-type sense amplifier with an isolated input pair
.subckt vt_sa INP INN SAE OUT OUTB VVDD VDD VSS

* tail, wide so the pair sets the discharge rate
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58

* input pair, 3 um^2 each for about 2.2 mV of vt sigma a device; the data lines reach only these gates
XINP SIDEP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29
XINN SIDEN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29

* latch nmos, 2 um^2 each, because their vt offset reaches the input almost one to one
XNLB OUTB OUT SIDEP VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XNL OUT OUTB SIDEN VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.2 ad=1.45 as=2.9 pd=10.29 ps=20.58

* latch pmos, 0.75 um^2 each; they switch on late, so their offset share is negligible
XPLB OUTB OUT VVDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.435 as=0.435 pd=3.29 ps=3.29
XPL OUT OUTB VVDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.435 as=0.435 pd=3.29 ps=3.29

* output precharge, resets the latch within 1 ns so no decision is remembered
XPRB OUTB SAE VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XPR OUT SAE VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55

* pair drain precharge, same reason
XPSB SIDEP SAE VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS SIDEN SAE VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vt_sa
