// pa_model on enables from a case file, for tests/test_model.py
`timescale 1ns / 1ps

module model_ideal_tb;

  logic [14:0] en_m = '0, fl_m = '0;
  logic [1:0]  en_b = '0, fl_b = '0;
  real         amplitude_v, phase_deg, pout_w, pdc_w, de_pct, share_w, plate_w, switch_w, node_v;

  pa_model model (.*);

  string cases, parameters;
  int    file, count, number;
  int    on_msb, float_msb, on_binary, float_binary;

  // Each case line is "parameter_file en_m fl_m en_b fl_b" with the enables in decimal, and each
  // result line is "case NUMBER" and the model's eight outputs.
  initial begin
    if (!$value$plusargs("cases=%s", cases))
      $fatal(1, "model_ideal_tb: give +cases=FILE");
    file = $fopen(cases, "r");
    if (file == 0)
      $fatal(1, "model_ideal_tb: cannot open %s", cases);

    // Let the model's always block reach its event control before the first load
    #1;

    number = 0;
    while (1) begin
      count = $fscanf(file, "%s %d %d %d %d\n", parameters, on_msb, float_msb, on_binary, float_binary);
      if (count == -1)
        break;
      number++;
      if (count != 5)
        $fatal(1, "model_ideal_tb: %s line %0d is not a file and four enables", cases, number);
      model.load(parameters);
      en_m = 15'(on_msb);
      fl_m = 15'(float_msb);
      en_b = 2'(on_binary);
      fl_b = 2'(float_binary);
      #1 $display("case %0d %.16e %.16e %.16e %.16e %.16e %.16e %.16e %.16e", number, amplitude_v,
                  phase_deg, pout_w, pdc_w, de_pct, share_w, plate_w, switch_w);
    end
    $fclose(file);

    $display("model_ideal_tb: %0d cases", number);
    $finish;
  end

endmodule
