`timescale 1ns / 1ps

module tb_reset;

  localparam int period = 1000;

  logic       clk = 1'b0;
  logic       run_clock = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       done;

  trim_search dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .done  (done)
  );

  always #(period / 2) if (run_clock) clk = ~clk;

  int unknown_outputs = 0;
  int samples = 0;
  int seed = 77;
  bit watching = 1'b0;

  task automatic sample;
    logic [5:0] outputs;
    int         unknown;
    outputs = {code, done};
    unknown = 0;
    for (int i = 0; i < 6; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    end
    samples++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("%0t: unknown output, code %b done %b", $time, code, done);
    end
  endtask

  always @(posedge clk or negedge clk) begin
    if (watching) begin
      #1 sample;
    end
  end

  always @(negedge clk) begin
    if (watching && rst_n === 1'b1) cmp <= #150 $random(seed);
  end

  initial begin
    // clocked with cmp unknown, so the registers start unknown
    run_clock = 1'b1;
    repeat (3) @(posedge clk);

    // reset between edges, then with the clock stopped
    #200 rst_n = 1'b0;
    watching = 1'b1;
    #1 sample;
    repeat (3) @(posedge clk);
    @(negedge clk);
    run_clock = 1'b0;
    #2000 sample;
    run_clock = 1'b1;
    repeat (2) @(posedge clk);

    // release with known comparator decisions, through done and after
    @(negedge clk);
    cmp = 1'b1;
    #300 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    // reset again while done, and a second search
    #300 rst_n = 1'b0;
    #1 sample;
    #400 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #10;

    if (samples < 80) begin
      $display("error: only %0d samples", samples);
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
