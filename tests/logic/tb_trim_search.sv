`timescale 1ns / 1ps

module tb_trim_search;

  localparam int period = 1000;
  localparam int edges_per_search = 16;
  localparam int random_searches = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;

  trim_search dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .done  (done)
  );

  always #(period / 2) clk = ~clk;

  int failures = 0;
  int compared = 0;
  int seed = 1205;

  // comparator modes
  int  mode = 0;  // 0 threshold, 1 random per cycle
  int  threshold = 0;
  bit  seen [1:edges_per_search];
  int  edge_count = 0;

  always @(code) begin
    if (mode == 0) cmp <= #100 (code <= threshold);
  end

  always @(negedge clk) begin
    if (mode == 1) cmp <= #150 $random(seed);
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && edge_count < edges_per_search) begin
      edge_count = edge_count + 1;
      seen[edge_count] = cmp;
    end
  end

  // reference model: two edges a bit after one load edge, bit 4 sampled on edge 2 and judged on edge 3
  function automatic logic [5:0] expected (input int edges);
    logic [4:0] ref_code;
    logic       ref_done;
    int         bit_index;
    ref_code = 5'b10000;
    ref_done = 1'b0;
    for (int e = 1; e <= edges; e++) begin
      if (e >= 3 && e <= 11 && e % 2 == 1) begin
        bit_index = (11 - e) / 2;
        ref_code[bit_index] = seen[e - 1];
        if (bit_index > 0) ref_code[bit_index - 1] = 1'b1;
      end
      if (e == 12) ref_done = 1'b1;
    end
    return {ref_code, ref_done};
  endfunction

  // reset away from the clock edges, then follow the search edge by edge
  task automatic search (input int stop_after, output bit failed);
    failed = 1'b0;
    @(negedge clk);
    #200 rst_n = 1'b0;
    #1;
    if (code !== 5'b10000 || done !== 1'b0) begin
      failed = 1'b1;
      $display("reset: code %b done %b", code, done);
    end
    @(negedge clk);
    edge_count = 0;
    #200 rst_n = 1'b1;
    #1;
    if ({code, done} !== expected(0)) failed = 1'b1;
    while (edge_count < stop_after) begin
      @(posedge clk);
      #300;
      if ({code, done} !== expected(edge_count)) begin
        failed = 1'b1;
        $display("mode %0d threshold %0d edge %0d: code %b done %b, expected %b",
                 mode, threshold, edge_count, code, done, expected(edge_count));
      end
    end
  endtask

  bit failed;

  initial begin
    // every threshold, code then holding after done
    mode = 0;
    for (threshold = 0; threshold < 32; threshold++) begin
      search(edges_per_search, failed);
      if (code !== threshold[4:0]) begin
        failed = 1'b1;
        $display("threshold %0d: search ended at %0d", threshold, code);
      end
      failures += failed;
      compared++;
    end

    // random comparator decisions
    mode = 1;
    for (int run = 0; run < random_searches; run++) begin
      search(edges_per_search, failed);
      failures += failed;
      compared++;
    end

    // reset in the middle of a search
    mode = 0;
    threshold = 11;
    for (int stop = 1; stop <= 11; stop++) begin
      search(stop, failed);
      failures += failed;
      compared++;
    end
    search(0, failed);
    failures += failed;

    $display("failures = %0d", failures);
    $display("compared = %0d", compared);
    $finish;
  end

endmodule
