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
    output bit  done
);

  // Outputs are compared this long after any change, so that the netlist's
  // flops (1 ps each) have settled. No stimulus comes closer than 5 ps to an edge.
  localparam real SETTLE = 0.003;
  localparam real CHECK_START = 5.0;
  localparam int PRINT_LIMIT = 50;

  logic CLK, SLEEP;
  wire VGOOD, RGOOD, IDLE;
  wire GCLK, READY, HDR_OFF, CLAMP, ISO, PRST;

  vt_ctrl dut (
      .CLK(CLK),
      .SLEEP(SLEEP),
      .VGOOD(VGOOD),
      .RGOOD(RGOOD),
      .IDLE(IDLE),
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
  wire ref_ready = ref_open && SLEEP === 1'b0;
  wire ref_hdr_off = SLEEP === 1'b1 && !ref_awake;
  wire ref_held = !ref_awake;

  function automatic void ref_to_sleep();
    ref_awake = 0;
    ref_open  = 0;
    ref_busy  = 0;
    ref_gclk  = 0;
  endfunction

  always @(SLEEP, VGOOD, RGOOD, ref_open, ref_busy)
    if (VGOOD !== 1'b1) ref_to_sleep();
    else if (SLEEP === 1'b1 && !ref_open && !ref_busy) ref_to_sleep();
    else if (SLEEP === 1'b0 && RGOOD === 1'b1) ref_awake = 1;

  always @(negedge CLK) begin
    ref_gclk = 0;
    ref_open = ref_awake && SLEEP === 1'b0;
  end

  always @(posedge CLK)
    if (ref_open) begin
      ref_gclk = 1;
      ref_busy = 1;
      ref_idle_fell = 0;
    end

  always @(IDLE)
    if (ref_busy) begin
      if (IDLE === 1'b0) ref_idle_fell = 1;
      else if (IDLE === 1'b1 && ref_idle_fell) ref_busy = 0;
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

  // whole GCLK pulses, present exactly when READY was high at the falling edge before
  real clock_rise = -1.0;
  real clock_fall = -1.0;
  real gclk_rise = -1.0;
  logic ready_at_fall = 1'bx;
  bit vgood_lost = 1;
  bit pulse_cut = 0;

  always @(negedge VGOOD) begin
    vgood_lost = 1;
    pulse_cut  = 1;
  end

  always @(negedge CLK) begin
    clock_fall = $realtime;
    vgood_lost = VGOOD !== 1'b1;
    #(SETTLE);
    ready_at_fall = READY;
  end

  always @(posedge CLK) begin
    clock_rise = $realtime;
    #(SETTLE);
    if (checking && GCLK !== (ready_at_fall === 1'b1 && !vgood_lost))
      fail($sformatf("GCLK is %b after a rising edge of CLK, READY was %b at the falling edge",
                     GCLK, ready_at_fall));
  end

  always @(posedge GCLK) begin
    gclk_rise = $realtime;
    pulse_cut = VGOOD !== 1'b1;
    if (checking) begin
      pulses++;
      if ($realtime - clock_rise > SETTLE) fail("GCLK rises without a rising edge of CLK");
    end
  end

  always @(negedge GCLK)
    if (checking && !pulse_cut && ($realtime - clock_fall > SETTLE || clock_fall < gclk_rise))
      fail($sformatf("GCLK pulse of %0.3f ns ends without a falling edge of CLK",
                     $realtime - gclk_rise));

  always @(posedge CLAMP) if (checking) entries++;
  always @(negedge CLAMP) if (checking) wakes++;

  // unknown outputs, sampled each nanosecond between edges
  initial begin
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
    start_unknown = start_unknown && $isunknown(dut.acknowledge) &&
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
  // that it may abort
  task automatic sleep_pulse();
    real widths[6];
    widths[0] = 0.3;
    widths[1] = 1.7;
    widths[2] = 3.2;
    widths[3] = 6.0;
    widths[4] = 11.0;
    widths[5] = 24.0;
    power_up(0, 1, 0, 0);
    #100.0;
    for (int asleep = 0; asleep < 2; asleep++)
      for (int width = 0; width < 6; width++)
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
    endcase
    #50.0;
    checking = 0;
    #(2 * SETTLE);
    done = 1;
  end

endmodule

module vt_ctrl_tb;

  localparam int CASES = 12;
  localparam real TIME_LIMIT = 2.0e6;

  int failures = 0;
  int unknowns = 0;
  int finished = 0;

  for (genvar scenario = 0; scenario < CASES; scenario++) begin : run
    int  failures_here, unknowns_here, pulses_here, trials_here, entries_here, wakes_here;
    bit  done_here;

    vt_ctrl_case #(.SCENARIO(scenario)) one (
        .failures(failures_here),
        .unknowns(unknowns_here),
        .pulses(pulses_here),
        .trials(trials_here),
        .entries(entries_here),
        .wakes(wakes_here),
        .done(done_here)
    );

    always @(posedge done_here) begin
      $display({"case %-40s trials %5d  GCLK pulses %6d  sleeps %5d  wakes %5d  failures %0d",
                "  unknown samples %0d"}, one.case_name(), trials_here, pulses_here, entries_here,
               wakes_here, failures_here, unknowns_here);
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
