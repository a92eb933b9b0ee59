// pa_decoder testbench, driven by a vector file from tests/test_decoder.py
`timescale 1ns / 1ps

module decoder_tb;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic [5:0]  code   = '0;
  logic        mode   = 1'b0;
  logic [5:0]  fcount = '0;
  logic [14:0] en_m, fl_m;
  logic [1:0]  en_b, fl_b;

`ifdef DECODER_F_MIN
  pa_decoder #(.F_MIN(`DECODER_F_MIN)) dut (.*);
`else
  pa_decoder dut (.*);
`endif

  string vectors;
  int    file;
  int    clock_edge, reset_value, code_value, mode_value, fcount_value;

  // Each vector line is "edge rst_n code mode fcount". Inputs are applied with clk low, and the
  // outputs are printed once before the optional rising edge and once after it.
  initial begin
    // The cell netlist has F_MIN built in, with no parameter to print
`ifdef DECODER_NETLIST
    $display("F_MIN -1");
`else
    $display("F_MIN %0d", dut.F_MIN);
`endif
    if (!$value$plusargs("vectors=%s", vectors))
      $fatal(1, "no +vectors= file given");
    file = $fopen(vectors, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", vectors);

    // Start with rst_n high so that the first reset vector makes a real falling edge. A reset
    // that is low from time 0 never triggers the flops and would leave them at X.
    #1;

    while ($fscanf(file, "%d %d %d %d %d", clock_edge, reset_value, code_value, mode_value,
                   fcount_value) == 5) begin
      rst_n  = reset_value[0];
      code   = code_value[5:0];
      mode   = mode_value[0];
      fcount = fcount_value[5:0];
      #1 $write("%b %b %b %b ", en_m, fl_m, en_b, fl_b);
      if (clock_edge != 0)
        clk = 1'b1;
      #1 $display("%b %b %b %b", en_m, fl_m, en_b, fl_b);
      #1 clk = 1'b0;
      #2;
    end

    $fclose(file);
    $finish;
  end

endmodule
