`timescale 1ns / 1ps

module vt_ctrl (
    input  logic CLK,
    input  logic SLEEP,
    input  logic VGOOD,
    input  logic RGOOD,
    input  logic IDLE,
    output logic GCLK,
    output logic READY,
    output logic HDR_OFF,
    output logic CLAMP,
    output logic ISO,
    output logic PRST
);

  logic awake, awake_n, wake_set, wake_clear;
  logic enable, gate_clock, request, acknowledge, busy, idle_iso;

  // IDLE comes from the gated rail, so it enters through an isolation cell
  // that reads 1 while ISO is high, whatever VVDD does
  sky130_fd_sc_hd__lpflow_inputiso1p_1 idle_isolation (
      .A(IDLE),
      .SLEEP(ISO),
      .X(idle_iso)
  );

  // awake latch, reset dominant
  assign wake_set   = ~SLEEP & VGOOD & RGOOD;
  assign wake_clear = ~VGOOD | (SLEEP & ~enable & ~busy);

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

  // clock gate: the enable moves only while CLK is low, so every pulse is whole
  always_ff @(negedge CLK or negedge awake)
    if (!awake) enable <= 1'b0;
    else enable <= ~SLEEP;

  assign gate_clock = CLK & enable;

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
