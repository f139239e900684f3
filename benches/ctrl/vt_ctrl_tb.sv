`timescale 1ns / 1ps

module vt_ctrl_case #(
    parameter int SCENARIO = 0
) (
    output int  failures,
    output int  unknowns,
    output int  pulses,
    output int  trials,
    output int  entries,
    output int  wakes,
    output int  ended_pulses,
    output real shortest_pulse,
    output real longest_entry,
    output real longest_wake,
    output bit  done
);

  // Outputs are compared this long after any change, so that the netlist's
  // flops (1 ps each) have settled. No stimulus comes closer than 5 ps to an edge.
  localparam real SETTLE = 0.003;
  localparam real CHECK_START = 5.0;
  localparam int PRINT_LIMIT = 50;

  // SLEEP held high this long must have completed entry by then
  localparam real ENTRY_BOUND = 20.0;
  localparam real WAKE_BOUND = 5.0;

  // arbiter figures: slow (ss cold), fast (ff hot), and slow with long decisions
  localparam int ARBITER = (SCENARIO == 17 || SCENARIO == 18) ? 1 :
                           (SCENARIO == 19) ? 2 : (SCENARIO == 20) ? 3 : 0;
  localparam real GRANT_DELAY = ARBITER == 1 ? 0.10 : 0.33;
  localparam real RELEASE_DELAY = ARBITER == 1 ? 0.08 : 0.25;
  localparam real WINDOW = ARBITER == 1 ? 0.02 : 0.05;
  localparam real RESOLVE_TIME = ARBITER == 1 ? 0.3 : ARBITER == 2 ? 6.0 : ARBITER == 3 ? 12.0 : 1.5;
  localparam int FIRST_PICK = (SCENARIO == 16 || SCENARIO == 18 || SCENARIO == 22) ? 1 : 0;

  logic CLK, SLEEP;
  wire VGOOD, RGOOD, IDLE, CLK_GRANT, STOP_GRANT;
  wire GCLK, READY, HDR_OFF, CLAMP, ISO, PRST;

  vt_arbiter #(
      .GRANT_DELAY(GRANT_DELAY),
      .RELEASE_DELAY(RELEASE_DELAY),
      .WINDOW(WINDOW),
      .RESOLVE_TIME(RESOLVE_TIME),
      .FIRST_PICK(FIRST_PICK)
  ) arbiter (
      .CLK(CLK),
      .STOP(SLEEP),
      .CLK_GRANT(CLK_GRANT),
      .STOP_GRANT(STOP_GRANT)
  );

  vt_ctrl dut (
      .CLK(CLK),
      .SLEEP(SLEEP),
      .VGOOD(VGOOD),
      .RGOOD(RGOOD),
      .IDLE(IDLE),
      .CLK_GRANT(CLK_GRANT),
      .STOP_GRANT(STOP_GRANT),
      .GCLK(GCLK),
      .READY(READY),
      .HDR_OFF(HDR_OFF),
      .CLAMP(CLAMP),
      .ISO(ISO),
      .PRST(PRST)
  );

  bit checking = 0;
  int printed_unknowns = 0;

  function automatic string case_name();
    case (SCENARIO)
      0: return "powerup_sleep_low";
      1: return "powerup_sleep_high";
      2: return "powerup_sleep_low_clock_low";
      3: return "powerup_flop_at_1_sleep_low";
      4: return "powerup_flop_at_1_sleep_low_clock_high";
      5: return "powerup_flop_at_1_sleep_high";
      6: return "powerup_flop_at_1_sleep_high_clock_high";
      7: return "sleep_sweep";
      8: return "stopped_clock";
      9: return "idle_lag";
      10: return "vgood_drop";
      11: return "sleep_pulse";
      12: return "stopped_low_before_sleep";
      13: return "stopped_high_before_sleep";
      14: return "restart_in_wake";
      15: return "edge_sweep";
      16: return "edge_sweep_stop_first";
      17: return "edge_sweep_fast";
      18: return "edge_sweep_fast_stop_first";
      19: return "edge_sweep_resolve_6ns";
      20: return "edge_sweep_resolve_12ns";
      21: return "restart_sweep";
      22: return "restart_sweep_stop_first";
      default: return "unknown_case";
    endcase
  endfunction

  function automatic string output_name(input int index);
    case (index)
      5: return "GCLK";
      4: return "READY";
      3: return "HDR_OFF";
      2: return "CLAMP";
      1: return "ISO";
      default: return "PRST";
    endcase
  endfunction

  function automatic void fail(input string what);
    failures++;
    $display("%10.3f ns  %0s  %0s", $realtime, case_name(), what);
  endfunction

  // clock: halts at the next edge once clock_run clears, and resumes with that edge
  real period = 20.0;
  real high_time = 10.0;
  bit clock_run = 0;

  always begin
    wait (clock_run);
    CLK = 1'b1;
    #(high_time);
    wait (clock_run);
    CLK = 1'b0;
    #(period - high_time);
  end

  // gated rail and its monitors
  bit powered = 0;
  bit supply = 0;
  bit brownout = 0;
  wire header_on = supply && HDR_OFF === 1'b0;
  wire #(2.0, 3.0) rail = header_on;
  wire #(1.5, 0.0) bitline_ready = rail;
  logic idle_macro = 1'b1;
  logic replica_low = 1'b0;

  assign VGOOD = powered ? rail === 1'b1 && !brownout : 1'bx;
  assign RGOOD = powered ? bitline_ready === 1'b1 && !replica_low : 1'bx;
  assign IDLE = rail === 1'b1 ? idle_macro : 1'bx;

  // access: IDLE and the replica bitline fall after idle_lag, and both are
  // restored after restore
  real idle_lag = 1.0;
  real restore = 5.0;

  always @(posedge GCLK)
    if (rail === 1'b1) begin
      idle_macro  <= #(idle_lag) 1'b0;
      replica_low <= #(idle_lag) 1'b1;
      idle_macro  <= #(restore) 1'b1;
      replica_low <= #(restore) 1'b0;
    end

  // reference sequences
  bit ref_awake = 0;
  bit ref_open = 0;
  bit ref_busy = 0;
  bit ref_idle_fell = 0;
  bit ref_gclk = 0;
  bit ref_done = 0;
  wire ref_ready = ref_open && SLEEP === 1'b0;
  wire ref_hdr_off = SLEEP === 1'b1 && !ref_awake;
  wire ref_held = !ref_awake;
  wire ref_decided = STOP_GRANT === 1'b1 || CLK_GRANT === 1'b1 && (!ref_open || ref_done);

  function automatic void ref_to_sleep();
    ref_awake = 0;
    ref_open  = 0;
    ref_busy  = 0;
    ref_gclk  = 0;
  endfunction

  always @(SLEEP, VGOOD, RGOOD, ref_decided, ref_busy)
    if (VGOOD !== 1'b1) ref_to_sleep();
    else if (SLEEP === 1'b1 && ref_decided && !ref_busy) ref_to_sleep();
    else if (SLEEP === 1'b0 && RGOOD === 1'b1) ref_awake = 1;

  always @(negedge CLK) begin
    ref_gclk = 0;
    ref_open = ref_awake && SLEEP === 1'b0 && STOP_GRANT !== 1'b1;
  end

  always @(posedge STOP_GRANT) ref_open = 0;

  always @(posedge CLK_GRANT)
    if (ref_open && CLK === 1'b1) begin
      ref_gclk = 1;
      ref_busy = 1;
      ref_idle_fell = 0;
    end

  always @(negedge CLK_GRANT) ref_done = 0;

  always @(IDLE)
    if (ref_busy) begin
      if (IDLE === 1'b0) ref_idle_fell = 1;
      else if (IDLE === 1'b1 && ref_idle_fell) begin
        ref_done = CLK_GRANT === 1'b1;
        ref_busy = 0;
      end
    end

  // comparison with the reference, one mismatch counted per departure
  wire [5:0] actual = {GCLK, READY, HDR_OFF, CLAMP, ISO, PRST};
  wire [5:0] expected = {ref_gclk, ref_ready, ref_hdr_off, ref_held, ref_held, ref_held};

  for (genvar index = 0; index < 6; index++) begin : watch
    bit wrong = 0;
    always @(actual[index], expected[index], checking) begin
      #(SETTLE);
      if (checking && actual[index] !== expected[index]) begin
        if (!wrong)
          fail($sformatf("%0s is %b, reference %b", output_name(index), actual[index],
                         expected[index]));
        wrong = 1;
      end else wrong = 0;
    end
  end

  always @(CLK_GRANT, STOP_GRANT)
    if (checking && CLK_GRANT === 1'b1 && STOP_GRANT === 1'b1) fail("the arbiter grants both");

  // each rising edge of CLK: an access only where READY was high at the edge,
  // unless SLEEP rose within the arbiter's window of the edge
  real clock_rise = -1.0;
  real clock_fall = -1.0;
  real sleep_rise = -1.0e9;
  real sleep_fall = -1.0e9;
  logic ready_at_edge = 1'bx;
  bit edge_checked = 0;
  bit edge_met = 0;
  bit edge_pulse = 0;
  bit edge_cut = 0;

  always @(posedge CLK) begin
    clock_rise = $realtime;
    ready_at_edge = READY;
    edge_checked = checking;
    edge_met = SLEEP === 1'b1 && $realtime - sleep_rise < WINDOW;
    edge_pulse = 0;
    edge_cut = VGOOD !== 1'b1;
  end

  always @(posedge SLEEP) begin
    sleep_rise = $realtime;
    if (CLK === 1'b1 && $realtime - clock_rise < WINDOW) edge_met = 1;
  end

  always @(negedge SLEEP) sleep_fall = $realtime;

  always @(negedge CLK) begin
    clock_fall = $realtime;
    if (checking && edge_checked && !edge_met) begin
      if (ready_at_edge === 1'b0 && edge_pulse)
        fail("GCLK pulse after a rising edge of CLK with READY low");
      if (ready_at_edge === 1'b1 && !edge_pulse && !edge_cut)
        fail("no GCLK pulse after a rising edge of CLK with READY high");
    end
  end

  // whole GCLK pulses: from the clock's grant to the fall of CLK, or ended
  // only once the access has completed
  real grant_rise = -1.0;
  real gclk_rise = -1.0;
  real access_end = -1.0;
  bit pulse_cut = 0;

  always @(posedge CLK_GRANT) grant_rise = $realtime;
  always @(posedge idle_macro) access_end = $realtime;

  always @(negedge VGOOD) begin
    pulse_cut = 1;
    if (CLK === 1'b1) edge_cut = 1;
  end

  always @(posedge GCLK) begin
    gclk_rise = $realtime;
    pulse_cut = VGOOD !== 1'b1;
    if (CLK === 1'b1) edge_pulse = 1;
    if (checking) begin
      pulses++;
      if (CLK !== 1'b1 || CLK_GRANT !== 1'b1 || $realtime - grant_rise > SETTLE)
        fail("GCLK rises apart from the clock's grant");
    end
  end

  always @(negedge GCLK)
    if (checking && !pulse_cut) begin
      if ($realtime - clock_fall <= SETTLE && clock_fall >= gclk_rise) begin
        if ($realtime - gclk_rise < shortest_pulse) shortest_pulse = $realtime - gclk_rise;
      end else if (access_end > gclk_rise) ended_pulses++;
      else
        fail($sformatf("GCLK pulse of %0.3f ns ends before CLK falls and before its access ends",
                       $realtime - gclk_rise));
    end

  // entry within ENTRY_BOUND while SLEEP stays high, and wake within WAKE_BOUND
  int entry_serial = 0;
  int wake_serial = 0;
  real hdr_rise = -1.0;
  real clamp_fall = -1.0;
  real brownout_end = -1.0;

  always @(posedge HDR_OFF) hdr_rise = $realtime;
  always @(negedge CLAMP) clamp_fall = $realtime;
  always @(negedge brownout) brownout_end = $realtime;

  task automatic entry_watch(input int serial, input real start);
    #(ENTRY_BOUND);
    if (checking && serial == entry_serial &&
        (sleep_fall < start || sleep_fall >= start + ENTRY_BOUND - SETTLE)) begin
      if (hdr_rise < start) fail("HDR_OFF has not risen 20 ns after SLEEP");
      else if (hdr_rise - start > longest_entry) longest_entry = hdr_rise - start;
    end
  endtask

  task automatic wake_watch(input int serial, input real start);
    #(WAKE_BOUND);
    if (checking && serial == wake_serial && sleep_rise < start && supply && !brownout &&
        brownout_end < start) begin
      if (CLAMP !== 1'b0) fail($sformatf("CLAMP is %b %0.1f ns after SLEEP fell", CLAMP, WAKE_BOUND));
      else if (clamp_fall - start > longest_wake) longest_wake = clamp_fall - start;
    end
  endtask

  always @(posedge SLEEP)
    if (checking) begin
      entry_serial++;
      fork
        entry_watch(entry_serial, $realtime);
      join_none
    end

  always @(negedge SLEEP)
    if (checking && SLEEP === 1'b0) begin
      wake_serial++;
      fork
        wake_watch(wake_serial, $realtime);
      join_none
    end

  always @(posedge CLAMP) if (checking) entries++;
  always @(negedge CLAMP) if (checking) wakes++;

  // unknown outputs, sampled each nanosecond between edges
  initial begin
    shortest_pulse = 1.0e9;
    longest_entry = 0.0;
    longest_wake = 0.0;
    #0.5;
    forever begin
      if (checking)
        for (int index = 0; index < 6; index++)
          if ($isunknown(actual[index])) begin
            unknowns++;
            if (printed_unknowns < PRINT_LIMIT)
              $display("%10.3f ns  %0s  %0s unknown", $realtime, case_name(), output_name(index));
            else if (printed_unknowns == PRINT_LIMIT)
              $display("%10.3f ns  %0s  further unknown samples counted, not printed", $realtime,
                       case_name());
            printed_unknowns++;
          end
      #1.0;
    end
  end

  // Synthesis renames or removes the flops, so the netlist is checked at its
  // kept latch alone.
  function automatic bit start_unknown(input bit flop_at_1);
    start_unknown = $isunknown(dut.awake) && $isunknown(dut.awake_n);
`ifndef NETLIST
    start_unknown = start_unknown && $isunknown(dut.acknowledge) && $isunknown(dut.done) &&
        (flop_at_1 || $isunknown(dut.enable) && $isunknown(dut.request));
