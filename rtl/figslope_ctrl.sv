// Conversion control of the figslope TDC: wake sequencing, arming, counting and reset.
module figslope_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       started,
  input  logic       stopped,
  input  logic       crossed,
  input  logic       stop_first,
  output logic [7:0] code,
  output logic       valid,
  output logic       over,
  output logic       early,
  output logic       ready,
  output logic       clear,
  output logic       sleep_flag
);

  localparam logic [3:0] WAKE_LAST  = 4'd9;   // 10 clocks in WAKE, 12 from the pin
  localparam logic [3:0] RESET_LAST = 4'd7;   // clear held for 8 clocks
  localparam logic [3:0] SHORT_LAST = 4'd5;   // 6 clocks after a long crossing
  localparam logic [6:0] LONG_COUNT = 7'd47;
  localparam logic [6:0] OVER_COUNT = 7'd96;
  localparam logic [1:0] LONE_LAST  = 2'd2;   // stopped alone on 3 edges in a row

  typedef enum logic [2:0] {
    SLEEP   = 3'd0,
    WAKE    = 3'd1,
    ARMED   = 3'd2,
    CONVERT = 3'd3,
    RESET   = 3'd4
  } state_t;

  state_t     state;
  logic [3:0] phase_count;  // clocks spent in WAKE or RESET
  logic [6:0] count;        // clocks since the synchronised start
  logic [1:0] lone_count;
  logic       reset_short;  // RESET after a crossing at LONG_COUNT or later
  logic       sleep_meta;
  logic [1:0] started_sync;
  logic [1:0] stopped_sync;
  logic [1:0] crossed_sync;
  logic [1:0] first_sync;
  logic       start_seen;
  logic       stop_seen;
  logic       cross_seen;
  logic       first_seen;
  logic       finish;
  logic       abort;
  logic       hold;
  logic       clear_rise;   // clear as the rising edge sets it
  logic       clear_fall;   // clear_rise half a clock later
  logic       shift;        // clear falls on the falling edge
  logic       armed;
  logic       armed_late;   // armed one clock later

  // ASYNCHRONOUS HOLD
  // The sleep pin and the reset force SLEEP without a clock, so a pulse of any width
  // is caught. Release is synchronous through sleep_meta and sleep_flag.
  assign hold = sleep | ~rst_n;

  // SLEEP SYNCHRONISER
  // sleep_flag is the second stage and is high exactly while the state is SLEEP.
  always_ff @(posedge clk or posedge hold) begin
    if (hold) begin
      sleep_meta <= 1'b1;
      sleep_flag <= 1'b1;
    end else begin
      sleep_meta <= 1'b0;
      sleep_flag <= sleep_meta;
    end
  end

  // CORE SYNCHRONISERS
  always_ff @(posedge clk or posedge hold) begin
    if (hold) begin
      started_sync <= 2'b00;
      stopped_sync <= 2'b00;
      crossed_sync <= 2'b00;
      first_sync   <= 2'b00;
    end else begin
      started_sync <= {started_sync[0], started};
      stopped_sync <= {stopped_sync[0], stopped};
      crossed_sync <= {crossed_sync[0], crossed};
      first_sync   <= {first_sync[0], stop_first};
    end
  end

  assign start_seen = started_sync[1];
  assign stop_seen  = stopped_sync[1];
  assign cross_seen = crossed_sync[1];
  assign first_seen = first_sync[1];

  // STOP BEFORE START
  // The core raises stop_first when the stop latch fired ahead of the start latch, as it does
  // when clear falls between a start edge and its stop edge, and when the start latch fired so
  // soon after clear's fall that it may have caught its edge late. Such a conversion ends in
  // RESET with no code. A stop with no start behind it is left to the lone-stop rule.
  assign abort = first_seen && ((state == ARMED && start_seen) || state == CONVERT);

  // SEQUENCE
  always_ff @(posedge clk or posedge hold) begin
    if (hold) begin
      state       <= SLEEP;
      phase_count <= 4'd0;
      count       <= 7'd0;
      lone_count  <= 2'd0;
      reset_short <= 1'b0;
      clear_rise  <= 1'b1;
      armed       <= 1'b0;
    end else if (abort) begin
      state       <= RESET;
      phase_count <= 4'd0;
      lone_count  <= 2'd0;
      reset_short <= 1'b0;
      clear_rise  <= 1'b1;
      armed       <= 1'b0;
    end else begin
      case (state)
        SLEEP: begin
          phase_count <= 4'd0;
          if (!sleep_meta) state <= WAKE;
        end

        WAKE: begin
          if (phase_count == WAKE_LAST) begin
            state      <= ARMED;
            clear_rise <= 1'b0;
            armed      <= 1'b1;
          end else begin
            phase_count <= phase_count + 4'd1;
          end
        end

        ARMED: begin
          // stopped may pass its synchroniser one clock ahead of started on the
          // shortest intervals, so a lone stop counts only on three edges in a row.
          if (start_seen) begin
            state      <= CONVERT;
            count      <= 7'd1;
            lone_count <= 2'd0;
            armed      <= 1'b0;
          end else if (stop_seen) begin
            if (lone_count == LONE_LAST) begin
              state       <= RESET;
              phase_count <= 4'd0;
              lone_count  <= 2'd0;
              reset_short <= 1'b0;
              clear_rise  <= 1'b1;
              armed       <= 1'b0;
            end else begin
              lone_count <= lone_count + 2'd1;
            end
          end else begin
            lone_count <= 2'd0;
          end
        end

        CONVERT: begin
          if (finish) begin
            state       <= RESET;
            phase_count <= 4'd0;
            reset_short <= cross_seen && count >= LONG_COUNT;
            clear_rise  <= 1'b1;
          end else begin
            count <= count + 7'd1;
          end
        end

        // clear is held for 8 clocks, which the comparator's auto-zero needs after the ramps'
        // reset at ss_cold. After a crossing at count 47 or later, 6 clocks keep the next frame
        // of 250 ns armed before its start; the ramps then held less than 1.4 ns of charge.
        RESET: begin
          if (phase_count == (reset_short ? SHORT_LAST : RESET_LAST)) begin
            state      <= ARMED;
            clear_rise <= 1'b0;
            armed      <= 1'b1;
          end else begin
            phase_count <= phase_count + 4'd1;
          end
        end

        default: begin
          state       <= WAKE;
          phase_count <= 4'd0;
          clear_rise  <= 1'b1;
          armed       <= 1'b0;
        end
      endcase
    end
  end

  // CLEAR RELEASE
  // Free-running start and stop keep their phase to clk, so after each abort clear's fall
  // moves by half a clock to the other side of the start edge. shift is kept through sleep,
  // as the clocks' phase is. It toggles only as clear_rise rises with clear_fall low and
  // armed falls, so neither clear nor ready glitches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)     shift <= 1'b0;
    else if (abort) shift <= ~shift;
  end

  always_ff @(negedge clk or posedge hold) begin
    if (hold) clear_fall <= 1'b1;
    else      clear_fall <= clear_rise;
  end

  assign clear = clear_rise | (shift & clear_fall);

  // ready rises on the rising edge after clear's fall, half a clock or a clock after it. A start
  // edge close to clear's fall is dropped by the core's arming guard, so ready waits past that
  // window, and no output but clear is launched by the falling edge.
  always_ff @(posedge clk or posedge hold) begin
    if (hold) armed_late <= 1'b0;
    else      armed_late <= armed;
  end

  assign ready = armed & armed_late;

  // RESULT
  // Kept through sleep, so over, early and code stand until the next conversion.
  assign finish = (state == CONVERT) && !abort && (cross_seen || count == OVER_COUNT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 8'd0;
      over  <= 1'b0;
      early <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= finish;
      if (finish) begin
        over  <= !cross_seen;
        early <= 1'b0;
        code  <= cross_seen ? {1'b0, count} : 8'hff;
      end else if (abort) begin
        early <= 1'b1;
      end
    end
  end

endmodule
