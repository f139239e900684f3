vantram timer block bench: replica bitline, row decode and one column group
.include cells/vt_bitcell.spice
.include cells/vt_precharge.spice
.include cells/vt_colmux.spice
.include cells/vt_coldec.spice
.include cells/vt_wdrv.spice
.include cells/vt_sa.spice
.include cells/vt_rbitcell.spice
.include cells/vt_rbitcell_off.spice
.include cells/vt_clamps.spice
.include macro/vt_replica.spice
.include cells/vt_predec.spice
.include cells/vt_wldrv.spice
.include cells/vt_detector.spice
.include cells/vt_timer.spice

* supplies, with VVDD fed like VDD because this bench has no header
vsupply supply 0 {vdd}
rvdd supply VDD 1
rvvdd supply VVDD 1
vground VSS 0 0
vbench bench 0 {vdd}

* clock and reset, period 20 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vprst prst_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xbclk clk_src 0 0 bench bench GCLK sky130_fd_sc_hd__buf_2
xbprst prst_src 0 0 bench bench PRST sky130_fd_sc_hd__buf_2

* address, write enable and data, changed 5 ns ahead of each clock edge
va0 a0_src 0 pwl(0 {vdd})
va1 a1_src 0 pwl(0 {vdd})
va2 a2_src 0 pwl(0 0 40n 0 40.1n {vdd})
va3 a3_src 0 pwl(0 0 40n 0 40.1n {vdd})
va4 a4_src 0 pwl(0 0 40n 0 40.1n {vdd})
va5 a5_src 0 pwl(0 0 40n 0 40.1n {vdd})
vwe we_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vd d_src 0 0
xba0 a0_src 0 0 bench bench a0_pin sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 bench bench a1_pin sky130_fd_sc_hd__buf_2
xba2 a2_src 0 0 bench bench a2_pin sky130_fd_sc_hd__buf_2
xba3 a3_src 0 0 bench bench a3_pin sky130_fd_sc_hd__buf_2
xba4 a4_src 0 0 bench bench a4_pin sky130_fd_sc_hd__buf_2
xba5 a5_src 0 0 bench bench a5_pin sky130_fd_sc_hd__buf_2
xbwe we_src 0 0 bench bench we_pin sky130_fd_sc_hd__buf_2
xbd d_src 0 0 bench bench d_pin sky130_fd_sc_hd__buf_2

* input registers on GCLK, kit flip-flops standing in for vt_dff
xra0 GCLK a0_pin VSS VSS VDD VVDD RA0 sky130_fd_sc_hd__dfxtp_1
xra1 GCLK a1_pin VSS VSS VDD VVDD RA1 sky130_fd_sc_hd__dfxtp_1
xra2 GCLK a2_pin VSS VSS VDD VVDD RA2 sky130_fd_sc_hd__dfxtp_1
xra3 GCLK a3_pin VSS VSS VDD VVDD RA3 sky130_fd_sc_hd__dfxtp_1
xra4 GCLK a4_pin VSS VSS VDD VVDD RA4 sky130_fd_sc_hd__dfxtp_1
xra5 GCLK a5_pin VSS VSS VDD VVDD RA5 sky130_fd_sc_hd__dfxtp_1
xrwe GCLK we_pin VSS VSS VDD VVDD WEQ sky130_fd_sc_hd__dfxtp_1
xrd0 GCLK d_pin VSS VSS VDD VVDD RD0 sky130_fd_sc_hd__dfxtp_1

* row decode
xpdl RA3 RA2 PL0 PL1 PL2 PL3 VVDD VDD VSS vt_predec
xpdh RA5 RA4 PH0 PH1 PH2 PH3 VVDD VDD VSS vt_predec
cpl0 PL0 0 5f
cph0 PH0 0 5f
cpl1 PL1 0 5f
cph1 PH1 0 5f
cpl2 PL2 0 5f
cph2 PH2 0 5f
cpl3 PL3 0 5f
cph3 PH3 0 5f
xwd0 PL0 PH0 WLEN WL0 VVDD VDD VSS vt_wldrv
xwd1 PL1 PH0 WLEN WL1 VVDD VDD VSS vt_wldrv
xwd2 PL2 PH0 WLEN WL2 VVDD VDD VSS vt_wldrv
xwd3 PL3 PH0 WLEN WL3 VVDD VDD VSS vt_wldrv
xwd4 PL0 PH1 WLEN WL4 VVDD VDD VSS vt_wldrv
xwd5 PL1 PH1 WLEN WL5 VVDD VDD VSS vt_wldrv
xwd6 PL2 PH1 WLEN WL6 VVDD VDD VSS vt_wldrv
xwd7 PL3 PH1 WLEN WL7 VVDD VDD VSS vt_wldrv
xwd8 PL0 PH2 WLEN WL8 VVDD VDD VSS vt_wldrv
xwd9 PL1 PH2 WLEN WL9 VVDD VDD VSS vt_wldrv
xwd10 PL2 PH2 WLEN WL10 VVDD VDD VSS vt_wldrv
xwd11 PL3 PH2 WLEN WL11 VVDD VDD VSS vt_wldrv
xwd12 PL0 PH3 WLEN WL12 VVDD VDD VSS vt_wldrv
xwd13 PL1 PH3 WLEN WL13 VVDD VDD VSS vt_wldrv
xwd14 PL2 PH3 WLEN WL14 VVDD VDD VSS vt_wldrv
xwd15 PL3 PH3 WLEN WL15 VVDD VDD VSS vt_wldrv

