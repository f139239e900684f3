* vt_dout: output latch on the gated rail and the Q driver on VDD
.subckt vt_dout OUT OUTB LAT PRST ISO Q VVDD VDD VSS

* sense outputs rest high, so these rest low and only the side that falls can act
XOUTNP outn OUT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTNN outn OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTBNP outbn OUTB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTBNN outbn OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRSTBP prstb PRST VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRSTBN prstb PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set, low for LAT with OUTB low, never while PRST is high
XSETP1 setb LAT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETP2 setb outbn VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETP3 setb prstb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETN1 setb LAT setn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XSETN2 setn1 outbn setn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.1323 pd=1.47 ps=1.47
XSETN3 setn2 prstb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1

* reset, low for LAT with OUT low, or for PRST
XRESETP1 resetp LAT VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XRESETP2 resetp outn VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XRESETP3 resetb PRST resetp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XRESETN1 resetb LAT resetn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XRESETN2 resetn outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XRESETN3 resetb PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch of two nand2, static, so it holds with LAT low for any time
XLATCHP1 latch setb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLATCHP2 latch latchb VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLATCHN1 latch setb latchn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05
XLATCHN2 latchn latchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26
XLATCHBP1 latchb resetb VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XLATCHBP2 latchb latch VVDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XLATCHBN1 latchb resetb latchbn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1323 pd=3.1 ps=1.47
XLATCHBN2 latchbn latch VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1323 as=0.3654 pd=1.47 ps=3.1

* Q driver on VDD, a nor2 of latchb and ISO, sized for an inv_2 and 10 fF; ISO high cuts
* the pull-up stack and holds Q low whatever latchb does while VVDD is down
* the ISO pull-up is off with the full supply across it in sleep, so it is long for leakage
XQP1 qmid ISO VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.315 pd=6.58 ps=3.21
XQP2 Q latchb qmid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
XQN1 Q latchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2 Q ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vt_dout
