// The decoder turns the amplitude code and the mode bit into ON and FLOAT enables for the 17 cells
// of one array half and registers them, so that every enable moves on the same clk edge.
// In float mode the top F = max(fcount, F_MIN) LSBs of the array are floated whatever the code,
// and the code fills the other cells from the bottom until it saturates at 63 - F.
// A code bit that names a floated binary cell turns on the other binary cell instead, which keeps
// the ON capacitance monotonic in the code, and a cell joining the floated set spends one clk
// period in PRE before it floats.

module pa_decoder #(
  // The floor keeps float mode near 6 dB back-off or below, where a floated plate stays inside
  // its ratings. 30 lies under the trimmed float count at every corner (about 32 at ss_hot,
  // 36 at tt), so the trim is never overridden.
  parameter int unsigned F_MIN = 30
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  input  logic        mode,
  input  logic [5:0]  fcount,
  output logic [14:0] en_m,
  output logic [14:0] fl_m,
  output logic [1:0]  en_b,
  output logic [1:0]  fl_b
);

  if (F_MIN > 63) begin : g_check
    $error("F_MIN must fit in the 6-bit float count");
  end

  localparam logic [5:0] FLOOR = 6'(F_MIN);

  logic [5:0]  float_count;
  logic        saturated;
  logic [14:0] float_m, on_m;
  logic [1:0]  float_b, on_b;

  // Floated set
  assign float_count = !mode ? 6'd0 : (fcount < FLOOR) ? FLOOR : fcount;
  assign saturated   = code >= 6'd63 - float_count;

  for (genvar i = 0; i < 15; i++) begin : g_msb
    assign float_m[i] = i + float_count[5:2] >= 15;
    assign on_m[i]    = !float_m[i] && (saturated || i < code[5:2]);
  end

  // Binary cells
  assign float_b = float_count[1:0];
  assign on_b[1] = !float_b[1] && (saturated || code[1] || (code[0] && float_b[0]));
  assign on_b[0] = !float_b[0] && (saturated || code[0] || (code[1] && float_b[1]));

  // Output registers
  // The fl registers also hold the previous floated set, so a cell that is floated now but had
  // fl low is the one that gets PRE (en and fl both high) for this period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_m <= '0;
      fl_m <= '0;
      en_b <= '0;
      fl_b <= '0;
    end else begin
      en_m <= on_m | (float_m & ~fl_m);
      fl_m <= float_m;
      en_b <= on_b | (float_b & ~fl_b);
      fl_b <= float_b;
    end
  end

endmodule