* wordline wire, and the 13 cells of the other bits and the replica column on each row
* rows 1 to 14 never rise here, so their 26 pass-gate gates are lumped at about 0.7 fF each
cwl0 WL0 0 8f
cwl1 WL1 0 8f
cwl2 WL2 0 8f
cwl3 WL3 0 8f
cwl4 WL4 0 8f
cwl5 WL5 0 8f
cwl6 WL6 0 8f
cwl7 WL7 0 8f
cwl8 WL8 0 8f
cwl9 WL9 0 8f
cwl10 WL10 0 8f
cwl11 WL11 0 8f
cwl12 WL12 0 8f
cwl13 WL13 0 8f
cwl14 WL14 0 8f
cwl15 WL15 0 8f
xhs0_0 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_1 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_2 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_3 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_4 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_5 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_6 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_7 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_8 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_9 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_10 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_11 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs0_12 VVDD VVDD WL0 VDD VSS vt_bitcell
xhs15_0 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_1 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_2 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_3 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_4 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_5 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_6 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_7 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_8 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_9 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_10 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_11 VVDD VVDD WL15 VDD VSS vt_bitcell
xhs15_12 VVDD VVDD WL15 VDD VSS vt_bitcell
cwg1 WL1 0 {pg_load}
cwg2 WL2 0 {pg_load}
cwg3 WL3 0 {pg_load}
cwg4 WL4 0 {pg_load}
cwg5 WL5 0 {pg_load}
cwg6 WL6 0 {pg_load}
cwg7 WL7 0 {pg_load}
cwg8 WL8 0 {pg_load}
cwg9 WL9 0 {pg_load}
cwg10 WL10 0 {pg_load}
cwg11 WL11 0 {pg_load}
cwg12 WL12 0 {pg_load}
cwg13 WL13 0 {pg_load}
cwg14 WL14 0 {pg_load}
.param pg_load=18f

