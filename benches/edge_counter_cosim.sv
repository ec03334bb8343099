// Packs the edge counter's ports into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps
module edge_counter_cosim (
  input  logic [3:0] in,    // {msb, test, rst_n, clk}
  output logic [9:0] out    // {done, count}
);

  // Logic inside this wrapper drops events under d_cosim, so the ports are passed straight through.
  edge_counter counter (
    .clk(in[0]), .rst_n(in[1]), .test(in[2]), .msb(in[3]),
    .count(out[8:0]), .done(out[9])
  );

endmodule
