// pa_decoder for d_cosim, FLOAT enables only
// Same input bus as decoder_en, {fl_m, fl_b} out.
module decoder_fl (
  input  logic [14:0] in,
  output logic [16:0] out
);

  logic [14:0] en_m;
  logic [1:0]  en_b;

  pa_decoder decoder (
    .clk(in[14]), .rst_n(in[13]), .code(in[12:7]), .mode(in[6]), .fcount(in[5:0]),
    .en_m(en_m), .en_b(en_b), .fl_m(out[16:2]), .fl_b(out[1:0])
  );

endmodule