* array of bit 0, 4 columns by 16 rows; bit 0 is the drawn slice, so its bitline and data-line
* loads are the extracted wire (3.3 fF of bitline, 10.2 fF of data line) plus the estimate outside it
xc0_0 BL0 BLB0 WL0 VDD VSS vt_bitcell
xc1_0 BL0 BLB0 WL1 VDD VSS vt_bitcell
xc2_0 BL0 BLB0 WL2 VDD VSS vt_bitcell
xc3_0 BL0 BLB0 WL3 VDD VSS vt_bitcell
xc4_0 BL0 BLB0 WL4 VDD VSS vt_bitcell
xc5_0 BL0 BLB0 WL5 VDD VSS vt_bitcell
xc6_0 BL0 BLB0 WL6 VDD VSS vt_bitcell
xc7_0 BL0 BLB0 WL7 VDD VSS vt_bitcell
xc8_0 BL0 BLB0 WL8 VDD VSS vt_bitcell
xc9_0 BL0 BLB0 WL9 VDD VSS vt_bitcell
xc10_0 BL0 BLB0 WL10 VDD VSS vt_bitcell
xc11_0 BL0 BLB0 WL11 VDD VSS vt_bitcell
xc12_0 BL0 BLB0 WL12 VDD VSS vt_bitcell
xc13_0 BL0 BLB0 WL13 VDD VSS vt_bitcell
xc14_0 BL0 BLB0 WL14 VDD VSS vt_bitcell
xc15_0 BL0 BLB0 WL15 VDD VSS vt_bitcell
xc0_1 BL1 BLB1 WL0 VDD VSS vt_bitcell
xc1_1 BL1 BLB1 WL1 VDD VSS vt_bitcell
xc2_1 BL1 BLB1 WL2 VDD VSS vt_bitcell
xc3_1 BL1 BLB1 WL3 VDD VSS vt_bitcell
xc4_1 BL1 BLB1 WL4 VDD VSS vt_bitcell
xc5_1 BL1 BLB1 WL5 VDD VSS vt_bitcell
xc6_1 BL1 BLB1 WL6 VDD VSS vt_bitcell
xc7_1 BL1 BLB1 WL7 VDD VSS vt_bitcell
xc8_1 BL1 BLB1 WL8 VDD VSS vt_bitcell
xc9_1 BL1 BLB1 WL9 VDD VSS vt_bitcell
xc10_1 BL1 BLB1 WL10 VDD VSS vt_bitcell
xc11_1 BL1 BLB1 WL11 VDD VSS vt_bitcell
xc12_1 BL1 BLB1 WL12 VDD VSS vt_bitcell
xc13_1 BL1 BLB1 WL13 VDD VSS vt_bitcell
xc14_1 BL1 BLB1 WL14 VDD VSS vt_bitcell
xc15_1 BL1 BLB1 WL15 VDD VSS vt_bitcell
xc0_2 BL2 BLB2 WL0 VDD VSS vt_bitcell
xc1_2 BL2 BLB2 WL1 VDD VSS vt_bitcell
xc2_2 BL2 BLB2 WL2 VDD VSS vt_bitcell
xc3_2 BL2 BLB2 WL3 VDD VSS vt_bitcell
xc4_2 BL2 BLB2 WL4 VDD VSS vt_bitcell
xc5_2 BL2 BLB2 WL5 VDD VSS vt_bitcell
xc6_2 BL2 BLB2 WL6 VDD VSS vt_bitcell
xc7_2 BL2 BLB2 WL7 VDD VSS vt_bitcell
xc8_2 BL2 BLB2 WL8 VDD VSS vt_bitcell
xc9_2 BL2 BLB2 WL9 VDD VSS vt_bitcell
xc10_2 BL2 BLB2 WL10 VDD VSS vt_bitcell
xc11_2 BL2 BLB2 WL11 VDD VSS vt_bitcell
xc12_2 BL2 BLB2 WL12 VDD VSS vt_bitcell
xc13_2 BL2 BLB2 WL13 VDD VSS vt_bitcell
xc14_2 BL2 BLB2 WL14 VDD VSS vt_bitcell
xc15_2 BL2 BLB2 WL15 VDD VSS vt_bitcell
xc0_3 BL3 BLB3 WL0 VDD VSS vt_bitcell
xc1_3 BL3 BLB3 WL1 VDD VSS vt_bitcell
xc2_3 BL3 BLB3 WL2 VDD VSS vt_bitcell
xc3_3 BL3 BLB3 WL3 VDD VSS vt_bitcell
xc4_3 BL3 BLB3 WL4 VDD VSS vt_bitcell
xc5_3 BL3 BLB3 WL5 VDD VSS vt_bitcell
xc6_3 BL3 BLB3 WL6 VDD VSS vt_bitcell
xc7_3 BL3 BLB3 WL7 VDD VSS vt_bitcell
xc8_3 BL3 BLB3 WL8 VDD VSS vt_bitcell
xc9_3 BL3 BLB3 WL9 VDD VSS vt_bitcell
xc10_3 BL3 BLB3 WL10 VDD VSS vt_bitcell
xc11_3 BL3 BLB3 WL11 VDD VSS vt_bitcell
xc12_3 BL3 BLB3 WL12 VDD VSS vt_bitcell
xc13_3 BL3 BLB3 WL13 VDD VSS vt_bitcell
xc14_3 BL3 BLB3 WL14 VDD VSS vt_bitcell
xc15_3 BL3 BLB3 WL15 VDD VSS vt_bitcell
cbl0 BL0 0 7.7f
cblb0 BLB0 0 7.7f
xpc0 PRE_B BL0 BLB0 VVDD VDD vt_precharge
cbl1 BL1 0 7.7f
cblb1 BLB1 0 7.7f
xpc1 PRE_B BL1 BLB1 VVDD VDD vt_precharge
cbl2 BL2 0 7.7f
cblb2 BLB2 0 7.7f
xpc2 PRE_B BL2 BLB2 VVDD VDD vt_precharge
cbl3 BL3 0 7.7f
cblb3 BLB3 0 7.7f
xpc3 PRE_B BL3 BLB3 VVDD VDD vt_precharge

