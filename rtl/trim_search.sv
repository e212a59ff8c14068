module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done
);

  logic [3:0] cycle;
  logic [4:0] probe;
  logic       cmp_q;
  logic       decide;

  // the first edge after reset release only starts the count, and bit 4 is sampled on the second
  assign decide = (cycle != 4'd0) && !cycle[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= 4'd0;
      probe <= 5'b10000;
      code  <= 5'b10000;
      cmp_q <= 1'b0;
      done  <= 1'b0;
    end else if (!done) begin
      cycle <= cycle + 4'd1;
      cmp_q <= cmp;

      // keep or clear the bit under test, then try the next one
      if (decide) begin
        code  <= (code & ~probe) | (cmp_q ? probe : 5'b0) | (probe >> 1);
        probe <= probe >> 1;
      end

      if (cycle == 4'd11)
        done <= 1'b1;
    end
  end

endmodule
