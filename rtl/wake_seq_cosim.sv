`timescale 1ns / 1ps
// wake_seq_cosim: wake_seq with one input vector and one output vector, for ngspice's d_cosim
// with Icarus (simulation="ivlng"), which maps the a-device's digital nodes onto the top
// module's vector ports, the first node listed to the most significant bit:
//   a<name> [rst_n en clk] [ready run] <model>
//   i = {rst_n, en, clk}   (i[2] = rst_n, i[1] = en, i[0] = clk)
//   o = {ready, run}       (o[1] = ready, o[0] = run)
module wake_seq_cosim (
    input  logic [2:0] i,
    output logic [1:0] o
);

  wake_seq #(.N(32)) u_seq (
      .clk  (i[0]),
      .en   (i[1]),
      .rst_n(i[2]),
      .run  (o[0]),
      .ready(o[1])
  );

endmodule
