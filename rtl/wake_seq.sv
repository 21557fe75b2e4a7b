`timescale 1ns / 1ps
// wake_seq: wake-up sequencer of liege-buffer, on the 1.2 V logic supply (VDDL)
//
// EN from the MCU passes a two-flop synchroniser, and run, the synchronised EN, releases the
// power-down clamps. Ready follows run by N cycles of the 4 MHz clock, and EN by at most N + 3
// (8.75 us for N = 32), the third being a setup miss at the first flop. A synchronised EN low clears
// run, ready and the count on one edge, and rst_n clears every flop without waiting for the clock.
module wake_seq #(
    parameter int unsigned N = 32            // cycles from run to ready
) (
    input  logic clk,                        // 4 MHz bench clock
    input  logic rst_n,                      // asynchronous reset, active low
    input  logic en,                         // asynchronous enable request
    output logic run,                        // 1 = buffer on (clamps released)
    output logic ready                       // 1 = output settled, N cycles after run
);

  localparam int unsigned CW = $clog2(N + 1);  // counter holds 0 .. N

  logic          en_meta;                    // first synchroniser flop (may go metastable)
  logic [CW-1:0] count;                      // cycles counted since run rose

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      run     <= 1'b0;
      count   <= '0;
      ready   <= 1'b0;
    end else begin
      en_meta <= en;
      run     <= en_meta;                    // second synchroniser flop: run = synchronised EN
      if (!en_meta) begin                    // EN low (synchronised): clear at the edge where run falls
        count <= '0;
        ready <= 1'b0;
      end else if (run && !ready) begin      // counting while run is high, stops at N
        count <= count + 1'b1;
        if (count == CW'(N - 1)) ready <= 1'b1;  // count reaches N on this edge
      end
    end
  end

endmodule
