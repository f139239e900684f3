`timescale 1ns / 1ps

// Only the controller's Icarus testbench reads this model. Undecided pairs go to the clock and the
// stop in turn, starting with the side that FIRST_PICK names (0 clock, 1 stop), so a run repeats.
module vt_arbiter #(
    parameter real GRANT_DELAY = 0.33,
    parameter real RELEASE_DELAY = 0.25,
    parameter real WINDOW = 0.05,
    parameter real RESOLVE_TIME = 1.5,
    parameter int FIRST_PICK = 0
) (
    input  wire CLK,
    input  wire STOP,
    output reg  CLK_GRANT,
    output reg  STOP_GRANT
);

  localparam int CLOCK_SIDE = 0;
  localparam int STOP_SIDE = 1;
  localparam int FREE = 2;
  localparam int UNDECIDED = 3;

  int owner = FREE;
  real won_at = 0.0;
  int ticket = 0;
  int ties = 0;
  int decisions[2];
  bit requested[2];
  logic clock_was = 1'bx;
  logic stop_was = 1'bx;

  initial begin
    CLK_GRANT  = 1'bx;
    STOP_GRANT = 1'bx;
    if (!(WINDOW < GRANT_DELAY && RELEASE_DELAY < GRANT_DELAY && GRANT_DELAY < RESOLVE_TIME))
      $fatal(1, "vt_arbiter: WINDOW and RELEASE_DELAY must be below GRANT_DELAY, and that below RESOLVE_TIME");
  end

  function automatic void drive(input int side, input logic level);
    if (side == CLOCK_SIDE) CLK_GRANT = level;
    else STOP_GRANT = level;
  endfunction

  // Delayed events are nonblocking assignments of a ticket, each with its own value, because Icarus 13
  // loses a forked thread's copy of its task's arguments once the task returns. A grant shows, and a
  // decision is taken, only if the mutex has not changed hands since the ticket was issued.
  int clock_show = 0;
  int stop_show = 0;
  int decision = 0;

  task automatic show(input int side, input real delay);
    ticket++;
    if (side == CLOCK_SIDE) clock_show <= #(delay) ticket;
    else stop_show <= #(delay) ticket;
  endtask

  always @(clock_show) if (clock_show == ticket && owner == CLOCK_SIDE) CLK_GRANT = 1'b1;
  always @(stop_show) if (stop_show == ticket && owner == STOP_SIDE) STOP_GRANT = 1'b1;

  task automatic withdraw(input int side);
    if (side == CLOCK_SIDE) CLK_GRANT <= #(RELEASE_DELAY) 1'b0;
    else STOP_GRANT <= #(RELEASE_DELAY) 1'b0;
  endtask

  task automatic decide();
    ticket++;
    decision <= #(RESOLVE_TIME) ticket;
  endtask

  always @(decision)
    if (decision == ticket && owner == UNDECIDED) begin
      owner = ((decisions[0] + decisions[1] + FIRST_PICK) % 2 == 0) ? CLOCK_SIDE : STOP_SIDE;
      decisions[owner]++;
      drive(owner, 1'b1);
    end

  task automatic claim(input int side);
    requested[side] = 1;
    if (owner == FREE) begin
      owner  = side;
      won_at = $realtime;
      show(side, GRANT_DELAY);
    end else if (owner == 1 - side && $realtime - won_at < WINDOW) begin
      owner  = UNDECIDED;
      won_at = $realtime;
      ties++;
      decide();
    end
  endtask

  // the other side, if it is waiting, takes the mutex as this one lets go
  task automatic let_go(input int side);
    requested[side] = 0;
    if (owner == side || owner == UNDECIDED) begin
      if (owner == side) withdraw(side);
      ticket++;
      owner = FREE;
      if (requested[1-side]) begin
        owner  = 1 - side;
        won_at = $realtime;
        show(1 - side, GRANT_DELAY);
      end
    end
  endtask

  // Icarus 13 reports a concatenation as unknown whatever its bits, so each bit is tested alone
  always @(CLK, STOP) begin
    if ($isunknown(CLK) || $isunknown(STOP)) begin
      ticket++;
      owner = FREE;
      requested[0] = 0;
      requested[1] = 0;
      CLK_GRANT = 1'bx;
      STOP_GRANT = 1'bx;
    end else begin
      if ($isunknown(clock_was) || $isunknown(stop_was)) begin
        CLK_GRANT  = 1'b0;
        STOP_GRANT = 1'b0;
      end

      // falls before rises, so that a simultaneous rise finds the mutex free
      if (clock_was === 1'b1 && CLK === 1'b0) let_go(CLOCK_SIDE);
      if (stop_was === 1'b1 && STOP === 1'b0) let_go(STOP_SIDE);
      if (clock_was !== 1'b1 && CLK === 1'b1) claim(CLOCK_SIDE);
      if (stop_was !== 1'b1 && STOP === 1'b1) claim(STOP_SIDE);
    end
    clock_was = CLK;
    stop_was  = STOP;
  end

endmodule
