// pa_decoder for d_cosim, ON enables only
// The bus is {clk, rst_n, code[5:0], mode, fcount[5:0]} in, {en_m, en_b} out. One vector a side,
// because vlnggen reorders separate ports, and at most 32 bits a vector.
module decoder_en (
  input  logic [14:0] in,
  output logic [16:0] out
);

  logic [14:0] fl_m;
  logic [1:0]  fl_b;

  pa_decoder decoder (
    .clk(in[14]), .rst_n(in[13]), .code(in[12:7]), .mode(in[6]), .fcount(in[5:0]),
    .en_m(out[16:2]), .en_b(out[1:0]), .fl_m(fl_m), .fl_b(fl_b)
  );

endmodule