* column path of bit 0
xcd RA1 RA0 WEQ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VVDD VDD VSS vt_coldec
xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL DLB VVDD VDD VSS vt_colmux
cdl DL 0 11.2f
cdlb DLB 0 11.2f
xwdrv RD0 WEN DL DLB VVDD VDD VSS vt_wdrv
xsa DL DLB SAE OUT OUTB VVDD VDD VSS vt_sa

* bits 1 to 3 as loads on the shared controls, bitlines as estimated caps
xpc1_0 PRE_B bl1_0 blb1_0 VVDD VDD vt_precharge
cbl1_0 bl1_0 0 8f
cblb1_0 blb1_0 0 8f
xpc1_1 PRE_B bl1_1 blb1_1 VVDD VDD vt_precharge
cbl1_1 bl1_1 0 8f
cblb1_1 blb1_1 0 8f
xpc1_2 PRE_B bl1_2 blb1_2 VVDD VDD vt_precharge
cbl1_2 bl1_2 0 8f
cblb1_2 blb1_2 0 8f
xpc1_3 PRE_B bl1_3 blb1_3 VVDD VDD vt_precharge
cbl1_3 bl1_3 0 8f
cblb1_3 blb1_3 0 8f
xmux1 bl1_0 bl1_1 bl1_2 bl1_3 blb1_0 blb1_1 blb1_2 blb1_3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B dl1 dlb1 VVDD VDD VSS vt_colmux
cdl1 dl1 0 4f
cdlb1 dlb1 0 4f
xwdrv1 RD0 WEN dl1 dlb1 VVDD VDD VSS vt_wdrv
xsa1 dl1 dlb1 SAE out1 outb1 VVDD VDD VSS vt_sa
xpc2_0 PRE_B bl2_0 blb2_0 VVDD VDD vt_precharge
cbl2_0 bl2_0 0 8f
cblb2_0 blb2_0 0 8f
xpc2_1 PRE_B bl2_1 blb2_1 VVDD VDD vt_precharge
cbl2_1 bl2_1 0 8f
cblb2_1 blb2_1 0 8f
xpc2_2 PRE_B bl2_2 blb2_2 VVDD VDD vt_precharge
cbl2_2 bl2_2 0 8f
cblb2_2 blb2_2 0 8f
xpc2_3 PRE_B bl2_3 blb2_3 VVDD VDD vt_precharge
cbl2_3 bl2_3 0 8f
cblb2_3 blb2_3 0 8f
xmux2 bl2_0 bl2_1 bl2_2 bl2_3 blb2_0 blb2_1 blb2_2 blb2_3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B dl2 dlb2 VVDD VDD VSS vt_colmux
cdl2 dl2 0 4f
cdlb2 dlb2 0 4f
xwdrv2 RD0 WEN dl2 dlb2 VVDD VDD VSS vt_wdrv
xsa2 dl2 dlb2 SAE out2 outb2 VVDD VDD VSS vt_sa
xpc3_0 PRE_B bl3_0 blb3_0 VVDD VDD vt_precharge
cbl3_0 bl3_0 0 8f
cblb3_0 blb3_0 0 8f
xpc3_1 PRE_B bl3_1 blb3_1 VVDD VDD vt_precharge
cbl3_1 bl3_1 0 8f
cblb3_1 blb3_1 0 8f
xpc3_2 PRE_B bl3_2 blb3_2 VVDD VDD vt_precharge
cbl3_2 bl3_2 0 8f
cblb3_2 blb3_2 0 8f
xpc3_3 PRE_B bl3_3 blb3_3 VVDD VDD vt_precharge
cbl3_3 bl3_3 0 8f
cblb3_3 blb3_3 0 8f
xmux3 bl3_0 bl3_1 bl3_2 bl3_3 blb3_0 blb3_1 blb3_2 blb3_3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B dl3 dlb3 VVDD VDD VSS vt_colmux
cdl3 dl3 0 4f
cdlb3 dlb3 0 4f
xwdrv3 RD0 WEN dl3 dlb3 VVDD VDD VSS vt_wdrv
xsa3 dl3 dlb3 SAE out3 outb3 VVDD VDD VSS vt_sa

* control wires across the four bits
cw_pre_b PRE_B 0 20f
cw_sae SAE 0 15f
cw_wlen WLEN 0 10f
cw_wen WEN 0 10f
cw_lat LAT 0 10f
cw_det DET 0 10f
cw_rsel0 RSEL_B0 0 8f
cw_wsel0 WSEL0 0 8f
cw_rsel1 RSEL_B1 0 8f
cw_wsel1 WSEL1 0 8f
cw_rsel2 RSEL_B2 0 8f
cw_wsel2 WSEL2 0 8f
cw_rsel3 RSEL_B3 0 8f
cw_wsel3 WSEL3 0 8f

