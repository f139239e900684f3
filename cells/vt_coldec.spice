* vt_coldec: column decode of A1 A0 for the read and write muxes
.subckt vt_coldec A1 A0 WEQ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VVDD VDD VSS

* input inverters, one gate on each pin; true and inverse each drive four nand3 gates
XPA1B A1B A1 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA1B A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPA1T A1T A1B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA1T A1T A1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPA0B A0B A0 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA0B A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPA0T A0T A0B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA0T A0T A0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPWEQB WEQB WEQ VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWEQB WEQB WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPWEQT WEQT WEQB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNWEQT WEQT WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read select, nand3 low on a read of column i; it drives eight read-mux gates of four bits
XPR0A RSEL_B0 A1B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPR0B RSEL_B0 A0B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XPR0C RSEL_B0 WEQB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNR0A RSEL_B0 A1B RS0A VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XNR0B RS0A A0B RS0B VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=1.47 ps=1.47
XNR0C RS0B WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1
XPR1A RSEL_B1 A1B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPR1B RSEL_B1 A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XPR1C RSEL_B1 WEQB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNR1A RSEL_B1 A1B RS1A VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XNR1B RS1A A0T RS1B VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=1.47 ps=1.47
XNR1C RS1B WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1
XPR2A RSEL_B2 A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPR2B RSEL_B2 A0B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XPR2C RSEL_B2 WEQB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNR2A RSEL_B2 A1T RS2A VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XNR2B RS2A A0B RS2B VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=1.47 ps=1.47
XNR2C RS2B WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1
XPR3A RSEL_B3 A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPR3B RSEL_B3 A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XPR3C RSEL_B3 WEQB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNR3A RSEL_B3 A1T RS3A VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XNR3B RS3A A0T RS3B VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=1.47 ps=1.47
XNR3C RS3B WEQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1

* write select, nand3 and an inverter that drives eight write-mux gates of four bits
XPW0A WSN0 A1B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPW0B WSN0 A0B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XPW0C WSN0 WEQT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNW0A WSN0 A1B WS0A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XNW0B WS0A A0B WS0B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XNW0C WS0B WEQT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XPW0 WSEL0 WSN0 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNW0 WSEL0 WSN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW1A WSN1 A1B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPW1B WSN1 A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XPW1C WSN1 WEQT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNW1A WSN1 A1B WS1A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XNW1B WS1A A0T WS1B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XNW1C WS1B WEQT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XPW1 WSEL1 WSN1 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNW1 WSEL1 WSN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW2A WSN2 A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPW2B WSN2 A0B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XPW2C WSN2 WEQT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNW2A WSN2 A1T WS2A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XNW2B WS2A A0B WS2B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XNW2C WS2B WEQT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XPW2 WSEL2 WSN2 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNW2 WSEL2 WSN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW3A WSN3 A1T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPW3B WSN3 A0T VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XPW3C WSN3 WEQT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XNW3A WSN3 A1T WS3A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XNW3B WS3A A0T WS3B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 pd=1.05 ps=1.05
XNW3C WS3B WEQT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XPW3 WSEL3 WSN3 VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNW3 WSEL3 WSN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vt_coldec
