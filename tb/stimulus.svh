// stimulus helpers shared by the sequencer's benches; the including module defines PERIOD, GUARD, SEED,
// TIME_OUT, clk and phase

  // An input never changes within GUARD of a clock edge, so that each edge takes a settled value.
  task automatic off_edge();
    real offset;
    offset = $realtime - (PERIOD / 2) * $floor($realtime / (PERIOD / 2));
    if (offset < GUARD || offset > PERIOD / 2 - GUARD) #(2 * GUARD);
  endtask

  integer seed = SEED;

  function automatic int uniform(input int low, input int high);
    return $dist_uniform(seed, low, high);
  endfunction

  task automatic wait_ps(input int delay);
    #(delay / 1000.0);
  endtask

  task automatic cycles(input int unsigned count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    #(TIME_OUT);
    $fatal(1, "time-out at %0.0f ns in %s", $realtime, phase);
  end
