`timescale 1ns / 1ps

module vt_ctrl (
    input  logic CLK,
    input  logic SLEEP,
    input  logic VGOOD,
    input  logic RGOOD,
    input  logic IDLE,
    input  logic CLK_GRANT,
    input  logic STOP_GRANT,
    output logic GCLK,
    output logic READY,
    output logic HDR_OFF,
    output logic CLAMP,
    output logic ISO,
    output logic PRST
);

  logic awake, awake_n, wake_set, wake_clear;
  logic enable, enable_clear_n, gate_clock, request, acknowledge, busy, idle_iso;
  logic done, decided;

  // IDLE comes from the gated rail, so it enters through an isolation cell
  // that reads 1 while ISO is high, whatever VVDD does
  sky130_fd_sc_hd__lpflow_inputiso1p_1 idle_isolation (
      .A(IDLE),
      .SLEEP(ISO),
      .X(idle_iso)
  );

  // Entry waits until the arbiter has decided and no access is in flight. The
  // stop may have won; or the clock holds the grant with no access behind it;
  // or the access of the grant now held is over, as when the clock stops high.
  assign decided = STOP_GRANT | (CLK_GRANT & ~enable) | done;

  // awake latch, reset dominant
  assign wake_set   = ~SLEEP & VGOOD & RGOOD;
  assign wake_clear = ~VGOOD | (SLEEP & decided & ~busy);

  // The latch is two kept NOR gates, because a synthesised latch would see
  // its data and gate change together when wake_clear falls.
  sky130_fd_sc_hd__nor2_1 awake_q (
      .A(wake_clear),
      .B(awake_n),
      .Y(awake)
  );
  sky130_fd_sc_hd__nor2_1 awake_qn (
      .A(wake_set),
      .B(awake),
      .Y(awake_n)
  );

  // clock gate: a pulse needs the arbiter's grant, so an edge that meets SLEEP
  // rising passes whole or not at all. The enable sets only while CLK is low, and
  // the stop's grant clears it, so that a grant that comes late, after a short
  // stop, finds it clear. CLK in the gate keeps the enable's rise at a falling
  // edge from meeting a grant that has not yet fallen.
  assign enable_clear_n = awake & ~STOP_GRANT;

  always_ff @(negedge CLK or negedge enable_clear_n)
    if (!enable_clear_n) enable <= 1'b0;
    else enable <= ~SLEEP;

  assign gate_clock = CLK & CLK_GRANT & enable;

  // GCLK loads eleven registers and the timer on the gated rail
  sky130_fd_sc_hd__clkbuf_4 gclk_driver (
      .A(gate_clock),
      .X(GCLK)
  );
  assign READY = enable & ~SLEEP;

  // busy record: one toggle per GCLK pulse, answered when IDLE rises again
  always_ff @(posedge GCLK or negedge awake)
    if (!awake) request <= 1'b0;
    else request <= ~request;

  always_ff @(posedge idle_iso or negedge awake)
    if (!awake) acknowledge <= 1'b0;
    else acknowledge <= request;

  assign busy = request ^ acknowledge;

  // the access of the clock grant now held has ended
  always_ff @(posedge idle_iso or negedge CLK_GRANT)
    if (!CLK_GRANT) done <= 1'b0;
    else done <= CLK_GRANT;

  // sleep outputs, one driver each: CLAMP loads 17 clamps, PRST the timer and
  // the output latches, ISO the Q drivers and the IDLE isolation
  sky130_fd_sc_hd__inv_2 clamp_driver (
      .A(awake),
      .Y(CLAMP)
  );
  sky130_fd_sc_hd__inv_2 iso_driver (
      .A(awake),
      .Y(ISO)
  );
  sky130_fd_sc_hd__inv_2 prst_driver (
      .A(awake),
      .Y(PRST)
  );

  assign HDR_OFF = SLEEP & ~awake;

endmodule
