* vt_dff: rising-edge register on the gated rail
.subckt vt_dff D CK Q VVDD VDD VSS

* local clocks, pull-ups twice the pull-downs for even edges on the clocked stacks
XCLOCKBP clockb CK VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLOCKBN clockb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCKP clock clockb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLOCKN clock clockb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master input, a clocked inverter open while CK is low, stacks sized for about 0.1 ns of setup
* D reaches only the outer gates, so a pin held high with VVDD down finds no path into the rail
XMASTERP1 masterp D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XMASTERP2 masterb clock masterp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XMASTERN2 masterb clockb mastern VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0672 pd=1.86 ps=0.85
XMASTERN1 mastern D VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1856 pd=0.85 ps=1.86

* master latch, keeper at minimum because it is clocked off while the input drives
XMASTERINVP master masterb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMASTERINVN master masterb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKEEPP1 mkeepp master VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XMKEEPP2 masterb clockb mkeepp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XMKEEPN2 masterb clock mkeepn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XMKEEPN1 mkeepn master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* slave input, open while CK is high, sized like the master input since it is on the clock-to-Q path
XSLAVEP1 slavep master VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XSLAVEP2 slaveb clockb slavep VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XSLAVEN2 slaveb clock slaven VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0672 pd=1.86 ps=0.85
XSLAVEN1 slaven master VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0672 as=0.1856 pd=0.85 ps=1.86

* slave latch at minimum, with its own inverter so the Q load never reaches the keeper
XSLAVEINVP slave slaveb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVEINVN slave slaveb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKEEPP1 skeepp slave VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XSKEEPP2 slaveb clock skeepp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XSKEEPN2 slaveb clockb skeepn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XSKEEPN1 skeepn slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* output, sized for four predecode gates and their wire
XQP Q slaveb VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQN Q slaveb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends vt_dff
