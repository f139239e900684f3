vantram bitcell leakage and read current
.include cells/vt_bitcell.spice

* hold: word line low, bitlines at VSS as in sleep, which leaves both pass gates and one pull-up leaking
vhold vddh 0 {vdd}
xhold blh blbh 0 vddh 0 vt_bitcell
vblh blh 0 0
vblbh blbh 0 0

* read: word line up, Q at 0 pulls BL down from a held rail
vread vddr 0 {vdd}
xread blr blbr wlr vddr 0 vt_bitcell
vblr blr 0 {vdd}
vblbr blbr 0 {vdd}
vwl wlr0 0 pwl(0 0 1n 0 1.1n {vdd})
rwl wlr0 wlr 1

.ic v(xhold.q)={vdd} v(xhold.qb)=0 v(xread.q)=0 v(xread.qb)={vdd}
.tran 10p 20n uic
.meas tran i_supply find i(vhold) at=19n
.meas tran i_bl find i(vblh) at=19n
.meas tran i_blb find i(vblbh) at=19n
.meas tran i_read find i(vblr) at=3n
.meas tran i_leak_na param='(-i_supply - i_bl - i_blb) * 1e9'
.meas tran i_read_ua param='-i_read * 1e6'
.end
