* vt_arbiter: mutual exclusion between CLK rising and the stop request, on the controller rail
.subckt vt_arbiter CLK STOP CLK_GRANT STOP_GRANT VDDC VSS

* cross-coupled nand2 pair, both halves alike so that neither request is favoured;
* twice-minimum stacks keep the pair's time constant short at ss cold
XN1A n1 CLK n1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
XN1B n1s n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XP1A n1 CLK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XP1B n1 n2 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XN2A n2 STOP n2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
XN2B n2s n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XP2A n2 STOP VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XP2B n2 n1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26

* metastability filter: a grant's pmos takes its source from the other half, so it conducts only
* once the two halves differ by more than a pmos threshold, and its nmos holds the grant low meanwhile
XFCP clock_filter n1 n2 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFCN clock_filter n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFSP stop_filter n2 n1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFSN stop_filter n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* grant buffers, the first inverter small to keep the filter's load light
XBC1P clock_b clock_filter VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBC1N clock_b clock_filter VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBC2P CLK_GRANT clock_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBC2N CLK_GRANT clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBS1P stop_b stop_filter VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBS1N stop_b stop_filter VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS2P STOP_GRANT stop_b VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBS2N STOP_GRANT stop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vt_arbiter
