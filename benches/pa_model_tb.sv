// Sweep of the envelope model through the decoder: every code in ground mode, and every code in float
// mode at each fcount from F_MIN up, one CSV line each
`timescale 1ns / 1ps

module pa_model_tb;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b0;
  logic [5:0]  code   = '0;
  logic        mode   = 1'b0;
  logic [5:0]  fcount = '0;
  logic [14:0] en_m, fl_m;
  logic [1:0]  en_b, fl_b;
  real         amplitude_v, phase_deg, pout_w, pdc_w, de_pct, share_w, plate_w, switch_w, node_v;

  pa_decoder decoder (.*);
  pa_model model (.*);

  string parameters, output_name;
  int    out;

  // Two clk edges per point, so that a cell that joined the floated set has left PRE
  task automatic point(input logic float_mode, input int count, input int value);
    mode = float_mode;
    fcount = 6'(count);
    code = 6'(value);
    repeat (2) begin
      #2.5 clk = 1'b1;
      #2.5 clk = 1'b0;
    end
    #0.1;
    if ((|(en_m & fl_m)) || (|(en_b & fl_b)))
      $fatal(1, "pa_model_tb: a cell is still in PRE at mode %0d fcount %0d code %0d", float_mode, count, value);
    $fdisplay(out, "%0d,%0d,%0d,%.9e,%.6f,%.9e,%.9e,%.6f,%.9e,%.9e,%.9e,%.9e", float_mode, count, value,
              amplitude_v, phase_deg, pout_w, pdc_w, de_pct, share_w, plate_w, switch_w, node_v);
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "pa_model_tb: give +parameters=FILE");
    if (!$value$plusargs("out=%s", output_name))
      $fatal(1, "pa_model_tb: give +out=FILE");
    model.load(parameters);
    out = $fopen(output_name, "w");
    if (out == 0)
      $fatal(1, "pa_model_tb: cannot write %s", output_name);
    $fdisplay(out, "mode,fcount,code,amplitude_v,phase_deg,pout_w,pdc_w,de_pct,share_w,plate_w,switch_w,node_v");

    #1 rst_n = 1'b1;
    for (int value = 0; value < 64; value++)
      point(1'b0, 0, value);
    for (int count = decoder.F_MIN; count < 64; count++)
      for (int value = 0; value < 64; value++)
        point(1'b1, count, value);

    $fclose(out);
    $display("pa_model_tb: %0d points written to %s", 64 * (65 - decoder.F_MIN), output_name);
    $finish;
  end

endmodule
