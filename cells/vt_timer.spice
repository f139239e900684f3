* vt_timer: self-timed access sequence
.subckt vt_timer GCLK WEQ DET PRST PRE_B WLEN SAE WEN LAT IDLE VVDD VDD VSS

* clock edge delay, long channels for a start pulse of about 0.45 ns at tt
XG1N G1 GCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1P G1 GCLK VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2N G2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2P G2 G1 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG3N GDB G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3P GDB G2 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset inverter, one gate load
XRSN NPRST PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSP NPRST PRST VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start pulse, nand3 stack at three times minimum
XSTN1 START_B GCLK S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1575 pd=3.1 ps=1.51
XSTN2 S1 GDB S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.1575 pd=1.51 ps=1.51
XSTN3 S2 NPRST VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.3654 pd=1.51 ps=3.1
XSTP1 START_B GCLK VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XSTP2 START_B GDB VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XSTP3 START_B NPRST VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* access clear, nor2 with a double-width pmos stack
XCLN1 CLR_B END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLN2 CLR_B PRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLP1 CLR_B END C1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3612 as=0.21 pd=2.11 ps=1.93
XCLP2 C1 PRST VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.21 as=0.4872 pd=1.93 ps=3.94

* access latch, nand2 pair with the stack at twice minimum
XAN1 ACC START_B A1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XAN2 A1 ACC_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XAP1 ACC START_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XAP2 ACC ACC_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XBN1 ACC_B ACC B1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XBN2 B1 CLR_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XBP1 ACC_B ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XBP2 ACC_B CLR_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* trip gate, small so that DET keeps its drive for SAE
XDAN1 DETA_B DET D1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.08 pd=1.86 ps=0.89
XDAN2 D1 ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.08 as=0.1856 pd=0.89 ps=1.86
XDAP1 DETA_B DET VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0903 as=0.1218 pd=0.85 ps=1.42
XDAP2 DETA_B ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0903 as=0.1218 pd=0.85 ps=1.42

* trip latch, cleared with the access latch
XTN1 TRIP DETA_B T1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XTN2 T1 TRIP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XTP1 TRIP DETA_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XTP2 TRIP TRIP_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XUN1 TRIP_B TRIP U1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XUN2 U1 ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XUP1 TRIP_B TRIP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XUP2 TRIP_B ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* access end once RBL is back above the trip point, small to keep DET light
XENN1 END TRIP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENN2 END DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP1 END TRIP_B E1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.105 pd=1.27 ps=1.09
XENP2 E1 DET VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26

