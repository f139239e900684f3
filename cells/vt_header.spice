* vt_header: periphery supply switch with soft start
.subckt vt_header HDR_OFF LAST VVDD VDD VSS

* enable, gate high in sleep, so the pull-up is long for leakage
XENABLEP enable HDR_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENABLEN enable HDR_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1 gate
XGATE1P gate1 enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATE1N gate1 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1
XSTAGE1_1 VVDD gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE1_2 VVDD gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* delay to stage 2
XDELAY1P delay1 gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY1N delay1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGATE2P gate2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATE2N gate2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2
XSTAGE2_1 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_2 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_3 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_4 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_5 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_6 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* delay to stage 3
XDELAY2P delay2 gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY2N delay2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY3P delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDELAY3N delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY4P delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XDELAY4N delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATE3P gate3 delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGATE3N gate3 delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 3
XSTAGE3_1 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_2 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_3 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_4 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_5 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_6 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_7 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_8 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_9 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_10 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_11 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_12 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_13 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_14 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_15 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_16 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_17 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_18 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_19 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_20 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_21 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_22 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_23 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_24 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_25 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_26 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_27 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_28 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_29 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_30 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_31 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE3_32 VVDD gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* last-stage sense, strong pull-down so LAST waits for gate3 near VSS
XSENSEP sense gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSENSEN sense gate3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLASTBP lastb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XLASTBN lastb sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLASTP LAST lastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
XLASTN LAST lastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vt_header
