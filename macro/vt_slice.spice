* vt_slice: bit 0's read slice, the replica detector and the 2x2 tile of rows 0 and 1
.subckt vt_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 RBL
+ RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_B DL DLB SAE OUT OUTB DET VVDD VDD VSS

* bitline precharge
xpre0 PRE_B BL0 BLB0 VVDD VDD vt_precharge
xpre1 PRE_B BL1 BLB1 VVDD VDD vt_precharge
xpre2 PRE_B BL2 BLB2 VVDD VDD vt_precharge
xpre3 PRE_B BL3 BLB3 VVDD VDD vt_precharge

* mux and sense
xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RSEL_B0 RSEL_B1 RSEL_B2 RSEL_B3 WSEL0 WSEL1 WSEL2 WSEL3
+ PRE_B DL DLB VVDD VDD VSS vt_colmux
xsa DL DLB SAE OUT OUTB VVDD VDD VSS vt_sa

* replica detector
xdet RBL PRE_B DET VVDD VDD VSS vt_detector

* tile
xc00 BL0 BLB0 WL0 VDD VSS vt_bitcell
xc01 BL1 BLB1 WL0 VDD VSS vt_bitcell
xc10 BL0 BLB0 WL1 VDD VSS vt_bitcell
xc11 BL1 BLB1 WL1 VDD VSS vt_bitcell
.ends vt_slice