* replica column and RWL's wire from scripts/gen_macro.py, as in the macro
xreplica RBL RWL VDD VSS vt_replica
crbl RBL 0 5f
xrwd VVDD VVDD WLEN RWL VVDD VDD VSS vt_wldrv

* word-line clamps, CLAMP held low as the controller holds it while awake
xclamps VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS vt_clamps

* replica sense path: the same mux and write driver as bit 0, and the stub of scripts/gen_macro.py
xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD VSS VVDD VVDD VVDD VSS VSS VSS VSS PRE_B rdl rdlb VVDD VDD VSS vt_colmux
crdl rdl 0 3.5f
crdlb rdlb 0 3.5f
xrwdrv VSS VSS rdl rdlb VVDD VDD VSS vt_wdrv

* detector and timer
xdet RBL PRE_B DET VVDD VDD VSS vt_detector
xtim GCLK WEQ DET PRST PRE_B WLEN SAE WEN LAT IDLE VVDD VDD VSS vt_timer

* next stages: kit latches standing in for vt_dout on LAT and the sense outputs, the isolation gate on IDLE
xlat0 OUT LAT VSS VSS VDD VVDD lq0 sky130_fd_sc_hd__dlxtp_1
xlatb0 OUTB VSS VSS VDD VVDD lqb0 sky130_fd_sc_hd__inv_1
xlat1 out1 LAT VSS VSS VDD VVDD lq1 sky130_fd_sc_hd__dlxtp_1
xlatb1 outb1 VSS VSS VDD VVDD lqb1 sky130_fd_sc_hd__inv_1
xlat2 out2 LAT VSS VSS VDD VVDD lq2 sky130_fd_sc_hd__dlxtp_1
xlatb2 outb2 VSS VSS VDD VVDD lqb2 sky130_fd_sc_hd__inv_1
xlat3 out3 LAT VSS VSS VDD VVDD lq3 sky130_fd_sc_hd__dlxtp_1
xlatb3 outb3 VSS VSS VDD VVDD lqb3 sky130_fd_sc_hd__inv_1
xiso IDLE VSS VSS VSS VDD VDD idle_iso sky130_fd_sc_hd__lpflow_inputiso1p_1

