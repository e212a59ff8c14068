module trim_search_cosim (
  input  logic [2:0] in,
  output logic [5:0] out
);

  // one vector each way, because vlnggen orders separate ports its own way
  trim_search search (
    .clk   (in[2]),
    .rst_n (in[1]),
    .cmp   (in[0]),
    .code  (out[5:1]),
    .done  (out[0])
  );

endmodule
