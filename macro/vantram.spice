* vantram: 64 x 4 SRAM macro
* written by scripts/gen_macro.py; do not edit
.include build/ctrl/vt_ctrl.spice
.include macro/vt_slice.spice
.include macro/vt_colgroup.spice
.include macro/vt_array.spice
.include macro/vt_replica.spice
.include cells/vt_arbiter.spice
.include cells/vt_bitcell.spice
.include cells/vt_rbitcell.spice
.include cells/vt_rbitcell_off.spice
.include cells/vt_precharge.spice
.include cells/vt_colmux.spice
.include cells/vt_coldec.spice
.include cells/vt_wdrv.spice
.include cells/vt_sa.spice
.include cells/vt_predec.spice
.include cells/vt_wldrv.spice
.include cells/vt_detector.spice
.include cells/vt_timer.spice
.include cells/vt_dff.spice
.include cells/vt_dout.spice
.include cells/vt_header.spice
.include cells/vt_clamps.spice
.include cells/vt_pgood.spice

.subckt vantram CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE SLEEP Q0 Q1 Q2 Q3 READY VDD VDDC VSS

* control and its clock arbiter, on their own supply pin
xarbiter CLK SLEEP CLK_GRANT STOP_GRANT VDDC VSS vt_arbiter
xctrl CLK GCLK SLEEP VGOOD RGOOD IDLE CLK_GRANT STOP_GRANT READY HDR_OFF CLAMP ISO PRST VDDC VSS vt_ctrl

* sleep
xheader HDR_OFF LAST VVDD VDD VSS vt_header
xpgood HDR_OFF LAST VVDD RBL VGOOD RGOOD VDD VSS vt_pgood
xclamps CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS vt_clamps

* input registers
xreg_a0 A0 GCLK A0Q VVDD VDD VSS vt_dff
xreg_a1 A1 GCLK A1Q VVDD VDD VSS vt_dff
xreg_a2 A2 GCLK A2Q VVDD VDD VSS vt_dff
xreg_a3 A3 GCLK A3Q VVDD VDD VSS vt_dff
xreg_a4 A4 GCLK A4Q VVDD VDD VSS vt_dff
xreg_a5 A5 GCLK A5Q VVDD VDD VSS vt_dff
xreg_d0 D0 GCLK D0Q VVDD VDD VSS vt_dff
xreg_d1 D1 GCLK D1Q VVDD VDD VSS vt_dff
xreg_d2 D2 GCLK D2Q VVDD VDD VSS vt_dff
xreg_d3 D3 GCLK D3Q VVDD VDD VSS vt_dff
xreg_we WE GCLK WEQ VVDD VDD VSS vt_dff

* row decoder
xpredec_a A5Q A4Q PA0 PA1 PA2 PA3 VVDD VDD VSS vt_predec
xpredec_b A3Q A2Q PB0 PB1 PB2 PB3 VVDD VDD VSS vt_predec
xwl0 PA0 PB0 WLEN WL0 VVDD VDD VSS vt_wldrv
xwl1 PA0 PB1 WLEN WL1 VVDD VDD VSS vt_wldrv
xwl2 PA0 PB2 WLEN WL2 VVDD VDD VSS vt_wldrv
xwl3 PA0 PB3 WLEN WL3 VVDD VDD VSS vt_wldrv
xwl4 PA1 PB0 WLEN WL4 VVDD VDD VSS vt_wldrv
xwl5 PA1 PB1 WLEN WL5 VVDD VDD VSS vt_wldrv
xwl6 PA1 PB2 WLEN WL6 VVDD VDD VSS vt_wldrv
xwl7 PA1 PB3 WLEN WL7 VVDD VDD VSS vt_wldrv
xwl8 PA2 PB0 WLEN WL8 VVDD VDD VSS vt_wldrv
xwl9 PA2 PB1 WLEN WL9 VVDD VDD VSS vt_wldrv
xwl10 PA2 PB2 WLEN WL10 VVDD VDD VSS vt_wldrv
xwl11 PA2 PB3 WLEN WL11 VVDD VDD VSS vt_wldrv
xwl12 PA3 PB0 WLEN WL12 VVDD VDD VSS vt_wldrv
xwl13 PA3 PB1 WLEN WL13 VVDD VDD VSS vt_wldrv
xwl14 PA3 PB2 WLEN WL14 VVDD VDD VSS vt_wldrv
xwl15 PA3 PB3 WLEN WL15 VVDD VDD VSS vt_wldrv

* replica word line, its predecode inputs held selected
xrwl VVDD VVDD WLEN RWL VVDD VDD VSS vt_wldrv

* column decode and timing
xcoldec A1Q A0Q WEQ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 VVDD VDD VSS vt_coldec
xtimer GCLK WEQ DET PRST PRE_B WLEN SAE WEN LAT IDLE VVDD VDD VSS vt_timer

* columns, bit 0 in the slice beside the replica
xslice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 RBL RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL0 DLB0 SAE OUT0 OUTB0 DET VVDD VDD VSS vt_slice
xgroup1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 WL0 WL1 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL1 DLB1 SAE OUT1 OUTB1 VVDD VDD VSS vt_colgroup
xgroup2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 WL0 WL1 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL2 DLB2 SAE OUT2 OUTB2 VVDD VDD VSS vt_colgroup
xgroup3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 WL0 WL1 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL3 DLB3 SAE OUT3 OUTB3 VVDD VDD VSS vt_colgroup
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS vt_array
xreplica RBL RWL VDD VSS vt_replica