* array state: every cell holds 1, so both writes flip their cell
.ic v(xc0_0.Q)={vdd} v(xc0_0.QB)=0 v(xc1_0.Q)={vdd} v(xc1_0.QB)=0 v(xc2_0.Q)={vdd} v(xc2_0.QB)=0 v(xc3_0.Q)={vdd} v(xc3_0.QB)=0
.ic v(xc4_0.Q)={vdd} v(xc4_0.QB)=0 v(xc5_0.Q)={vdd} v(xc5_0.QB)=0 v(xc6_0.Q)={vdd} v(xc6_0.QB)=0 v(xc7_0.Q)={vdd} v(xc7_0.QB)=0
.ic v(xc8_0.Q)={vdd} v(xc8_0.QB)=0 v(xc9_0.Q)={vdd} v(xc9_0.QB)=0 v(xc10_0.Q)={vdd} v(xc10_0.QB)=0 v(xc11_0.Q)={vdd} v(xc11_0.QB)=0
.ic v(xc12_0.Q)={vdd} v(xc12_0.QB)=0 v(xc13_0.Q)={vdd} v(xc13_0.QB)=0 v(xc14_0.Q)={vdd} v(xc14_0.QB)=0 v(xc15_0.Q)={vdd} v(xc15_0.QB)=0
.ic v(xc0_1.Q)={vdd} v(xc0_1.QB)=0 v(xc1_1.Q)={vdd} v(xc1_1.QB)=0 v(xc2_1.Q)={vdd} v(xc2_1.QB)=0 v(xc3_1.Q)={vdd} v(xc3_1.QB)=0
.ic v(xc4_1.Q)={vdd} v(xc4_1.QB)=0 v(xc5_1.Q)={vdd} v(xc5_1.QB)=0 v(xc6_1.Q)={vdd} v(xc6_1.QB)=0 v(xc7_1.Q)={vdd} v(xc7_1.QB)=0
.ic v(xc8_1.Q)={vdd} v(xc8_1.QB)=0 v(xc9_1.Q)={vdd} v(xc9_1.QB)=0 v(xc10_1.Q)={vdd} v(xc10_1.QB)=0 v(xc11_1.Q)={vdd} v(xc11_1.QB)=0
.ic v(xc12_1.Q)={vdd} v(xc12_1.QB)=0 v(xc13_1.Q)={vdd} v(xc13_1.QB)=0 v(xc14_1.Q)={vdd} v(xc14_1.QB)=0 v(xc15_1.Q)={vdd} v(xc15_1.QB)=0
.ic v(xc0_2.Q)={vdd} v(xc0_2.QB)=0 v(xc1_2.Q)={vdd} v(xc1_2.QB)=0 v(xc2_2.Q)={vdd} v(xc2_2.QB)=0 v(xc3_2.Q)={vdd} v(xc3_2.QB)=0
.ic v(xc4_2.Q)={vdd} v(xc4_2.QB)=0 v(xc5_2.Q)={vdd} v(xc5_2.QB)=0 v(xc6_2.Q)={vdd} v(xc6_2.QB)=0 v(xc7_2.Q)={vdd} v(xc7_2.QB)=0
.ic v(xc8_2.Q)={vdd} v(xc8_2.QB)=0 v(xc9_2.Q)={vdd} v(xc9_2.QB)=0 v(xc10_2.Q)={vdd} v(xc10_2.QB)=0 v(xc11_2.Q)={vdd} v(xc11_2.QB)=0
.ic v(xc12_2.Q)={vdd} v(xc12_2.QB)=0 v(xc13_2.Q)={vdd} v(xc13_2.QB)=0 v(xc14_2.Q)={vdd} v(xc14_2.QB)=0 v(xc15_2.Q)={vdd} v(xc15_2.QB)=0
.ic v(xc0_3.Q)={vdd} v(xc0_3.QB)=0 v(xc1_3.Q)={vdd} v(xc1_3.QB)=0 v(xc2_3.Q)={vdd} v(xc2_3.QB)=0 v(xc3_3.Q)={vdd} v(xc3_3.QB)=0
.ic v(xc4_3.Q)={vdd} v(xc4_3.QB)=0 v(xc5_3.Q)={vdd} v(xc5_3.QB)=0 v(xc6_3.Q)={vdd} v(xc6_3.QB)=0 v(xc7_3.Q)={vdd} v(xc7_3.QB)=0
.ic v(xc8_3.Q)={vdd} v(xc8_3.QB)=0 v(xc9_3.Q)={vdd} v(xc9_3.QB)=0 v(xc10_3.Q)={vdd} v(xc10_3.QB)=0 v(xc11_3.Q)={vdd} v(xc11_3.QB)=0
.ic v(xc12_3.Q)={vdd} v(xc12_3.QB)=0 v(xc13_3.Q)={vdd} v(xc13_3.QB)=0 v(xc14_3.Q)={vdd} v(xc14_3.QB)=0 v(xc15_3.Q)={vdd} v(xc15_3.QB)=0
.ic v(xhs0_0.Q)={vdd} v(xhs0_0.QB)=0 v(xhs0_1.Q)={vdd} v(xhs0_1.QB)=0 v(xhs0_2.Q)={vdd} v(xhs0_2.QB)=0 v(xhs0_3.Q)={vdd} v(xhs0_3.QB)=0
.ic v(xhs0_4.Q)={vdd} v(xhs0_4.QB)=0 v(xhs0_5.Q)={vdd} v(xhs0_5.QB)=0 v(xhs0_6.Q)={vdd} v(xhs0_6.QB)=0 v(xhs0_7.Q)={vdd} v(xhs0_7.QB)=0
.ic v(xhs0_8.Q)={vdd} v(xhs0_8.QB)=0 v(xhs0_9.Q)={vdd} v(xhs0_9.QB)=0 v(xhs0_10.Q)={vdd} v(xhs0_10.QB)=0 v(xhs0_11.Q)={vdd} v(xhs0_11.QB)=0
.ic v(xhs0_12.Q)={vdd} v(xhs0_12.QB)=0 v(xhs15_0.Q)={vdd} v(xhs15_0.QB)=0 v(xhs15_1.Q)={vdd} v(xhs15_1.QB)=0 v(xhs15_2.Q)={vdd} v(xhs15_2.QB)=0
.ic v(xhs15_3.Q)={vdd} v(xhs15_3.QB)=0 v(xhs15_4.Q)={vdd} v(xhs15_4.QB)=0 v(xhs15_5.Q)={vdd} v(xhs15_5.QB)=0 v(xhs15_6.Q)={vdd} v(xhs15_6.QB)=0
.ic v(xhs15_7.Q)={vdd} v(xhs15_7.QB)=0 v(xhs15_8.Q)={vdd} v(xhs15_8.QB)=0 v(xhs15_9.Q)={vdd} v(xhs15_9.QB)=0 v(xhs15_10.Q)={vdd} v(xhs15_10.QB)=0
.ic v(xhs15_11.Q)={vdd} v(xhs15_11.QB)=0 v(xhs15_12.Q)={vdd} v(xhs15_12.QB)=0