* sense margin delay, long channels so that LAT follows SAE by about 0.5 ns at ss cold
XK1N K1 TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P K1 TRIP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2N TAPS K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P TAPS K1 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch pulse width, long channels for about 0.5 ns at ss cold
XK3N K3 TAPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3P K3 TAPS VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK4N TAPL K3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P TAPL K3 VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* restore taps, minimum inverters so SAE and PRE_B follow LAT closely
XK5N NTAPL TAPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5P NTAPL TAPL VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK6N TAPP NTAPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6P TAPP NTAPL VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK7N NTAPP TAPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7P NTAPP TAPP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read qualifier, settled before the trip, at twice minimum for the wordline enable stack that RD also gates
XRDN RD WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRDP RD WEQ VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQN1 RDA_B ACC Q1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XQN2 Q1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XQP1 RDA_B ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XQP2 RDA_B RD VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XQIN RDA RDA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQIP RDA RDA_B VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQN1 SEN_B RDA R1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XSQN2 R1 NTAPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XSQP1 SEN_B RDA VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XSQP2 SEN_B NTAPP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XSQIN SEN SEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQIP SEN SEN_B VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sense enable, a nand2 and driver skewed for the rising edge into four sense amplifiers and their wire
* the trip to SAE is not tracked by the replica, so the large first stage loads DET instead, whose delay is
* part of the replica delay
* SEN settles long before the trip, so its device is twice as wide as DET's
XSN1 SAE_B DET SX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=2 pd=32.58 ps=16.25
XSN2 SX SEN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=4 as=9.28 pd=32.25 ps=64.58
XSP1 SAE_B DET VVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 SAE_B SEN VVDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDN SAE SAE_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDP SAE SAE_B VVDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* latch pulse, nand3 at three times minimum
XLN1 LAT_B TAPS L1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1575 pd=3.1 ps=1.51
XLN2 L1 RDA L2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.1575 pd=1.51 ps=1.51
XLN3 L2 NTAPL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.3654 pd=1.51 ps=3.1
XLP1 LAT_B TAPS VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XLP2 LAT_B RDA VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XLP3 LAT_B NTAPL VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* latch pulse driver, four output latches and their wire
XLDN LAT LAT_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDP LAT LAT_B VVDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* register delay copy, three inverters with long channels
XW1N W1D ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW1P W1D ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2N W2D W1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2P W2D W1D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW3N W3D W2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3P W3D W2D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* predecode copy, the input inverter, nand2 and output inverter of vt_predec at its sizes
XW4N W4D W3D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW4P W4D W3D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW5N W5D W4D W5S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XW5S W5S VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XW5P W5D W4D VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XW5Q W5D VVDD VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XW6N ADEL W5D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW6P ADEL W5D VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wordline stop, held by the trip latch on a read and at TAPL on a write, pmos stack at four times minimum
XGN1 GO TRIP G5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XGN2 G5 RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XGN3 GO TAPL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 GO TRIP G6 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3612 as=0.21 pd=2.11 ps=1.93
XGP2 GO RD G6 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3612 as=0.21 pd=2.11 ps=1.93
XGP3 G6 TAPL VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.21 as=0.4872 pd=1.93 ps=3.94

* wordline enable, nand3 at three times minimum, with ACC as an input so that WLEN falls with the access
XEN1 WLEN_B ACC H1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1575 pd=3.1 ps=1.51
XEN2 H1 GO H2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.1575 pd=1.51 ps=1.51
XEN3 H2 ADEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1575 as=0.3654 pd=1.51 ps=3.1
XEP1 WLEN_B ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XEP2 WLEN_B GO VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XEP3 WLEN_B ADEL VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* wordline enable driver, 17 nand3 inputs and the decoder wire
* on a read DET pulls WLEN low itself, because the five stages through the trip latch and GO let the
* bitlines of the row reach VSS
* GO keeps WLEN low once RBL is restored and DET falls
* 6 um pull-ups, because WLEN rises through two of them in series
XEDN WLEN WLEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEDN2 WLEN DET W1 VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=1 pd=16.58 ps=8.25
XEDN3 W1 RD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.25 as=2.9 pd=10.25 ps=20.58
XEDP W2 WLEN_B VVDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.75 as=1.74 pd=6.25 ps=12.58
XEDP2 WLEN DET W2 VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.29 as=0.75 pd=3.85 ps=6.25
XEDP3 WLEN RD W2 VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.29 as=0.75 pd=3.85 ps=6.25

* write enable, nand2 at twice minimum
XVN1 WEN_B WLEN V1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XVN2 V1 WEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XVP1 WEN_B WLEN VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XVP2 WEN_B WEQ VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* write enable driver, four write drivers and their wire
XVDN WEN WEN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVDP WEN WEN_B VVDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge control, nand2 at twice minimum
XPN1 PRE_N ACC P1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.105 pd=2.26 ps=1.09
XPN2 P1 NTAPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.105 as=0.2436 pd=1.09 ps=2.26
XPP1 PRE_N ACC VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26
XPP2 PRE_N NTAPP VVDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1806 as=0.2436 pd=1.27 ps=2.26

* precharge driver, 16 bitline and 4 data-line precharges and their wire
XPDN PRE_B PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDP PRE_B PRE_N VVDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle, nor2 with a double-width pmos stack into one isolation gate
XIN1 IDLE ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 IDLE TAPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 IDLE ACC I1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3612 as=0.21 pd=2.11 ps=1.93
XIP2 I1 TAPP VVDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.21 as=0.4872 pd=1.93 ps=3.94
.ends vt_timer
