# the latch, the isolation cell, the GCLK driver and the sleep drivers stay as instantiated in the RTL
set_dont_touch [get_cells {awake_q awake_qn idle_isolation gclk_driver clamp_driver iso_driver prst_driver}]
