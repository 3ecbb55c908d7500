// Reset test of figslope_ctrl: no output may be unknown once the reset has been asserted.
`timescale 1ns / 1ps
module figslope_ctrl_reset_tb;

  logic       clk     = 1'b0;
  logic       rst_n;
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

  figslope_ctrl dut (
    .clk, .rst_n, .sleep, .started, .stopped, .crossed, .stop_first,
    .code, .valid, .over, .early, .ready, .clear, .sleep_flag
  );

  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input string where);
    logic [13:0] outputs;
    outputs = {code, valid, over, early, ready, clear, sleep_flag};
    samples++;
    for (int i = 0; i < 14; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s at %0t", i, where, $time);
      end
    end
  endtask

  task automatic run_clocks(input int n, input string where);
    repeat (n) begin
      #2 clk = 1'b1;
      #2 clk = 1'b0;
      sample(where);
    end
  endtask

  initial begin
    // asynchronous assertion, with no clock edge
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    #1 sample("in reset before any clock");

    run_clocks(4, "in reset");
    rst_n = 1'b1;
    run_clocks(14, "during the wake");

    // one conversion and its reset
    #1 started = 1'b1;
    #0.1 stopped = 1'b1;
    run_clocks(20, "while converting");
    crossed = 1'b1;
    run_clocks(4, "at the crossing");
    started = 1'b0;
    stopped = 1'b0;
    crossed = 1'b0;
    run_clocks(6, "after the code");

    // a stop ahead of its start, which ends in early
    #1 stopped = 1'b1;
    stop_first = 1'b1;
    #0.1 started = 1'b1;
    run_clocks(8, "after a stop ahead of start");
    started = 1'b0;
    stopped = 1'b0;
    stop_first = 1'b0;
    run_clocks(6, "after the early");

    // sleep and a second reset
    #1 sleep = 1'b1;
    #1 sample("in sleep");
    sleep = 1'b0;
    run_clocks(14, "after sleep");
    rst_n = 1'b0;
    #1 sample("in the second reset");
    run_clocks(2, "in the second reset");

    if (samples < 60) begin
      $display("reset test ran only %0d samples", samples);
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
