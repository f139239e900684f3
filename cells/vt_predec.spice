* vt_predec: static 2-to-4 predecode
.subckt vt_predec A1 A0 P0 P1 P2 P3 VVDD VDD VSS

* input inverters, one small load on each register output
XA1N A1N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1P A1N A1 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA0N A0N A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0P A0N A0 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* true rails, each driving two nand inputs
XA1TN A1T A1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1TP A1T A1N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA0TN A0T A0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0TP A0T A0N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand2, stack at twice the inverter width
XN0A P0B A1N N0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XN0B N0 A0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XP0A P0B A1N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XP0B P0B A0N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XN1A P1B A1N N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XN1B N1 A0T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XP1A P1B A1N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XP1B P1B A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XN2A P2B A1T N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XN2B N2 A0N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XP2A P2B A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XP2B P2B A0N VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XN3A P3B A1T N3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XN3B N3 A0T VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XP3A P3B A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XP3B P3B A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* output inverters, four nand3 inputs and the decoder wire on each
XO0N P0 P0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO0P P0 P0B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO1N P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1P P1 P1B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO2N P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2P P2 P2B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO3N P3 P3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO3P P3 P3B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vt_predec
