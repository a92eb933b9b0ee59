// Self-checking testbench of pa_decoder against the datasheet's rule, with the envelope model on its outputs
`timescale 1ns / 1ps

module pa_decoder_tb;

  localparam int F_NOM = 36;
  localparam int CELLS = 17;
  localparam int RANDOM_CYCLES = 3000;

  // {en, fl} of each cell state
  localparam logic [1:0] OFF = 2'b00, ON = 2'b10, FLOAT = 2'b01, PRE = 2'b11;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic [5:0]  code   = '0;
  logic        mode   = 1'b0;
  logic [5:0]  fcount = '0;
  logic [14:0] en_m, fl_m;
  logic [1:0]  en_b, fl_b;
  real         amplitude_v, phase_deg, pout_w, pdc_w, de_pct, share_w, plate_w, switch_w, node_v;

`ifdef DECODER_F_MIN
  pa_decoder #(.F_MIN(`DECODER_F_MIN)) dut (.*);
`else
  pa_decoder dut (.*);
`endif

  // Built-in parameters unless +model_parameters=FILE is given
  pa_model model (.*);

  // A gate netlist has F_MIN built in and no parameter to read, so its bench is told the value.

  // Optional trace of every sample, so that two decoders can be compared line by line
  int    trace = 0;
  string trace_name;

  int    f_min;
  int    checks, failures, cycle_count;
  int    model_checks, trimmed;
  string model_parameters;
  string phase = "start";

  // Cells 0 to 14 are m0 to m14, 15 is b1 and 16 is b0
  logic [1:0] expected [CELLS];
  logic [1:0] previous [CELLS];

  // Names and weights

  function automatic string cell_name(int index);
    if (index < 15)
      return $sformatf("m%0d", index);
    return index == 15 ? "b1" : "b0";
  endfunction

  function automatic string state_name(logic [1:0] state);
    case (state)
      ON:      return "ON";
      OFF:     return "OFF";
      FLOAT:   return "FLOAT";
      PRE:     return "PRE";
      default: return $sformatf("%b", state);
    endcase
  endfunction

  function automatic int weight(int index);
    if (index < 15)
      return 4;
    return index == 15 ? 2 : 1;
  endfunction

  // Datasheet rule

  function automatic int floated_lsbs(logic float_mode, int count);
    if (float_mode !== 1'b1)
      return 0;
    return count < f_min ? f_min : count;
  endfunction

  function automatic bit in_floated_set(int index, int lsbs);
    if (index < 15)
      return index >= 15 - lsbs / 4;
    if (index == 15)
      return lsbs % 4 >= 2;
    return lsbs % 2 == 1;
  endfunction

  function automatic bit turned_on(int index, int value, int lsbs);
    bit wants_b1, wants_b0;
    if (in_floated_set(index, lsbs))
      return 0;
    if (value >= 63 - lsbs)
      return 1;
    if (index < 15)
      return index < value / 4;
    wants_b1 = value % 4 >= 2;
    wants_b0 = value % 2 == 1;
    if (index == 15)
      return wants_b1 || (wants_b0 && in_floated_set(16, lsbs));
    return wants_b0 || (wants_b1 && in_floated_set(15, lsbs));
  endfunction

  // Cycle model of the output registers, applied at each rising clk edge
  task automatic model_edge();
    int lsbs;
    lsbs = floated_lsbs(mode, fcount);
    for (int index = 0; index < CELLS; index++) begin
      if (!rst_n)
        expected[index] = OFF;
      else if (!in_floated_set(index, lsbs))
        expected[index] = turned_on(index, code, lsbs) ? ON : OFF;
      else if (expected[index] == FLOAT || expected[index] == PRE)
        expected[index] = FLOAT;
      else
        expected[index] = PRE;
    end
  endtask

  // Observed cells

  function automatic logic [1:0] seen(int index);
    if (index < 15)
      return {en_m[index], fl_m[index]};
    return index == 15 ? {en_b[1], fl_b[1]} : {en_b[0], fl_b[0]};
  endfunction

  function automatic int on_capacitance();
    int total;
    total = 0;
    for (int index = 0; index < CELLS; index++)
      if (seen(index) === ON)
        total += weight(index);
    return total;
  endfunction

  // Checks

  task automatic fail(string what);
    failures++;
    $display("FAIL %s, cycle %0d, rst_n %b code %0d mode %b fcount %0d: %s",
             phase, cycle_count, rst_n, code, mode, fcount, what);
  endtask

  task automatic compare(string when);
    if (trace != 0)
      $fdisplay(trace, "%0t %b %0d %b %0d %b %b %b %b", $time, rst_n, code, mode, fcount,
                en_m, fl_m, en_b, fl_b);
    for (int index = 0; index < CELLS; index++) begin
      checks++;
      if (seen(index) !== expected[index])
        fail($sformatf("%s, %s is %s, expected %s", when, cell_name(index),
                       state_name(seen(index)), state_name(expected[index])));
    end
  endtask

  // From the outputs alone, a cell must spend exactly one period in PRE before it floats.
  task automatic check_transitions();
    logic [1:0] now;
    for (int index = 0; index < CELLS; index++) begin
      now = seen(index);
      checks++;
      if (now === PRE && (previous[index] === PRE || previous[index] === FLOAT))
        fail($sformatf("%s went from %s to PRE", cell_name(index), state_name(previous[index])));
      else if (now === FLOAT && previous[index] !== PRE && previous[index] !== FLOAT)
        fail($sformatf("%s went from %s to FLOAT without PRE", cell_name(index),
                       state_name(previous[index])));
      previous[index] = now;
    end
  endtask

  // The floated MSB cells are the top F[5:2] of the array whatever the code.
  task automatic check_floated_top();
    int          lsbs;
    logic [14:0] top;
    lsbs = floated_lsbs(mode, fcount);
    top = '0;
    for (int count = 0; count < lsbs / 4; count++)
      top = {1'b1, top[14:1]};
    checks++;
    if (fl_m !== top)
      fail($sformatf("fl_m is %b, expected the top %0d cells %b", fl_m, lsbs / 4, top));
  endtask

  task automatic hold_samples();
    for (int index = 0; index < CELLS; index++)
      previous[index] = seen(index);
  endtask

  // Stimulus

  task automatic rising_edge(string when);
    cycle_count++;
    clk = 1'b1;
    model_edge();
    #1 compare(when);
    check_transitions();
    if (rst_n)
      check_floated_top();
  endtask

  // Inputs change with clk low, and the outputs are compared before and after the rising edge.
  task automatic cycle(int value, logic float_mode, int count);
    code = 6'(value);
    mode = float_mode;
    fcount = 6'(count);
    #2 compare("before the edge");
    rising_edge("after the edge");
    #1 clk = 1'b0;
    #1;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    for (int index = 0; index < CELLS; index++)
      expected[index] = OFF;
    #0.1 compare("right after rst_n falls");
    hold_samples();
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    #0.1 compare("right after rst_n rises");
  endtask

  // Every code from 0 up at one mode and fcount, with the capacitance rules read from the outputs
  task automatic sweep(logic float_mode, int count);
    int lsbs, capacitance, last;
    lsbs = floated_lsbs(float_mode, count);
    phase = "code sweep";
    last = -1;
    for (int value = 0; value < 64; value++) begin
      cycle(value, float_mode, count);
      capacitance = on_capacitance();

      // ON capacitance never falls (DR-9)
      checks++;
      if (capacitance < last)
        fail($sformatf("ON capacitance fell from %0d to %0d LSB", last, capacitance));
      last = capacitance;

      // Saturation, ground mode and the binary-cell rule
      checks++;
      if (value >= 63 - lsbs) begin
        if (capacitance != 63 - lsbs)
          fail($sformatf("ON capacitance %0d LSB, expected %0d at saturation", capacitance, 63 - lsbs));
      end else if (lsbs % 4 == 0) begin
        if (capacitance != value)
          fail($sformatf("ON capacitance %0d LSB, expected the code", capacitance));
      end else if (lsbs % 4 == 1 && value % 4 == 1) begin
        if (capacitance != value + 1 || seen(15) !== ON)
          fail($sformatf("b0 floated, b1 %s and ON capacitance %0d LSB, expected b1 ON and %0d",
                         state_name(seen(15)), capacitance, value + 1));
      end else if (lsbs % 4 == 2 && value % 4 == 2) begin
        if (capacitance != value - 1 || seen(16) !== ON)
          fail($sformatf("b1 floated, b0 %s and ON capacitance %0d LSB, expected b0 ON and %0d",
                         state_name(seen(16)), capacitance, value - 1));
      end
    end
  endtask

  // Envelope model

  // Two edges, so that a cell that joined the floated set has left PRE
  task automatic settle(int value, logic float_mode, int count);
    cycle(value, float_mode, count);
    cycle(value, float_mode, count);
  endtask

  function automatic string mode_name(logic float_mode);
    return float_mode ? "float mode" : "ground mode";
  endfunction

  // The float count whose state C (float mode, code 63) lies nearest state B (ground mode, code 32)
  // in output power, searched from F_MIN up until state C falls below state B
  task automatic trim_fcount();
    real state_b, state_c, distance, nearest;
    settle(32, 1'b0, 0);
    state_b = pout_w;
    trimmed = f_min;
    checks++;
    model_checks++;
    if (!(state_b > 0.0)) begin
      fail($sformatf("model gives state B no output power (%g W)", state_b));
      return;
    end
    nearest = -1.0;
    for (int count = f_min; count < 64; count++) begin
      settle(63, 1'b1, count);
      state_c = pout_w;
      if (state_c > 0.0) begin
        distance = state_c > state_b ? $ln(state_c / state_b) : $ln(state_b / state_c);
        if (nearest < 0.0 || distance < nearest) begin
          nearest = distance;
          trimmed = count;
        end
      end
      if (state_c < state_b)
        break;
    end
  endtask

  // The model's output amplitude must never fall as the code rises.
  task automatic model_sweep(logic float_mode, int count);
    real last;
    phase = "model sweep";
    settle(0, float_mode, count);
    last = amplitude_v;
    for (int value = 1; value < 64; value++) begin
      cycle(value, float_mode, count);
      checks++;
      model_checks++;
      if (amplitude_v < last)
        fail($sformatf("%s, model amplitude fell from %.6g V to %.6g V", mode_name(float_mode), last,
                       amplitude_v));
      last = amplitude_v;
    end
  endtask

  int seed;
  int draw, value, count;
  logic float_mode;

  initial begin
`ifdef DECODER_NETLIST_F_MIN
    f_min = `DECODER_NETLIST_F_MIN;
`else
    f_min = dut.F_MIN;
`endif
    $display("pa_decoder_tb: F_MIN %0d, F_NOM %0d", f_min, F_NOM);
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0)
        $fatal(1, "cannot open %s", trace_name);
    end
    for (int index = 0; index < CELLS; index++)
      expected[index] = OFF;
    if ($value$plusargs("model_parameters=%s", model_parameters))
      model.load(model_parameters);

    // Start with rst_n high so that reset makes a real falling edge. A reset that is low from
    // time 0 never triggers the flops in Icarus and would leave them at x.
    #1;
    phase = "first reset";
    assert_reset();
    cycle(0, 0, 0);
    release_reset();
    cycle(0, 0, 0);

    // Every code in float mode at every fcount, and in ground mode at the named fcounts and a spread
    for (int sweep_count = 0; sweep_count < 64; sweep_count++) begin
      sweep(1'b1, sweep_count);
      if (sweep_count % 9 == 0 || sweep_count == f_min - 1 || sweep_count == f_min
          || sweep_count == F_NOM || sweep_count == 63)
        sweep(1'b0, sweep_count);
    end

    // Ground to float from every cell ON and from every cell OFF, and back
    phase = "mode changes";
    cycle(63, 0, 0);
    cycle(63, 0, 0);
    cycle(5, 1, f_min);
    cycle(5, 1, f_min);
    cycle(0, 0, 0);
    cycle(0, 0, 0);
    cycle(5, 1, F_NOM);
    cycle(5, 1, F_NOM);
    cycle(62, 0, F_NOM);

    // Float, ground and float on consecutive edges, so PRE goes to ON and back to PRE
    cycle(50, 1, F_NOM);
    cycle(50, 0, F_NOM);
    cycle(50, 1, F_NOM);
    cycle(50, 1, F_NOM);

    // Within float mode, only cells that join the floated set go through PRE
    phase = "fcount steps in float mode";
    cycle(20, 1, f_min);
    cycle(20, 1, f_min);
    cycle(20, 1, 63);
    cycle(20, 1, 63);
    cycle(20, 1, f_min);
    for (int step = 0; step < 64; step++)
      cycle(20, 1, step);
    for (int step = 63; step >= 0; step--)
      cycle(20, 1, step);
    cycle(7, 1, F_NOM + 1);
    cycle(7, 1, F_NOM + 2);
    cycle(7, 1, F_NOM + 3);
    cycle(7, 1, F_NOM + 1);

    // Reset asserted in a burst of float cycles, held over clk edges and released between edges
    phase = "reset in a burst";
    cycle(13, 1, F_NOM);
    cycle(13, 1, F_NOM);
    cycle(40, 1, 63);
    assert_reset();
    cycle(63, 0, 0);
    cycle(63, 1, F_NOM);
    #0.5 release_reset();
    cycle(13, 1, F_NOM);
    cycle(13, 1, F_NOM);

    // Reset asserted and released while clk is high
    phase = "reset with clk high";
    cycle(45, 1, 40);
    #1 rising_edge("after the edge");
    assert_reset();
    #1 clk = 1'b0;
    #1 rising_edge("after an edge under reset");
    release_reset();
    #1 clk = 1'b0;
    #1 cycle(45, 1, 40);
    cycle(45, 1, 40);

    // Model in ground mode and in float mode at the trimmed float count
    phase = "model trim";
    trim_fcount();
    model_sweep(1'b0, trimmed);
    model_sweep(1'b1, trimmed);
    $display("pa_decoder_tb model: trimmed fcount %0d, %0d checks", trimmed, model_checks);

    // Random codes, mode changes, fcounts and resets
    phase = "random walk";
    seed = 20;
    draw = $urandom(seed);
    float_mode = 1'b0;
    count = F_NOM;
    for (int step = 0; step < RANDOM_CYCLES; step++) begin
      draw = $urandom_range(99);
      if (draw < 20)
        float_mode = !float_mode;
      else if (draw < 35)
        count = $urandom_range(63);
      else if (draw < 45)
        count = $urandom_range(f_min < 60 ? f_min + 4 : 63, f_min > 4 ? f_min - 4 : 0);
      else if (draw == 99)
        assert_reset();
      value = $urandom_range(63);
      cycle(value, float_mode, count);
      if (!rst_n && draw < 90)
        release_reset();
    end

    $display("pa_decoder_tb summary: %0d checks, %0d failures", checks, failures);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

endmodule
