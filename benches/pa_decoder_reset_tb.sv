// pa_decoder reset test, for the RTL and for a gate netlist
`timescale 1ns / 1ps

module pa_decoder_reset_tb;

  localparam int BURST_CYCLES = 200;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic [5:0]  code   = '0;
  logic        mode   = 1'b0;
  logic [5:0]  fcount = '0;
  logic [14:0] en_m, fl_m;
  logic [1:0]  en_b, fl_b;

  pa_decoder dut (.*);

  bit    reset_seen;
  int    samples, unknowns, cells_not_off;
  string phase = "before reset";

  task automatic report(string kind, string when);
    $display("%s %s, %s, rst_n %b code %0d mode %b fcount %0d: en_m %b fl_m %b en_b %b fl_b %b",
             kind, phase, when, rst_n, code, mode, fcount, en_m, fl_m, en_b, fl_b);
  endtask

  // Every output bit counts once per sample, from the first falling edge of rst_n on.
  task automatic sample(string when);
    int unknown_bits, lit;
    if (!reset_seen)
      return;
    samples++;
    unknown_bits = $countbits({en_m, fl_m, en_b, fl_b}, 'x, 'z);
    if (unknown_bits != 0) begin
      unknowns += unknown_bits;
      report("UNKNOWN", when);
    end

    // Under reset every cell must be OFF
    if (!rst_n) begin
      lit = 0;
      for (int index = 0; index < 15; index++)
        lit += (en_m[index] === 1'b1 || fl_m[index] === 1'b1);
      for (int index = 0; index < 2; index++)
        lit += (en_b[index] === 1'b1 || fl_b[index] === 1'b1);
      if (lit != 0) begin
        cells_not_off += lit;
        report("NOT_OFF", when);
      end
    end
  endtask

  task automatic apply(int value, logic float_mode, int count);
    code = 6'(value);
    mode = float_mode;
    fcount = 6'(count);
  endtask

  // Inputs change with clk low
  task automatic cycle(int value, logic float_mode, int count);
    apply(value, float_mode, count);
    #1 sample("inputs changed");
    #1 clk = 1'b1;
    #1 sample("after the edge");
    #1 clk = 1'b0;
    #1 sample("clk low");
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.1 sample("right after rst_n falls");
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    #0.1 sample("right after rst_n rises");
  endtask

  logic float_mode;

  initial begin
    // No reset and no clk yet, inputs changing
    for (int step = 0; step < 8; step++) begin
      apply($urandom_range(63), step[0], $urandom_range(63));
      #2;
    end

    // clk starts only once rst_n is low, so that a flop that reset misses is still unknown under
    // reset. A clk edge before reset would load it from the inputs and hide it.
    phase = "first reset";
    assert_reset();
    cycle(63, 0, 0);
    cycle(40, 1, 36);
    cycle(5, 1, 63);
    #0.5 release_reset();

    // Burst of codes and mode changes, with a second reset asserted while cells are ON and floated
    phase = "burst";
    float_mode = 1'b1;
    for (int step = 0; step < BURST_CYCLES; step++) begin
      if (step % 7 == 3)
        float_mode = !float_mode;
      cycle($urandom_range(63), float_mode, $urandom_range(63));
      if (step == BURST_CYCLES / 2) begin
        phase = "second reset";
        cycle(40, 1, 36);
        assert_reset();
        cycle(63, 0, 0);
        cycle(20, 1, 30);
        release_reset();
        phase = "burst";
      end
    end

    $display("pa_decoder_reset_tb summary: %0d samples, %0d unknown bits, %0d cells not OFF under reset",
             samples, unknowns, cells_not_off);
    $finish;
  end

endmodule
