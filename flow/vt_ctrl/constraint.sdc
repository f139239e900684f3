current_design vt_ctrl

set period 20.0

# clocks
create_clock -name clk -period $period -waveform {0 10} [get_ports CLK]

# IDLE rises 2.69 to 2.71 ns after GCLK at ff_085C_1v98 and about 5.3 ns after it at ss_m20C_1v62
# (timer bench), and acknowledge must then take the request toggled by that GCLK edge. IDLE follows
# GCLK, whose delay through the gate an ideal waveform does not carry, so the idle clock rises 2.5 ns
# after CLK and the path into it is held to 2.5 ns from request's own clock pin.
create_clock -name idle -period $period -waveform {2.5 12.5} [get_ports IDLE]
set_max_delay 2.5 -ignore_clock_latency -from [get_cells request*] -to [get_clocks idle]

# The gated clock is defined once the tree is built, on the output of the gate's last stage (the kept
# gclk_driver), and -combinational keeps its latency off the enable flop's clock-to-Q path.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name gclk -combinational -source [get_ports CLK] -master_clock clk \
      [get_pins gclk_driver/X]

  # CLK_GRANT rises 0.10 to 0.33 ns after CLK (arbiter at ff 85 C and ss -20 C) and falls as long
  # after CLK falls, and it forms GCLK's rising edge. It becomes a clock only now, because a tree
  # built on it would delay that edge, and it stops at the gate, where gclk takes over.
  create_clock -name grant -period $period -waveform {0 10} [get_ports CLK_GRANT]
  set_clock_latency -source -early 0.10 [get_clocks grant]
  set_clock_latency -source -late 0.33 [get_clocks grant]
  set_sense -type clock -stop_propagation -clocks [get_clocks grant] [get_pins gclk_driver/A]
  set_propagated_clock [all_clocks]
}

# pins, driven by buf_2 as in the benches and loaded by the macro's gates and wires, rounded up
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK CLK_GRANT IDLE SLEEP STOP_GRANT VGOOD RGOOD}]
set_load 0.05 [get_ports GCLK]
set_load 0.10 [get_ports CLAMP]
set_load 0.05 [get_ports {ISO PRST}]
set_load 0.01 [get_ports {READY HDR_OFF}]

# READY is read at the rising edge after the falling edge that set it
set_output_delay -clock clk 4.0 [get_ports READY]

# 5% on every cell and wire delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# exceptions

# The awake latch is two cross-coupled NOR gates. Its loop is opened at the feedback from awake into
# awake_qn. Every path through awake is false (below), so where a timer cuts the loop changes no check.
set_disable_timing -from B -to Y [get_cells awake_qn]

# SLEEP, STOP_GRANT, VGOOD and RGOOD may change at any time. The enable flop takes SLEEP on the falling
# edge and has half a period to resolve, SLEEP reaches READY and HDR_OFF directly by design, STOP_GRANT
# only clears the enable and joins the latch's reset, and VGOOD and RGOOD reach only the latch.
set_false_path -from [get_ports {SLEEP STOP_GRANT VGOOD RGOOD}]

# awake is the reset of all three flops. It rises only from the asynchronous inputs (SLEEP low with
# VGOOD and RGOOD high), so no clocked path can end a reset, and the clocked paths into the latch
# (the enable, the busy record and done) can only clear it, which needs no timing. The sleep outputs it
# drives (CLAMP, ISO, PRST, HDR_OFF) follow the sequence, not a clock.
set_false_path -through [get_pins awake_q/Y]