* the default truncation tolerance took 50 to 80 ps steps across edges of about 50 ps, so it is tightened
.option trtol=1
.tran 0.1n 85n
.save v(VDD) v(GCLK) v(PRST) v(WEQ) v(DET) v(RBL) v(RWL) v(WL0) v(WL15) v(WLEN) v(SAE) v(WEN) v(LAT) v(IDLE) v(PRE_B)
.save v(DL) v(DLB) v(BL3) v(BLB3) v(BLB0) v(BLB1) v(BLB2) v(OUT) v(OUTB) v(xc0_3.Q) v(xc0_3.QB) v(xc15_3.Q) v(xc15_3.QB) v(rdl)
.save v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14)
.save v(PL0) v(PL3) v(PH0) v(PH3) v(RA2)

.control
run
let half = v(VDD)[0] / 2
let dvdl = v(DLB) - v(DL)
let dq15 = v(xc15_3.Q) - v(xc15_3.QB)
* edges of the four accesses: write row 0, read row 0, write row 15, read row 15
* a read that is never strobed keeps these wrong values and counts as an error
let out0 = 2 * half
let outb0 = 0
let out15 = 2 * half
let outb15 = 0
meas tran tclk0 when v(GCLK)=$&half rise=1 td=4n > /dev/null
meas tran tdet0 when v(DET)=$&half rise=1 td=5n > /dev/null
meas tran tidle0 when v(IDLE)=$&half rise=1 td=5.5n > /dev/null
meas tran tclk1 when v(GCLK)=$&half rise=1 td=24n > /dev/null
meas tran tdet1 when v(DET)=$&half rise=1 td=25n > /dev/null
meas tran tidle1 when v(IDLE)=$&half rise=1 td=25.5n > /dev/null
meas tran tclk2 when v(GCLK)=$&half rise=1 td=44n > /dev/null
meas tran tdet2 when v(DET)=$&half rise=1 td=45n > /dev/null
meas tran tidle2 when v(IDLE)=$&half rise=1 td=45.5n > /dev/null
meas tran tclk3 when v(GCLK)=$&half rise=1 td=64n > /dev/null
meas tran tdet3 when v(DET)=$&half rise=1 td=65n > /dev/null
meas tran tidle3 when v(IDLE)=$&half rise=1 td=65.5n > /dev/null
meas tran dvtrip0 find dvdl when v(DET)=$&half rise=1 td=25n > /dev/null
meas tran dvsae0 find dvdl when v(SAE)=$&half rise=1 td=25n > /dev/null
meas tran tsae0 when v(SAE)=$&half rise=1 td=25n > /dev/null
meas tran twl0 when v(WL0)=$&half rise=1 td=25n > /dev/null
meas tran tout0 when v(OUT)=$&half fall=1 td=25n > /dev/null
meas tran tlat0 when v(LAT)=$&half rise=1 td=25n > /dev/null
meas tran out0 find v(OUT) when v(LAT)=$&half fall=1 td=25n > /dev/null
meas tran outb0 find v(OUTB) when v(LAT)=$&half fall=1 td=25n > /dev/null
meas tran twlend0 when v(WL0)=$&half fall=1 td=25n > /dev/null
meas tran dvtrip15 find dvdl when v(DET)=$&half rise=1 td=65n > /dev/null
meas tran dvsae15 find dvdl when v(SAE)=$&half rise=1 td=65n > /dev/null
meas tran tsae15 when v(SAE)=$&half rise=1 td=65n > /dev/null
meas tran twl15 when v(WL15)=$&half rise=1 td=65n > /dev/null
meas tran tout15 when v(OUT)=$&half fall=1 td=65n > /dev/null
meas tran tlat15 when v(LAT)=$&half rise=1 td=65n > /dev/null
meas tran out15 find v(OUT) when v(LAT)=$&half fall=1 td=65n > /dev/null
meas tran outb15 find v(OUTB) when v(LAT)=$&half fall=1 td=65n > /dev/null
meas tran twlend15 when v(WL15)=$&half fall=1 td=65n > /dev/null

