* vt_header: periphery supply switch with soft start
.subckt vt_header HDR_OFF LAST VVDD VDD VSS

* enable, and every pull-up whose gate is high in sleep is 0.25 um long because a 0.15 um pfet leaks
* about 50 nA/um at ff 85 C
XENABLEP enable HDR_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENABLEN enable HDR_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail discharge in sleep: VVDD is pulled to VSS, so the periphery's nodes sit at known levels and the
* sleep current settles within a microsecond of entry, where VVDD left to leak down was still at 1.07 V
* and the current still falling 4 us after entry at ff 85 C; minimum width keeps its leakage when awake small
XDISCHARGE VVDD HDR_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1 gate, a fast edge because stage 1 alone limits its current
XGATE1P gate1 enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGATE1N gate1 enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1, 20 um, about 8 mA into the 1.5 pF load at ff and 90% of VDD in 1.4 ns at ss with stage 2
* all stages 0.2 um long, 0.13 nA/um off at ff 85 C against 52 nA/um at 0.15 um
XSTAGE1_1 VVDD gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE1_2 VVDD gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* delay to stage 2
XDELAY1P delay1 gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY1N delay1 gate1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 gate driver, a slow edge on 60 um of gate keeps the step in current small
XGATE2P gate2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATE2N gate2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2, 60 um
XSTAGE2_1 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_2 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_3 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_4 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_5 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XSTAGE2_6 VVDD gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.45 as=1.45 pd=10.29 ps=10.29

* delay to stage 3, about 0.7 ns at ff so VVDD is near VDD before the large stage turns on
XDELAY2P delay2 gate2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY2N delay2 gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY3P delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDELAY3N delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDELAY4P delay4 delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDELAY4N delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 gate driver, 4 um pulls about 0.7 pF of gate low in 0.6 ns at ss
XGATE3P gate3 delay4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGATE3N gate3 delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 3, 320 um, so the 400 um in all hold VVDD within 5% of VDD with 5 mA drawn at ss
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

* last-stage sense, a strong pull-down against a weak pull-up, so LAST waits for gate3 near VSS
XSENSEP sense gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSENSEN sense gate3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LAST buffer, minimum size
XLASTBP lastb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLASTBN lastb sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLASTP LAST lastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLASTN LAST lastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vt_header
