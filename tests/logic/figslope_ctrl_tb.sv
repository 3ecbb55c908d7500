// Self-checking testbench of figslope_ctrl around a timing model of the analog core.
module figslope_ctrl_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD  = 4.0;
  localparam real STRETCH = 129.0;
  localparam int  SEED    = 1871;

  // DUT
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b1;
  logic       sleep   = 1'b0;
  logic       started = 1'b0;
  logic       stopped = 1'b0;
  logic       crossed = 1'b0;
  logic       stop_first = 1'b0;
  logic [7:0] code;
  logic       valid;
  logic       over;
  logic       early;
  logic       ready;
  logic       clear;
  logic       sleep_flag;
  logic       sleep_held;

  figslope_ctrl dut (
    .clk, .rst_n, .sleep, .started, .stopped, .crossed, .stop_first,
    .code, .valid, .over, .early, .ready, .clear, .sleep_flag
  );

  assign sleep_held = sleep | sleep_flag;

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int failures = 0;
  int checks   = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endfunction

  // CORE MODEL
  // Edge latches that clear holds low, and a crossing at 129 dT plus the comparator delay
  // after the start latch. A start within settle_ns of the end of power-down sees the
  // current still off, so its crossing comes far too early. The order arbiter judges the
  // pin edges, as the drawn latches are twins; start_delay and stop_delay only skew the
  // outputs to the logic.
  real start_delay = 0.15;          // latch clock to output, ns
  real stop_delay  = 0.15;
  real order_delay = 0.6;           // arbiter, after the stop latch
  real cross_delay = 10.0;          // comparator delay
  real settle_ns   = 40.0;
  real started_at  = 0.0;
  real stopped_at  = 0.0;
  real crossed_at  = 0.0;
  real awake_at    = 0.0;
  int  frame       = 0;             // bumped by clear and power-down to cancel a crossing
  logic start_pin  = 1'b0;
  logic stop_pin   = 1'b0;
  bit   start_taken = 1'b0;         // start edge caught since clear fell

  always @(posedge clear or posedge sleep_held) begin
    frame++;
    if (clear) begin
      started     = 1'b0;
      stopped     = 1'b0;
      crossed     = 1'b0;
      stop_first  = 1'b0;
      start_taken = 1'b0;
    end
  end

  always @(negedge sleep_held) awake_at = $realtime;

  task automatic schedule_crossing();
    int  this_frame = frame;
    real gain       = ($realtime - awake_at < settle_ns) ? 0.05 : 1.0;
    real interval   = (stopped_at > started_at) ? stopped_at - started_at : 0.0;
    real wait_ns    = (1.0 + (STRETCH - 1.0) * gain) * interval + cross_delay
                      - ($realtime - started_at);
    fork
      begin
        #(wait_ns);
        if (this_frame == frame && started && !sleep_held) begin
          crossed_at = $realtime;
          crossed    = 1'b1;
        end
      end
    join_none
  endtask

  always @(posedge start_pin) begin
    if (!clear && !started) begin
      automatic int this_frame = frame;
      start_taken = 1'b1;
      #(start_delay);
      if (!clear && this_frame == frame) begin
        started_at = $realtime;
        started    = 1'b1;
        if (stopped) schedule_crossing();
      end
    end
  end

  always @(posedge stop_pin) begin
    if (!clear && !stopped) begin
      automatic int this_frame = frame;
      automatic bit first = !start_taken;
      #(stop_delay);
      if (!clear && this_frame == frame) begin
        stopped_at = $realtime;
        stopped    = 1'b1;
        if (started) schedule_crossing();
        if (first) begin
          #(order_delay);
          if (!clear && this_frame == frame) stop_first = 1'b1;
        end
      end
    end
  end

  // OUTPUT MONITOR
  // Every valid must carry the count from started to crossed within one clock, or over
  // with 255, and nothing may change code or over without valid. early may rise without
  // valid and falls only with one.
  int   valids      = 0;
  int   overs       = 0;
  int   earlies     = 0;
  bit   early_before = 1'b0;
  int   edges       = 0;
  bit   pending     = 1'b0;       // a crossing that the logic has still to report
  real  expect_code = 0.0;
  bit   valid_before = 1'b0;
  logic [7:0] held_code = 8'd0;
  logic       held_over = 1'b0;

  always @(posedge clk) edges++;

  always @(posedge crossed) begin
    pending     = 1'b1;
    expect_code = (crossed_at - started_at) / PERIOD;
  end

  always @(posedge sleep_held) pending = 1'b0;

  // RESET LENGTH
  // After a code clear stays high for 8 clocks, or 6 after a code of 47 or more, and half a
  // clock longer once its release has moved to the falling edge.
  real clear_rose = 0.0;
  int  hold_want  = 0;            // clocks of clear after the last code, 0 where none is judged

  always @(posedge clear) clear_rose = $realtime;
  always @(posedge sleep_held or negedge rst_n) hold_want = 0;

  always @(negedge clear) begin
    automatic real held = $realtime - clear_rose;
    automatic real want = hold_want * PERIOD + (dut.shift ? PERIOD / 2 : 0.0);
    if (hold_want > 0)
      check(held - want < 0.5 && want - held < 0.5,
            $sformatf("clear held %0.2f ns after a code, %0.2f ns wanted", held, want));
    hold_want = 0;
  end

  always @(negedge clk) begin
    if (!rst_n) begin
      held_code    = 8'd0;
      held_over    = 1'b0;
      valid_before = 1'b0;
      early_before = 1'b0;
      pending      = 1'b0;
    end else begin
      if (early && !early_before) earlies++;
      if (valid) begin
        valids++;
        check(!valid_before, "valid longer than one clock");
        check(!early, "early with valid");
        if (over) begin
          overs++;
          check(code == 8'hff, $sformatf("over with code %0d", code));
          check(!pending, "over although a crossing was seen");
        end else begin
          check(pending, $sformatf("valid with code %0d and no crossing", code));
          check(pending && (real'(code) - expect_code <= 1.0) && (expect_code - real'(code) <= 1.0),
                $sformatf("code %0d for %0.3f clocks", code, expect_code));
        end
        pending   = 1'b0;
        held_code = code;
        held_over = over;
        hold_want = (!over && code >= 8'd47) ? 6 : 8;
      end else begin
        check(code == held_code && over == held_over, "code or over changed without valid");
        check(early || !early_before, "early fell without valid");
      end
      valid_before = valid;
      early_before = early;
    end
    check(!(ready && clear), "ready with clear");
    check(!sleep_flag || clear, "sleep_flag without clear");
    check(!sleep_held || !ready, "ready while asleep");
  end

  // STIMULUS HELPERS
  task automatic wait_ready(input int limit, input string where);
    int n = 0;
    while (!ready && n < limit) begin
      @(posedge clk);
      n++;
    end
    check(ready == 1'b1, {"no ready ", where});
  endtask

  task automatic wait_valid(input int limit, output bit seen);
    int n = 0;
    int codes_before = valids;
    seen = 1'b0;
    while (n < limit && !seen) begin
      @(negedge clk);
      n++;
      seen = valids != codes_before;
    end
  endtask

  task automatic pulse_start_stop(input real interval, input bit with_start, input bit with_stop);
    fork
      if (with_start) begin
        start_pin = 1'b1;
        #2;
        start_pin = 1'b0;
      end
      if (with_stop) begin
        #(interval);
        stop_pin = 1'b1;
        #2;
        stop_pin = 1'b0;
      end
    join
  endtask

  // One conversion from ARMED, at a given phase after a clock edge.
  task automatic convert(input real interval, input real phase, input string where);
    bit  seen;
    int  codes_before = valids;
    real intended;
    wait_ready(200, where);
    @(posedge clk);
    #(phase);
    check(ready == 1'b1, {"start while not ready ", where});
    pulse_start_stop(interval, 1'b1, 1'b1);
    wait_valid(200, seen);
    check(seen && valids == codes_before + 1, {"no valid ", where});
    check(!over, {"over ", where});

    // against the interval at the pins, which a stale latch or an early start would miss
    intended = (STRETCH * interval + cross_delay) / PERIOD;
    check((real'(code) - intended <= 1.0) && (intended - real'(code) <= 1.0),
          $sformatf("code %0d for an interval of %0.3f clocks %s", code, intended, where));
  endtask

  // Stimulus is kept 0.1 ns clear of both clock edges, where the order of events in one
  // time step is arbitrary.
  function automatic bit near_edge(input real at);
    real phase = at - (PERIOD / 2) * $floor(at / (PERIOD / 2));
    return phase < 0.1 || phase > PERIOD / 2 - 0.1;
  endfunction

  task automatic avoid_edge();
    if (near_edge($realtime)) #0.2;
  endtask

  function automatic real random_ns(input real low, input real high);
    return low + (high - low) * real'($urandom_range(0, 100000)) / 100000.0;
  endfunction

  // Wake from a falling edge of the sleep pin or of the reset: sleep_flag must fall at the
  // second clock edge and ready rise at the thirteenth, one edge after clear's fall, or half
  // a clock after it once clear's release has moved to the falling edge.
  task automatic check_wake(input string where);
    int from = edges;
    int flag_edge = -1;
    int ready_edge = -1;
    int n = 0;
    while (n < 40 && ready_edge < 0) begin
      @(negedge clk);
      n++;
      if (!sleep_flag && flag_edge < 0) flag_edge = edges - from;
      if (ready && ready_edge < 0) ready_edge = edges - from;
    end
    check(flag_edge == 2, $sformatf("sleep_flag fell at edge %0d %s", flag_edge, where));
    check(ready_edge == 13, $sformatf("ready rose at edge %0d %s", ready_edge, where));
  endtask

  // Phase of clear's last fall after a rising clock edge, which come at 2 ns + 4k ns.
  real released_at = 0.0;

  always @(negedge clear) released_at = $realtime;

  function automatic real release_phase();
    real offset = released_at - PERIOD / 2;
    return offset - PERIOD * $floor(offset / PERIOD);
  endfunction

  function automatic real wrap(input real phase);
    return phase - PERIOD * $floor(phase / PERIOD);
  endfunction

  // Start and stop as two free-running clocks of one period, stop later by interval. Every
  // code given meanwhile must match the interval at the pins.
  task automatic free_run(input real start_phase, input real interval, input int periods,
                          input string where);
    bit running = 1'b1;
    real intended = (STRETCH * interval + cross_delay) / PERIOD;
    @(posedge clk);
    #(start_phase);
    fork
      begin
        repeat (periods) begin
          pulse_start_stop(interval, 1'b1, 1'b1);
          #(PERIOD - interval - 2.0);
        end
        running = 1'b0;
      end
      while (running) begin
        @(negedge clk);
        if (valid)
          check(!over && (real'(code) - intended <= 1.0) && (intended - real'(code) <= 1.0),
                $sformatf("code %0d for an interval of %0.3f clocks %s", code, intended, where));
      end
    join
  endtask

  // WATCHDOG
  initial begin
    #2ms;
    $display("bench stopped by the watchdog");
    $fatal(1);
  end

  // SEQUENCE
  initial begin
    bit seen;
    int codes_before;
    int lead_edges;
    void'($urandom(SEED));

    // reset and wake
    #1;
    rst_n = 1'b0;
    #0.5;
    check(clear && sleep_flag && !ready && !valid, "outputs not held in reset");
    #(3 * PERIOD + 1.3);
    rst_n = 1'b1;
    check_wake("after reset");

    // normal conversions
    for (int i = 0; i < 300; i++) begin
      cross_delay = random_ns(2.0, 15.0);
      repeat ($urandom_range(0, 20)) @(posedge clk);
      convert(random_ns(0.1, 1.5), random_ns(0.0, PERIOD), $sformatf("in conversion %0d", i));
    end

    // back to back at 4 MS/s
    cross_delay = 15.0;
    wait_ready(200, "before the 4 MS/s run");
    @(posedge clk);
    #1.7;
    codes_before = valids;
    for (int i = 0; i < 20; i++) begin
      check(ready == 1'b1, $sformatf("not ready for frame %0d at 4 MS/s", i));
      pulse_start_stop(1.5, 1'b1, 1'b1);
      #(250.0 - 2.0 - 1.5);
    end
    check(valids == codes_before + 20, $sformatf("%0d of 20 codes at 4 MS/s", valids - codes_before));

    // over: no stop, then a crossing after 97 clocks
    cross_delay = 10.0;
    codes_before = valids;
    wait_ready(200, "before over");
    @(posedge clk);
    #1.1;
    pulse_start_stop(0.0, 1'b1, 1'b0);
    wait_valid(200, seen);
    check(seen && over && code == 8'hff, "no over without stop");
    wait_ready(200, "after over");
    @(posedge clk);
    #2.3;
    pulse_start_stop(3.0, 1'b1, 1'b1);
    wait_valid(200, seen);
    check(seen && over && code == 8'hff, "no over at 3 ns");
    check(overs == 2, $sformatf("%0d overs of 2", overs));

    // over and code 255 stand through idle time and a sleep pulse
    repeat (50) @(posedge clk);
    check(over && code == 8'hff, "over lost while idle");
    sleep = 1'b1;
    #20;
    sleep = 1'b0;
    check_wake("after a sleep pulse with over set");
    check(over && code == 8'hff, "over lost in sleep");
    cross_delay = 6.0;
    convert(2.8, 2.0, "near the over limit");
    check(!over && code > 8'd80, $sformatf("code %0d near the over limit", code));

    // sleep pulses of 1 and 3 ns while ARMED, then a start during the wake
    for (int i = 0; i < 16; i++) begin
      automatic real width = (i % 2 == 0) ? 1.0 : 3.0;
      cross_delay = random_ns(2.0, 15.0);
      codes_before = valids;
      wait_ready(200, "before a sleep pulse");
      @(posedge clk);
      #(random_ns(0.0, PERIOD));
      repeat (3) if (near_edge($realtime) || near_edge($realtime + width)) #0.3;
      sleep = 1'b1;
      #0.01;
      check(sleep_flag && clear && !ready, $sformatf("%0.0f ns sleep pulse not caught", width));
      #(width - 0.01);
      sleep = 1'b0;
      fork
        check_wake($sformatf("after a %0.0f ns sleep pulse", width));
        begin
          #(random_ns(1.0, 40.0));
          pulse_start_stop(1.5, 1'b1, 1'b1);
        end
      join
      repeat (60) @(posedge clk);
      check(valids == codes_before, $sformatf("valid after a %0.0f ns sleep pulse", width));
      convert(random_ns(0.1, 1.5), random_ns(0.0, PERIOD), "after a sleep pulse");
    end

    // sleep during CONVERT, at random points up to just before valid
    for (int i = 0; i < 24; i++) begin
      automatic real interval = random_ns(0.1, 1.5);
      cross_delay = random_ns(2.0, 15.0);
      codes_before = valids;
      wait_ready(200, "before sleep in CONVERT");
      @(posedge clk);
      #(random_ns(0.0, PERIOD));
      fork
        pulse_start_stop(interval, 1'b1, 1'b1);
        begin
          @(posedge started);
          if (i < 20) begin
            #(random_ns(1.0, STRETCH * interval + cross_delay));
          end else begin
            @(posedge crossed);
            #(random_ns(0.0, 1.8 * PERIOD));
          end
          avoid_edge();
          check(!valid, "valid already high at sleep");
          sleep = 1'b1;
          #(random_ns(1.0, 30.0));
          avoid_edge();
          sleep = 1'b0;
        end
      join
      check_wake("after sleep in CONVERT");
      check(valids == codes_before, "valid from a conversion cut by sleep");
      convert(random_ns(0.1, 1.5), random_ns(0.0, PERIOD), "after sleep in CONVERT");
    end

    // lone stop in ARMED: RESET with no valid, then a good conversion
    for (int i = 0; i < 8; i++) begin
      automatic int n = 0;
      automatic bit reset_seen = 1'b0;
      codes_before = valids;
      wait_ready(200, "before a lone stop");
      @(posedge clk);
      #(random_ns(0.0, PERIOD));
      pulse_start_stop(0.0, 1'b0, 1'b1);
      while (n < 12 && !reset_seen) begin
        @(negedge clk);
        n++;
        reset_seen = clear && !ready;
      end
      check(reset_seen, "no RESET after a lone stop");
      check(!stopped || clear, "stop latch left set");
      wait_ready(20, "after a lone stop");
      check(valids == codes_before, "valid after a lone stop");
      convert(random_ns(0.1, 1.5), random_ns(0.0, PERIOD), "after a lone stop");
    end

    // start while in RESET is ignored, and its stop then arrives in ARMED
    cross_delay = 10.0;
    codes_before = valids;
    wait_ready(200, "before a start in RESET");
    @(posedge clk);
    #1.0;
    pulse_start_stop(1.0, 1'b1, 1'b1);
    wait_valid(200, seen);
    #1.0;
    check(seen && clear, "not in RESET after valid");
    fork
      pulse_start_stop(0.0, 1'b1, 1'b0);
      begin
        wait_ready(20, "after the start in RESET");
        #1.0;
        pulse_start_stop(0.0, 1'b0, 1'b1);
      end
    join
    repeat (30) @(posedge clk);
    check(valids == codes_before + 1, "valid from a start in RESET");
    convert(1.2, 1.5, "after a start in RESET");

    // stopped through its synchroniser one clock ahead of started: a slow start latch
    // puts started just after the edge that takes stopped
    for (int i = 0; i < 6; i++) begin
      codes_before = valids;
      lead_edges = 0;
      start_delay = 0.3;
      stop_delay = 0.05;
      cross_delay = random_ns(2.0, 15.0);
      wait_ready(200, "before the skewed start");
      @(posedge clk);
      #(PERIOD - 0.2);
      fork
        pulse_start_stop(0.1, 1'b1, 1'b1);
        begin
          repeat (6) begin
            @(posedge clk);
            #0.01;
            if (dut.stopped_sync[1] && !dut.started_sync[1]) lead_edges++;
          end
        end
      join
      check(lead_edges == 1, $sformatf("stopped led started by %0d clocks, not 1", lead_edges));
      repeat (40) @(negedge clk);
      check(valids == codes_before + 1 && !over, "skewed start lost");
      start_delay = 0.15;
      stop_delay = 0.15;
    end

    // a long sleep and wake
    wait_ready(200, "before a long sleep");
    #1.3;
    avoid_edge();
    sleep = 1'b1;
    #(500.0);
    sleep = 1'b0;
    check_wake("after a long sleep");
    convert(0.7, 3.1, "after a long sleep");

    // reset in CONVERT clears the result
    codes_before = valids;
    wait_ready(200, "before reset in CONVERT");
    @(posedge clk);
    #0.9;
    pulse_start_stop(1.0, 1'b1, 1'b1);
    #40;
    rst_n = 1'b0;
    #0.5;
    check(code == 8'd0 && !over && !valid && clear && sleep_flag, "reset did not clear the outputs");
    #(2 * PERIOD);
    rst_n = 1'b1;
    check_wake("after reset in CONVERT");
    check(valids == codes_before, "valid from a conversion cut by reset");
    convert(1.0, 0.5, "after reset in CONVERT");

    check(valids == 381, $sformatf("%0d codes of 381", valids));

    // start ahead of stop by 0.1 ns: a code, and early stays low
    for (int i = 0; i < 6; i++) begin
      cross_delay = random_ns(2.0, 15.0);
      convert(0.1, 0.4 + 0.6 * i, "with start 0.1 ns ahead of stop");
      check(!early && !stop_first, "early from a start ahead of stop");
    end

    // stop ahead of start by 0.1 ns: no code, early, and clear's fall moves by half a clock
    for (int i = 0; i < 6; i++) begin
      automatic real phase_before;
      automatic real moved;
      automatic int  earlies_before = earlies;
      cross_delay = random_ns(9.0, 15.0);
      codes_before = valids;
      wait_ready(200, "before a stop ahead of start");
      phase_before = release_phase();
      @(posedge clk);
      #(0.5 + 0.55 * i);
      fork
        pulse_start_stop(0.0, 1'b0, 1'b1);
        begin
          #0.1;
          pulse_start_stop(0.0, 1'b1, 1'b0);
        end
      join
      repeat (20) @(negedge clk);
      wait_ready(60, "after a stop ahead of start");
      check(valids == codes_before, "valid from a stop ahead of start");
      check(early && earlies == earlies_before + 1, "no early from a stop ahead of start");
      moved = wrap(release_phase() - phase_before);
      check(moved > PERIOD / 2 - 0.01 && moved < PERIOD / 2 + 0.01,
            $sformatf("clear's fall moved by %0.3f ns after an early", moved));

      // the next good conversion clears early
      cross_delay = random_ns(2.0, 15.0);
      convert(random_ns(0.1, 1.5), 0.3 + 0.5 * i, "after an early");
      check(!early, "early left set by a good conversion");
    end

    // free-running start and stop 1.25 ns apart: clear's fall first between a start edge and
    // its stop edge, which costs one early, then at a phase that costs none
    for (int i = 0; i < 2; i++) begin
      automatic int  earlies_before = earlies;
      automatic int  valids_before;
      automatic real lead = (i == 0) ? -0.5 : 0.5;   // start edge to clear's fall
      cross_delay = 10.0;
      wait_ready(200, "before the free-running pair");
      valids_before = valids;
      free_run(wrap(release_phase() + lead), 1.25, 160, $sformatf("free-running, case %0d", i));
      repeat (80) @(posedge clk);
      check(earlies - earlies_before == 1 - i,
            $sformatf("%0d earlies from free-running case %0d", earlies - earlies_before, i));
      check(valids - valids_before >= 3,
            $sformatf("%0d codes from free-running case %0d", valids - valids_before, i));
      check(!early, $sformatf("early left set in free-running case %0d", i));
    end

    // coverage of the run itself
    check(earlies == 7, $sformatf("%0d earlies of 7", earlies));
    $display("checks run: %0d, codes: %0d", checks, valids);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