* half-selected bitlines of the read row: columns 0 to 2 hold 1, so BLB falls
meas tran half0_0 min v(BLB0) from=25n to=45n > /dev/null
meas tran half0_1 min v(BLB1) from=25n to=45n > /dev/null
meas tran half0_2 min v(BLB2) from=25n to=45n > /dev/null
meas tran half15_0 min v(BLB0) from=65n to=85n > /dev/null
meas tran half15_1 min v(BLB1) from=65n to=85n > /dev/null
meas tran half15_2 min v(BLB2) from=65n to=85n > /dev/null
* write flip time and wordline extension, row 15
meas tran twlw15 when v(WL15)=$&half rise=1 td=45n > /dev/null
meas tran twlf15 when v(WL15)=$&half fall=1 td=45n > /dev/null
meas tran tflip15 when dq15=0 fall=1 td=45n > /dev/null
* wordline disturb on the rows not selected
meas tran glitch15 max v(WL15) from=0 to=44n > /dev/null
meas tran glitch0 max v(WL0) from=45n to=85n > /dev/null

* outputs held idle while PRST is high
meas tran hold_wlen max v(WLEN) from=0.5n to=3n > /dev/null
meas tran hold_sae max v(SAE) from=0.5n to=3n > /dev/null
meas tran hold_wen max v(WEN) from=0.5n to=3n > /dev/null
meas tran hold_lat max v(LAT) from=0.5n to=3n > /dev/null
meas tran hold_pre_b max v(PRE_B) from=0.5n to=3n > /dev/null

* decode settling and register delay on the row 0 to row 15 change
meas tran tpl3 when v(PL3)=$&half rise=1 td=45n > /dev/null
meas tran tph3 when v(PH3)=$&half rise=1 td=45n > /dev/null
meas tran tpl0 when v(PL0)=$&half fall=1 td=45n > /dev/null
meas tran tph0 when v(PH0)=$&half fall=1 td=45n > /dev/null
meas tran twlen2 when v(WLEN)=$&half rise=1 td=45n > /dev/null
meas tran tra2 when v(RA2)=$&half rise=1 td=45n > /dev/null

* figures
let read_errors = (out0 gt half) + (outb0 lt half) + (out15 gt half) + (outb15 lt half)
let prst_errors = (hold_wlen gt half) + (hold_sae gt half) + (hold_wen gt half) + (hold_lat gt half) + (hold_pre_b gt half)
let dv_trip_row0_mv = dvtrip0 * 1000
let dv_sae_row0_mv = dvsae0 * 1000
let dv_trip_row15_mv = dvtrip15 * 1000
let dv_sae_row15_mv = dvsae15 * 1000
let t_sae_ns = max(tsae0 - tclk1, tsae15 - tclk3) * 1e9
let t_idle_ns = max(max(tidle0 - tclk0, tidle1 - tclk1), max(tidle2 - tclk2, tidle3 - tclk3)) * 1e9
let t_wl_ns = max(twl0 - tclk1, twl15 - tclk3) * 1e9
let t_trip_sae_ns = max(tsae0 - tdet1, tsae15 - tdet3) * 1e9
let t_rep_ns = max(tdet1 - twl0, tdet3 - twl15) * 1e9
let untracked_share = max((tsae0 - tdet1) / (tdet1 - twl0), (tsae15 - tdet3) / (tdet3 - twl15))
let t_det_wl_ns = max(twlend0 - tdet1, twlend15 - tdet3) * 1e9
let bl_half_min_mv = min(min(min(half0_0, half0_1), min(half0_2, half15_0)), min(half15_1, half15_2)) * 1000
let t_lat_margin_ns = min(tlat0 - tout0, tlat15 - tout15) * 1e9
let t_dec_margin_ns = (twlen2 - max(max(tpl3, tph3), max(tpl0, tph0))) * 1e9
let t_clk_q_ns = (tra2 - tclk2) * 1e9
let t_flip_ns = (tflip15 - twlw15) * 1e9
let t_ext_ns = (twlf15 - tdet2) * 1e9
let ext_ratio = t_ext_ns / t_flip_ns
let wl_glitch = max(glitch0, glitch15)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let wl_glitch = max(wl_glitch, vecmax(v(WL$row)))
end
let wl_glitch_mv = wl_glitch * 1000
print read_errors
print prst_errors
print dv_trip_row0_mv
print dv_sae_row0_mv
print dv_trip_row15_mv
print dv_sae_row15_mv
print t_sae_ns
print t_idle_ns
print t_wl_ns
print t_trip_sae_ns
print t_rep_ns
print untracked_share
print t_det_wl_ns
print bl_half_min_mv
print t_lat_margin_ns
print t_clk_q_ns
print t_dec_margin_ns
print t_flip_ns
print t_ext_ns
print ext_ratio
print wl_glitch_mv
.endc
.end