* replica sense path: RBL sees the mux, data line and write driver of a bit
xrmux RBL VVDD VVDD VVDD VVDD VVDD VVDD VVDD VSS VVDD VVDD VVDD VSS VSS VSS VSS PRE_B RDL RDLB VVDD VDD VSS vt_colmux
xrwdrv VSS VSS RDL RDLB VVDD VDD VSS vt_wdrv

* write drivers and outputs
xwdrv0 D0Q WEN DL0 DLB0 VVDD VDD VSS vt_wdrv
xwdrv1 D1Q WEN DL1 DLB1 VVDD VDD VSS vt_wdrv
xwdrv2 D2Q WEN DL2 DLB2 VVDD VDD VSS vt_wdrv
xwdrv3 D3Q WEN DL3 DLB3 VVDD VDD VSS vt_wdrv
xdout0 OUT0 OUTB0 LAT PRST ISO Q0 VVDD VDD VSS vt_dout
xdout1 OUT1 OUTB1 LAT PRST ISO Q1 VVDD VDD VSS vt_dout
xdout2 OUT2 OUTB2 LAT PRST ISO Q2 VVDD VDD VSS vt_dout
xdout3 OUT3 OUTB3 LAT PRST ISO Q3 VVDD VDD VSS vt_dout

* estimated wire loads
cw_bl0 BL0 VSS 4.375f
cw_bl1 BL1 VSS 4.375f
cw_bl2 BL2 VSS 4.375f
cw_bl3 BL3 VSS 4.375f
cw_bl4 BL4 VSS 5f
cw_bl5 BL5 VSS 5f
cw_bl6 BL6 VSS 5f
cw_bl7 BL7 VSS 5f
cw_bl8 BL8 VSS 5f
cw_bl9 BL9 VSS 5f
cw_bl10 BL10 VSS 5f
cw_bl11 BL11 VSS 5f
cw_bl12 BL12 VSS 5f
cw_bl13 BL13 VSS 5f
cw_bl14 BL14 VSS 5f
cw_bl15 BL15 VSS 5f
cw_blb0 BLB0 VSS 4.375f
cw_blb1 BLB1 VSS 4.375f
cw_blb2 BLB2 VSS 4.375f
cw_blb3 BLB3 VSS 4.375f
cw_blb4 BLB4 VSS 5f
cw_blb5 BLB5 VSS 5f
cw_blb6 BLB6 VSS 5f
cw_blb7 BLB7 VSS 5f
cw_blb8 BLB8 VSS 5f
cw_blb9 BLB9 VSS 5f
cw_blb10 BLB10 VSS 5f
cw_blb11 BLB11 VSS 5f
cw_blb12 BLB12 VSS 5f
cw_blb13 BLB13 VSS 5f
cw_blb14 BLB14 VSS 5f
cw_blb15 BLB15 VSS 5f
cw_rbl RBL VSS 5f
cw_wl0 WL0 VSS 7.059f
cw_wl1 WL1 VSS 7.059f
cw_wl2 WL2 VSS 8f
cw_wl3 WL3 VSS 8f
cw_wl4 WL4 VSS 8f
cw_wl5 WL5 VSS 8f
cw_wl6 WL6 VSS 8f
cw_wl7 WL7 VSS 8f
cw_wl8 WL8 VSS 8f
cw_wl9 WL9 VSS 8f
cw_wl10 WL10 VSS 8f
cw_wl11 WL11 VSS 8f
cw_wl12 WL12 VSS 8f
cw_wl13 WL13 VSS 8f
cw_wl14 WL14 VSS 8f
cw_wl15 WL15 VSS 8f
cw_dl0 DL0 VSS 1f
cw_dl1 DL1 VSS 4f
cw_dl2 DL2 VSS 4f
cw_dl3 DL3 VSS 4f
cw_dlb0 DLB0 VSS 1f
cw_dlb1 DLB1 VSS 4f
cw_dlb2 DLB2 VSS 4f
cw_dlb3 DLB3 VSS 4f
cw_pa0 PA0 VSS 5f
cw_pa1 PA1 VSS 5f
cw_pa2 PA2 VSS 5f
cw_pa3 PA3 VSS 5f
cw_pb0 PB0 VSS 5f
cw_pb1 PB1 VSS 5f
cw_pb2 PB2 VSS 5f
cw_pb3 PB3 VSS 5f
cw_gclk GCLK VSS 15f
cw_pre_b PRE_B VSS 15f
cw_wlen WLEN VSS 10f
cw_sae SAE VSS 11.25f
cw_wen WEN VSS 10f
cw_lat LAT VSS 10f
cw_det DET VSS 10f
cw_rsel_b0 RSEL_B0 VSS 6f
cw_rsel_b1 RSEL_B1 VSS 6f
cw_rsel_b2 RSEL_B2 VSS 6f
cw_rsel_b3 RSEL_B3 VSS 6f
cw_wsel0 WSEL0 VSS 6f
cw_wsel1 WSEL1 VSS 6f
cw_wsel2 WSEL2 VSS 6f
cw_wsel3 WSEL3 VSS 6f
cw_rdl RDL VSS 3.5f
cw_rdlb RDLB VSS 3.5f
.ends vantram
