`timescale 1ns / 1ps
// wake_seq_tb: wake_seq against a cycle-level model of the sequencer, run and ready compared every clock
module wake_seq_tb;

  localparam real PERIOD = 250.0;                   // 4 MHz
  localparam real GUARD = 0.05;                     // nearest an input change comes to a clock edge
  localparam int unsigned CYCLES = 32;              // run to ready
  localparam real READY_MAX = 10_000.0;             // EN to ready
  localparam int SEED = 7;
  localparam int unsigned RANDOM_CYCLES = 20_000;
  localparam int unsigned DIRECTED_CYCLES = 1_200;  // at least, in the directed part
  localparam int unsigned EXPECTED_CHECKS = DIRECTED_CYCLES + RANDOM_CYCLES;
  localparam real TIME_OUT = 2.0 * EXPECTED_CHECKS * PERIOD;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic run, ready;

  wake_seq dut (.clk, .rst_n, .en, .run, .ready);

  // clock
  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // sampled holds EN as the clock took it at its last CYCLES + 2 edges since reset, newest in bit 0.
  // run is EN one edge back, and ready is run high at each of the last CYCLES + 1 edges.
  logic [CYCLES+1:0] sampled = '0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) sampled <= '0;
    else        sampled <= {sampled[CYCLES:0], en};

  wire model_run   = sampled[1];
  wire model_ready = &sampled[CYCLES+1:1];

  // checks
  int unsigned checks = 0;
  int unsigned clock_checks = 0;
  int unsigned failures = 0;
  bit          checking = 0;
  string       phase = "power-on reset";

  task automatic compare();
    checks++;
    if (run !== model_run || ready !== model_ready) begin
      failures++;
      $display("mismatch at %0.3f ns in %s: run %b ready %b, model run %b ready %b",
               $realtime, phase, run, ready, model_run, model_ready);
    end
  endtask

  always @(negedge clk)
    if (checking) begin
      clock_checks++;
      compare();
    end

  // A reset must clear the outputs before any clock edge, so the outputs are also compared
  // 10 ps after rst_n falls.
  always @(negedge rst_n) begin
    checking = 1;
    #0.01 compare();
  end

  // latency from EN, or from the reset release if EN was already high
  real en_rose_at = 0.0;
  real released_at = 0.0;

  always @(posedge en) en_rose_at = $realtime;
  always @(posedge rst_n) released_at = $realtime;

  always @(posedge ready) begin
    real latency;
    latency = $realtime - (en_rose_at > released_at ? en_rose_at : released_at);
    checks++;
    if (latency > READY_MAX) begin
      failures++;
      $display("ready %0.3f us after EN at %0.3f ns in %s, over %0.1f us",
               latency / 1000.0, $realtime, phase, READY_MAX / 1000.0);
    end
  end

  // coverage of the stimulus, from the model
  int unsigned edges = 0;
  int unsigned edges_at_rise = 0;
  int unsigned missed_pulses = 0;
  int unsigned straddling_pulses = 0;
  int unsigned ready_rises = 0;
  int unsigned drops_counting = 0;
  int unsigned drops_ready = 0;
  int unsigned resets_counting = 0;
  int unsigned resets_ready = 0;
  int unsigned en_high_through_reset = 0;
  int unsigned releases_en_high = 0;
  bit          was_run = 0;
  bit          was_ready = 0;
  bit          reset_since = 0;
  bit          en_held = 0;

  always @(posedge clk) edges++;
  always @(posedge en) edges_at_rise = edges;

  always @(negedge en) begin
    en_held = 0;
    if ($realtime - en_rose_at < PERIOD) begin
      if (edges == edges_at_rise) missed_pulses++;
      else                        straddling_pulses++;
    end
  end

  always @(negedge clk) begin
    if (!was_ready && model_ready) ready_rises++;
    if (!reset_since && was_run && !was_ready && !model_run) drops_counting++;
    if (!reset_since && was_ready && !model_run) drops_ready++;
    was_run = model_run;
    was_ready = model_ready;
    reset_since = 0;
  end

  always @(negedge rst_n) begin
    reset_since = 1;
    en_held = en;
    if (model_run && !model_ready) resets_counting++;
    if (model_ready) resets_ready++;
  end

  always @(posedge rst_n) begin
    if (en_held && en) en_high_through_reset++;
    if (en) releases_en_high++;
  end

  // stimulus helpers
`include "stimulus.svh"

  // An input never changes within GUARD of a clock edge, where the sequencer and the model would
  // race for it.
  task automatic set_en(input logic value);
    off_edge();
    en = value;
  endtask

  task automatic set_rst_n(input logic value);
    off_edge();
    rst_n = value;
  endtask

  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic pulse_between(input real width);
    after_edge(20.9);
    set_en(1'b1);
    #(width) set_en(1'b0);
    cycles(3);
  endtask

  task automatic pulse_across(input real lead, input real lag);
    after_edge(PERIOD - lead);
    set_en(1'b1);
    #(lead + lag) set_en(1'b0);
    cycles(4);
  endtask

  // verdict
  task automatic finish();
    string missed;
    missed = "";
    if (missed_pulses < 5)          missed = {missed, " EN pulses missing every edge,"};
    if (straddling_pulses < 5)      missed = {missed, " EN pulses across an edge,"};
    if (ready_rises < 10)           missed = {missed, " ready rising,"};
    if (drops_counting < 30)        missed = {missed, " EN dropped while counting,"};
    if (drops_ready < 5)            missed = {missed, " EN dropped while ready,"};
    if (resets_counting < 2)        missed = {missed, " reset while counting,"};
    if (resets_ready < 3)           missed = {missed, " reset while ready,"};
    if (en_high_through_reset < 4)  missed = {missed, " EN held high through reset,"};
    if (releases_en_high < 4)       missed = {missed, " reset released with EN high,"};
    if (clock_checks < EXPECTED_CHECKS)
      $fatal(1, "only %0d clock checks ran, %0d expected", clock_checks, EXPECTED_CHECKS);
    if (missed != "")
      $fatal(1, "the stimulus left out%s", missed.substr(0, missed.len() - 2));
    $display("%0d checks over %0d clocks, %0d ready rises, %0d EN pulses under a clock (%0d missing every edge)",
             checks, clock_checks, ready_rises, missed_pulses + straddling_pulses, missed_pulses);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // stimulus
  initial begin : stimulus
    int unsigned random_end;
    int pick;

    // power-on reset
    #40.3 set_rst_n(1'b0);
    cycles(3);
    #61.7 set_rst_n(1'b1);
    cycles(4);

    phase = "EN pulses under a clock between two edges";
    pulse_between(0.01);
    pulse_between(0.5);
    pulse_between(37.1);
    pulse_between(128.4);
    pulse_between(229.0);

    phase = "EN pulses under a clock across an edge";
    pulse_across(0.2, 0.2);
    pulse_across(3.1, 120.4);
    pulse_across(124.0, 124.0);
    pulse_across(249.0, 0.7);
    pulse_across(0.7, 249.0);

    phase = "EN held until ready, then dropped";
    after_edge(83.2);
    set_en(1'b1);
    cycles(CYCLES + 6);
    #140.6 set_en(1'b0);
    cycles(5);

    phase = "EN dropped while counting";
    for (int held = 1; held <= CYCLES + 3; held++) begin
      after_edge(17.0 + 6.1 * held);
      set_en(1'b1);
      cycles(held);
      #(230.0 - 6.1 * held) set_en(1'b0);
      cycles(4);
    end

    // A low glitch between two edges must leave the count going, and one across an edge restarts it.
    phase = "EN low glitches while counting and while ready";
    after_edge(50.0);
    set_en(1'b1);
    cycles(10);
    #30.0 set_en(1'b0);
    #0.3 set_en(1'b1);
    cycles(5);
    #(PERIOD - 10.0) set_en(1'b0);
    #20.0 set_en(1'b1);
    cycles(CYCLES + 5);
    #100.0 set_en(1'b0);
    #3.0 set_en(1'b1);
    cycles(3);
    #(PERIOD - 1.0) set_en(1'b0);
    #2.0 set_en(1'b1);
    cycles(CYCLES + 5);
    #60.0 set_en(1'b0);
    cycles(4);

    phase = "reset in the middle of a count, EN held high through it";
    after_edge(12.4);
    set_en(1'b1);
    cycles(15);
    #77.7 set_rst_n(1'b0);
    cycles(2);
    #190.2 set_rst_n(1'b1);
    cycles(CYCLES + 6);

    phase = "reset under a clock while ready, EN held high";
    #33.3 set_rst_n(1'b0);
    #0.3 set_rst_n(1'b1);
    cycles(CYCLES + 6);
    #(PERIOD - 0.2) set_rst_n(1'b0);
    #0.4 set_rst_n(1'b1);
    cycles(CYCLES + 6);

    phase = "EN changing in reset";
    #101.0 set_rst_n(1'b0);
    cycles(1);
    #44.0 set_en(1'b0);
    cycles(2);
    #10.0 set_en(1'b1);
    cycles(1);
    #200.0 set_en(1'b0);
    #20.0 set_rst_n(1'b1);
    cycles(5);

    phase = "reset released with EN high, near an edge";
    #70.0 set_en(1'b1);
    cycles(8);
    #90.0 set_rst_n(1'b0);
    cycles(2);
    #(PERIOD - 0.2) set_rst_n(1'b1);
    cycles(CYCLES + 6);
    #20.0 set_rst_n(1'b0);
    cycles(2);
    #0.2 set_rst_n(1'b1);
    cycles(CYCLES + 6);
    #55.0 set_en(1'b0);
    cycles(4);

    // EN toggles after delays under a clock, up to 40 cycles and up to 80 cycles, with a few
    // resets between.
    phase = "random";
    random_end = edges + RANDOM_CYCLES;
    while (edges < random_end) begin
      pick = uniform(0, 99);
      if (pick < 95) begin
        if (pick < 45)      wait_ps(uniform(10, 250_000));
        else if (pick < 80) wait_ps(uniform(250_000, 10_000_000));
        else                wait_ps(uniform(10_000_000, 20_000_000));
        set_en(!en);
      end else begin
        wait_ps(uniform(10, 2_000_000));
        set_rst_n(1'b0);
        wait_ps(uniform(10, 750_000));
        set_rst_n(1'b1);
      end
    end
    set_en(1'b0);
    cycles(4);

    finish();
  end

endmodule
