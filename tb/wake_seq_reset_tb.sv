`timescale 1ns / 1ps
// wake_seq_reset_tb: wake_seq outputs left unknown after reset, from a power-up with every input unknown
module wake_seq_reset_tb;

  localparam real PERIOD = 250.0;                     // 4 MHz
  localparam real GUARD = 0.05;                       // nearest an input change comes to a clock edge
  localparam int SEED = 11;
  localparam int unsigned RESET_CYCLES = 8;
  localparam int unsigned RUN_CYCLES = 2_000;
  localparam int unsigned EXPECTED_SAMPLES = RUN_CYCLES + 2 * (RESET_CYCLES - 2);
  localparam real TIME_OUT = 2.0 * EXPECTED_SAMPLES * PERIOD;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic run, ready;

  wake_seq dut (.clk, .rst_n, .en, .run, .ready);

  // clock: unknown until the oscillator starts, before reset
  initial begin
    #437.1 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // unknown outputs, from the first reset on
  int unsigned samples = 0;
  int unsigned unknown_outputs = 0;
  bit          sampling = 0;
  string       phase = "power-up";

  task automatic sample();
    samples++;
    if ($isunknown(run)) begin
      unknown_outputs++;
      $display("run is %b at %0.3f ns, %s", run, $realtime, phase);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("ready is %b at %0.3f ns, %s", ready, $realtime, phase);
    end
  endtask

  always @(negedge clk) if (sampling) sample();

  int unsigned edges = 0;

  always @(posedge clk) edges++;

  always @(negedge rst_n) begin
    sampling = 1;
    #0.01 sample();
  end

  // stimulus helpers
`include "stimulus.svh"

  // EN wanders through 0, 1, x and z (a pin not yet driven), or only 0 and 1, until stop.
  task automatic wander(input real stop, input bit known);
    logic [3:0] levels;
    levels = 4'b01xz;
    while ($realtime + PERIOD < stop) begin
      wait_ps(uniform(10, 250_000));
      off_edge();
      en = known ? logic'(uniform(0, 1)) : levels[uniform(0, 3)];
    end
  endtask

  // verdict
  task automatic finish();
    if (samples < EXPECTED_SAMPLES)
      $fatal(1, "only %0d samples were taken, %0d expected", samples, EXPECTED_SAMPLES);
    $display("%0d samples of run and ready after reset", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // stimulus
  // EN is unknown for the two edges before rst_n falls, so that a flop which reset misses holds x.
  initial begin : stimulus
    int unsigned run_end;
    int pick;

    phase = "power-up";
    wander(1_500.0, 0);
    en = 1'bx;
    #612.3 off_edge();
    rst_n = 1'b0;

    phase = "in reset";
    wander($realtime + (RESET_CYCLES - 3) * PERIOD, 0);
    wander($realtime + 3 * PERIOD, 1);
    @(posedge clk);
    #97.9 off_edge();
    rst_n = 1'b1;

    // EN toggles as the MCU drives it, with one more reset in the middle
    phase = "after reset";
    run_end = edges + RUN_CYCLES / 2;
    while (edges < run_end) begin
      pick = uniform(0, 9);
      if (pick < 4)      wait_ps(uniform(10, 250_000));
      else if (pick < 8) wait_ps(uniform(250_000, 10_000_000));
      else               wait_ps(uniform(10_000_000, 20_000_000));
      off_edge();
      en = !en;
    end

    phase = "in the second reset";
    off_edge();
    rst_n = 1'b0;
    wander($realtime + RESET_CYCLES * PERIOD, 1);
    off_edge();
    rst_n = 1'b1;

    phase = "after the second reset";
    run_end = edges + RUN_CYCLES / 2;
    while (edges < run_end) begin
      wait_ps(uniform(10, 12_000_000));
      off_edge();
      en = !en;
    end
    cycles(2);

    finish();
  end

endmodule