`endif
  endfunction

  // stimulus
  task automatic power_up(input logic sleep_level, input bit clock_on, input bit park_high,
                          input bit flop_at_1);
`ifndef NETLIST
    if (flop_at_1) begin
      force dut.enable = 1'b1;
      force dut.request = 1'b1;
    end
`endif
    #0.5;
    if (!start_unknown(flop_at_1)) fail("the controller's state is not unknown at the start");
`ifndef NETLIST
    if (flop_at_1) begin
      release dut.enable;
      release dut.request;
    end
`endif

    // inputs defined with the rail down, so VGOOD is low; the supply comes up later
    #0.5;
    powered = 1;
    SLEEP = sleep_level;
    CLK = park_high;
    #2.0;
    clock_run = clock_on;
    #(CHECK_START - 3.0);
    checking = 1;
    #35.0;
    supply = 1;
  endtask

  task automatic at_phase(input real phase);
    @(posedge CLK);
    #(phase);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // SLEEP rises this long after the clock stops, and the clock restarts this
  // long after SLEEP rises
  function automatic real stop_delay(input int index);
    case (index)
      0: return 0.005;
      1: return 0.02;
      2: return 0.05;
      3: return 0.1;
      4: return 0.3;
      5: return 1.0;
      6: return 2.0;
      7: return 5.0;
      8: return 10.0;
      9: return 20.0;
      10: return 40.0;
      default: return 60.0;
    endcase
  endfunction

  function automatic real restart_delay(input int index);
    case (index)
      0: return 0.005;
      1: return 1.0;
      2: return 3.0;
      3: return 10.0;
      default: return 100.0;
    endcase
  endfunction

  task automatic powerup_case(input logic sleep_level, input bit clock_on, input bit park_high,
                              input bit flop_at_1);
    power_up(sleep_level, clock_on, park_high, flop_at_1);
    #110.0;
    clock_run = 1;
    #150.0;
    if (sleep_level) begin
      at_phase(7.3);
      SLEEP = 0;
    end
    cycles(10);
    at_phase(4.1);
    SLEEP = 1;
    cycles(5);
    trials = 1;
  endtask

  task automatic sleep_sweep();
    real phase;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int step = 0; step < 2000; step++) begin
      phase = 0.005 + 0.010 * step;
      at_phase(phase);
      SLEEP = 1;
      cycles(3);
      at_phase(phase);
      SLEEP = 0;
      cycles(4);
      trials++;
    end
  endtask

  // The clock stops only after it has fallen once with SLEEP high.
  task automatic stopped_clock();
    real phase;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int park_high = 0; park_high < 2; park_high++)
      for (int slow = 0; slow < 2; slow++)
        for (int step = 0; step < 20; step++) begin
          phase = 0.25 + step;
          restore = slow ? 12.0 : 5.0;
          at_phase(phase);
          SLEEP = 1;
          @(negedge CLK);
          if (park_high) @(posedge CLK);
          clock_run = 0;
          #100.0;
          SLEEP = 0;
          #60.0;
          clock_run = 1;
          cycles(4);
          trials++;
        end
  endtask

  // IDLE lag, restore and clock period of each setting
  task automatic idle_setting(input int setting);
    case (setting)
      0: begin idle_lag = 1.0; restore = 5.0; period = 20.0; end
      1: begin idle_lag = 1.0; restore = 12.0; period = 20.0; end
      2: begin idle_lag = 1.0; restore = 18.0; period = 20.0; end
      3: begin idle_lag = 0.3; restore = 11.0; period = 20.0; end
      4: begin idle_lag = 4.0; restore = 16.0; period = 20.0; end
      default: begin idle_lag = 1.0; restore = 6.0; period = 8.0; end
    endcase
    high_time = period / 2.0;
  endtask

  task automatic idle_lag_case();
    real phase;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int setting = 0; setting < 6; setting++) begin
      @(negedge CLK);
      idle_setting(setting);
      cycles(2);
      for (int step = 0; step < 40; step++) begin
        phase = (0.25 + step * 0.5) * period / 20.0;
        at_phase(phase);
        SLEEP = 1;
        cycles(3);
        at_phase(phase);
        SLEEP = 0;
        cycles(6);
        trials++;
      end
    end
  endtask

  task automatic vgood_drop();
    real phase;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int entering = 0; entering < 2; entering++)
      for (int length = 0; length < 2; length++)
        for (int step = 0; step < 40; step++) begin
          phase = 0.25 + step * 0.5;
          at_phase(phase);
          if (entering) begin
            SLEEP = 1;
            #0.1;
          end
          brownout = 1;
          #(length ? 25.0 : 1.5);
          brownout = 0;
          cycles(3);
          SLEEP = 0;
          cycles(4);
          trials++;
        end
  endtask

  // SLEEP pulses high while awake, then low while asleep, which starts a wake
  // that it may abort. High pulses under 20 ns break the SLEEP pin's rule and
  // are kept for the logic alone.
  task automatic sleep_pulse();
    real widths[7];
    widths[0] = 0.3;
    widths[1] = 1.7;
    widths[2] = 3.2;
    widths[3] = 6.0;
    widths[4] = 11.0;
    widths[5] = 20.0;
    widths[6] = 24.0;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int asleep = 0; asleep < 2; asleep++)
      for (int width = 0; width < 7; width++)
        for (int step = 0; step < 20; step++) begin
          SLEEP = asleep;
          cycles(3);
          at_phase(0.25 + step);
          SLEEP = !asleep;
          #(widths[width]);
          SLEEP = asleep;
          cycles(4);
          trials++;
        end
    SLEEP = 0;
    cycles(4);
  endtask

  // the clock stops low after an access, SLEEP rises, and the clock restarts
  // during entry or in sleep
  task automatic stopped_low_before_sleep();
    power_up(0, 1, 0, 0);
    #100.0;
    for (int slow = 0; slow < 2; slow++)
      for (int delay = 0; delay < 12; delay++)
        for (int restart = 0; restart < 5; restart++) begin
          restore = slow ? 12.0 : 5.0;
          cycles(2);
          @(negedge CLK);
          clock_run = 0;
          #(stop_delay(delay));
          SLEEP = 1;
          #(restart_delay(restart));
          clock_run = 1;
          #40.0;
          cycles(2);
          at_phase(3.3);
          SLEEP = 0;
          cycles(4);
          trials++;
        end
  endtask

  // The clock stops high after an edge that started an access (restore 12 or
  // 5 ns) or after an edge with READY low, just after a wake with the clock
  // stopped. SLEEP rises, and the clock restarts with a falling edge.
  task automatic stopped_high_before_sleep();
    power_up(0, 1, 0, 0);
    #100.0;
    for (int behind = 0; behind < 3; behind++)
      for (int delay = 0; delay < 12; delay++)
        for (int restart = 0; restart < 5; restart++) begin
          restore = behind == 0 ? 12.0 : 5.0;
          cycles(2);
          if (behind == 2) begin
            @(negedge CLK);
            clock_run = 0;
            #1.0;
            SLEEP = 1;
            #40.0;
            SLEEP = 0;
            #20.0;
            clock_run = 1;
          end
          @(posedge CLK);
          clock_run = 0;
          #(stop_delay(delay));
          SLEEP = 1;
          #(restart_delay(restart));
          clock_run = 1;
          #40.0;
          cycles(2);
          at_phase(3.3);
          SLEEP = 0;
          cycles(4);
          trials++;
        end
  endtask

  // asleep with the clock stopped low or high; the clock restarts at steps
  // across the stop grant's release and the wake
  task automatic restart_in_wake();
    real offsets[8];
    real offset;
    offsets[0] = 1.5;
    offsets[1] = 2.0;
    offsets[2] = 3.0;
    offsets[3] = 3.5;
    offsets[4] = 4.0;
    offsets[5] = 5.0;
    offsets[6] = 10.0;
    offsets[7] = 20.0;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int park_high = 0; park_high < 2; park_high++)
      for (int step = 0; step < 109; step++) begin
        offset = step < 101 ? 0.005 + 0.010 * step : offsets[step-101];
        cycles(2);
        if (park_high) @(posedge CLK);
        else @(negedge CLK);
        clock_run = 0;
        #1.0;
        SLEEP = 1;
        #40.0;
        SLEEP = 0;
        #(offset);
        clock_run = 1;
        cycles(4);
        trials++;
      end
  endtask

  // SLEEP rises from 1.005 ns before to 0.995 ns after a rising edge of CLK in
  // 10 ps steps, with the clock running, and falls three cycles later at the
  // same phase
  task automatic edge_sweep();
    real offset;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int step = 0; step < 201; step++) begin
      offset = -1.005 + 0.010 * step;
      at_phase(offset < 0.0 ? period + offset : offset);
      SLEEP = 1;
      cycles(3);
      at_phase(offset < 0.0 ? period + offset : offset);
      SLEEP = 0;
      cycles(4);
      trials++;
    end
  endtask

  // the clock stopped low restarts from 1.005 ns before to 0.995 ns after SLEEP
  // rises, in 10 ps steps
  task automatic restart_sweep();
    real offset;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int step = 0; step < 201; step++) begin
      offset = -1.005 + 0.010 * step;
      cycles(2);
      @(negedge CLK);
      clock_run = 0;
      #30.0;
      if (offset < 0.0) begin
        clock_run = 1;
        #(-offset);
        SLEEP = 1;
      end else begin
        SLEEP = 1;
        #(offset);
        clock_run = 1;
      end
      cycles(3);
      at_phase(3.3);
      SLEEP = 0;
      cycles(4);
      trials++;
    end
  endtask

  initial begin
    case (SCENARIO)
      0: powerup_case(0, 1, 0, 0);
      1: powerup_case(1, 1, 0, 0);
      2: powerup_case(0, 0, 0, 0);
      3: powerup_case(0, 1, 0, 1);
      4: powerup_case(0, 0, 1, 1);
      5: powerup_case(1, 1, 0, 1);
      6: powerup_case(1, 0, 1, 1);
      7: sleep_sweep();
      8: stopped_clock();
      9: idle_lag_case();
      10: vgood_drop();
      11: sleep_pulse();
      12: stopped_low_before_sleep();
      13: stopped_high_before_sleep();
      14: restart_in_wake();
      15, 16, 17, 18, 19, 20: edge_sweep();
      21, 22: restart_sweep();
    endcase
    #50.0;
    checking = 0;
    #(2 * SETTLE);
    done = 1;
  end

endmodule

module vt_ctrl_tb;

  localparam int CASES = 23;
  localparam real TIME_LIMIT = 2.0e6;

  int failures = 0;
  int unknowns = 0;
  int finished = 0;

  for (genvar scenario = 0; scenario < CASES; scenario++) begin : run
    int  failures_here, unknowns_here, pulses_here, trials_here, entries_here, wakes_here;
    int  ended_here;
    real shortest_here, entry_here, wake_here;
    bit  done_here;

    vt_ctrl_case #(.SCENARIO(scenario)) one (
        .failures(failures_here),
        .unknowns(unknowns_here),
        .pulses(pulses_here),
        .trials(trials_here),
        .entries(entries_here),
        .wakes(wakes_here),
        .ended_pulses(ended_here),
        .shortest_pulse(shortest_here),
        .longest_entry(entry_here),
        .longest_wake(wake_here),
        .done(done_here)
    );

    always @(posedge done_here) begin
      $display({"case %-40s trials %4d  GCLK pulses %5d  ended by entry %3d",
                "  shortest whole %6.3f ns  ties %3d  won by CLK %3d  sleeps %4d  wakes %4d",
                "  longest entry %6.3f ns  longest wake %5.3f ns  failures %0d  unknown samples %0d"},
               one.case_name(), trials_here, pulses_here, ended_here, shortest_here,
               one.arbiter.ties, one.arbiter.decisions[0], entries_here, wakes_here, entry_here,
               wake_here, failures_here, unknowns_here);
      failures += failures_here;
      unknowns += unknowns_here;
      finished++;
    end
  end

  initial begin
    while (finished < CASES && $realtime < TIME_LIMIT) #100.0;
    if (finished < CASES) begin
      $display("%0d of %0d cases did not finish", CASES - finished, CASES);
      failures += CASES - finished;
    end
    $display("failures: %0d", failures);
    $display("unknown_outputs: %0d", unknowns);
    $finish;
  end

endmodule
