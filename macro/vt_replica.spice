* vt_replica: the replica column, 8 cells reading 0 onto RBL and the rest holding 1 on RBL,
* and the replica word line's wire
* written by scripts/gen_macro.py; do not edit
.subckt vt_replica RBL RWL VDD VSS

xr0 RBL RWL VDD VSS vt_rbitcell
xr1 RBL RWL VDD VSS vt_rbitcell
xr2 RBL RWL VDD VSS vt_rbitcell
xr3 RBL RWL VDD VSS vt_rbitcell
xr4 RBL RWL VDD VSS vt_rbitcell
xr5 RBL RWL VDD VSS vt_rbitcell
xr6 RBL RWL VDD VSS vt_rbitcell
xr7 RBL RWL VDD VSS vt_rbitcell
xr8 RBL RWL VDD VSS vt_rbitcell_off
xr9 RBL RWL VDD VSS vt_rbitcell_off
xr10 RBL RWL VDD VSS vt_rbitcell_off
xr11 RBL RWL VDD VSS vt_rbitcell_off
xr12 RBL RWL VDD VSS vt_rbitcell_off
xr13 RBL RWL VDD VSS vt_rbitcell_off
xr14 RBL RWL VDD VSS vt_rbitcell_off
xr15 RBL RWL VDD VSS vt_rbitcell_off

cw_rwl RWL VSS 8f
.ends vt_replica
