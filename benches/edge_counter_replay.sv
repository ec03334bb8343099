// Runs the edge counter on the quantizer MSB and TEST recorded at each falling clock edge of a transistor run.
`timescale 1ns / 1ps
module edge_counter_replay;

  localparam real PERIOD_NS = 6.25;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       test = 1'b0;
  logic       msb = 1'b0;
  logic [8:0] count;
  logic       done;

  edge_counter counter (.clk, .rst_n, .test, .msb, .count, .done);

  string  path;
  integer file, sample_msb, sample_test, fields, samples;

  // SAMPLES
  // Each line holds MSB and TEST at one falling edge. They change half a
  // period before that edge, as the latch outputs do after the rising edge.
  initial begin
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    samples = 0;
    #(PERIOD_NS / 8) rst_n = 1'b0;
    #(PERIOD_NS / 8) rst_n = 1'b1;
    forever begin
      fields = $fscanf(file, "%d %d\n", sample_msb, sample_test);
      if (fields == -1) break;
      if (fields != 2 || (^{sample_msb, sample_test}) === 1'bx || sample_msb < 0 || sample_msb > 1 || sample_test < 0 || sample_test > 1)
        $fatal(1, "unparsed line %0d of %s", samples + 1, path);
      msb  = sample_msb[0];
      test = sample_test[0];
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2) clk = 1'b1;
      samples++;
    end
    $fclose(file);
    if ((^{count, done}) === 1'bx) $fatal(1, "unknown counter output (count %b, done %b)", count, done);
    $display("samples = %0d", samples);
    $display("count = %0d", count);
    $display("done = %0d", done);
    $finish;
  end

endmodule
