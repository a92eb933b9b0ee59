// Envelope model of the PAUFLO array and its output network at the carrier, for one set of enables.
// Each ON cell is a source of (2/pi) vdd2 behind its switch resistance and C, an OFF cell is C to ground
// through its switch, and a floated cell (or one in PRE) is C in series with its bottom-plate capacitance.
// The two halves are solved together through the output network's admittance matrix, and the supply
// power adds the charge-sharing loss of the array and the ON plates' own loss to the sources' power.

module pa_model (
  input  logic [14:0] en_m,
  input  logic [14:0] fl_m,
  input  logic [1:0]  en_b,
  input  logic [1:0]  fl_b,
  output real         amplitude_v,
  output real         phase_deg,
  output real         pout_w,
  output real         pdc_w,
  output real         de_pct,
  output real         share_w,
  output real         plate_w,
  output real         switch_w,
  output real         node_v
);

  localparam real PI = 3.14159265358979;

  // Cell sizes: 0 is an MSB cell, 1 is b1, 2 is b0
  localparam int SIZES = 3;

  // Parameters, set from a cell-run file by load(). The defaults are the model bench's cell runs at tt
  // (signoff sim of bench model at tt on the extracted cells), rounded, for benches that load no file.
  real f0      = 2.44e9;
  real vdd2    = 2.4;
  real c_unit     [SIZES] = '{57.8e-15, 29.4e-15, 14.9e-15};
  real c_bottom   [SIZES] = '{51.3e-15, 28.8e-15, 17.7e-15};
  real r_on       [SIZES] = '{182.0, 380.0, 864.0};
  real r_on_float [SIZES] = '{191.0, 414.0, 1036.0};
  real r_off      [SIZES] = '{108.0, 212.0, 418.0};
  real r_float    [SIZES] = '{170.0, 413.0, 966.0};
  real c_node  = 97.5e-15;
  real p_static = 0.73e-3;

  // Output network seen from rf_p and rf_n: admittance matrix, and the voltage at the load for each
  // summing node with the other one grounded
  real y_pp_re = 12.46e-3, y_pp_im = -18.05e-3, y_pn_re = 3.757e-3, y_pn_im = -9.925e-3;
  real y_np_re = 3.757e-3, y_np_im = -9.925e-3, y_nn_re = 6.697e-3, y_nn_im = -18.29e-3;
  real h_p_re = -0.4343, h_p_im = -0.1165, h_n_re = 0.2006, h_n_im = -0.2052;
  real r_load = 50.0;

  // bumped by load() so that the outputs follow new parameters
  int unsigned loads = 0;

  // Complex helpers on {re, im}

  function automatic real magnitude2(real re, real im);
    return re * re + im * im;
  endfunction

  // 1 / (r + 1/(jwc)) = jwc / (1 + jwcr)
  task automatic series_admittance(input real r, input real c, output real re, output real im);
    real b, d;
    if (c <= 0.0) begin
      re = 0.0;
      im = 0.0;
      return;
    end
    b = 2.0 * PI * f0 * c;
    d = 1.0 + (b * r) * (b * r);
    re = b * b * r / d;
    im = b / d;
  endtask

  function automatic real series_c(real c1, real c2);
    if (c1 <= 0.0 || c2 <= 0.0)
      return 0.0;
    return c1 * c2 / (c1 + c2);
  endfunction

  // Cell states

  function automatic int size_of(int index);
    return index < 15 ? 0 : (index == 15 ? 1 : 2);
  endfunction

  function automatic logic [1:0] state_of(int index);
    if (index < 15)
      return {en_m[index], fl_m[index]};
    return index == 15 ? {en_b[1], fl_b[1]} : {en_b[0], fl_b[0]};
  endfunction

  // A cell's branch from the summing node to ground: its admittance and series resistance
  task automatic branch(input int index, input real on_resistance, output real re, output real im,
                        output real r);
    int s;
    s = size_of(index);
    case (state_of(index))
      2'b10: begin
        r = on_resistance;
        series_admittance(r, c_unit[s], re, im);
      end
      2'b00: begin
        r = r_off[s];
        series_admittance(r, c_unit[s], re, im);
      end
      default: begin
        r = r_float[s];
        series_admittance(r, series_c(c_unit[s], c_bottom[s]), re, im);
      end
    endcase
  endtask

  // Parameter file: one "name value" pair a line, names as the variables above with _msb, _b1 or _b0
  // after a per-size name. Every name must be known, and a name left out keeps its default.
  task automatic load(input string path);
    int fd, count, line;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "pa_model: cannot open %s", path);
    line = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      line++;
      if (count == -1)
        break;
      if (count != 2)
        $fatal(1, "pa_model: %s line %0d is not a name and a number", path, line);
      if (!set(name, value))
        $fatal(1, "pa_model: %s line %0d names no parameter (%s)", path, line, name);
    end
    $fclose(fd);
    loads++;
  endtask

  function automatic bit set(string name, real value);
    string sizes [SIZES] = '{"msb", "b1", "b0"};
    for (int s = 0; s < SIZES; s++) begin
      if (name == {"c_unit_", sizes[s]})   begin c_unit[s] = value;   return 1; end
      if (name == {"c_bottom_", sizes[s]}) begin c_bottom[s] = value; return 1; end
      if (name == {"r_on_", sizes[s]})     begin r_on[s] = value;     return 1; end
      if (name == {"r_on_float_", sizes[s]}) begin r_on_float[s] = value; return 1; end
      if (name == {"r_off_", sizes[s]})    begin r_off[s] = value;    return 1; end
      if (name == {"r_float_", sizes[s]})  begin r_float[s] = value;  return 1; end
    end
    // Icarus compares strings in a case statement wrongly, so each name is tested in turn
    if (name == "f0") f0 = value;
    else if (name == "vdd2") vdd2 = value;
    else if (name == "c_node") c_node = value;
    else if (name == "p_static") p_static = value;
    else if (name == "y_pp_re") y_pp_re = value;
    else if (name == "y_pp_im") y_pp_im = value;
    else if (name == "y_pn_re") y_pn_re = value;
    else if (name == "y_pn_im") y_pn_im = value;
    else if (name == "y_np_re") y_np_re = value;
    else if (name == "y_np_im") y_np_im = value;
    else if (name == "y_nn_re") y_nn_re = value;
    else if (name == "y_nn_im") y_nn_im = value;
    else if (name == "h_p_re") h_p_re = value;
    else if (name == "h_p_im") h_p_im = value;
    else if (name == "h_n_re") h_n_re = value;
    else if (name == "h_n_im") h_n_im = value;
    else if (name == "r_load") r_load = value;
    else
      return 0;
    return 1;
  endfunction

  // Array and network

  always @(en_m, fl_m, en_b, fl_b, loads) begin
    real source, omega;
    real y_re, y_im, j_re, j_im;
    real c_on, c_rest, c_plates;
    real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im;
    real det_re, det_im, det2, n1_re, n1_im, n2_re, n2_im;
    real vp_re, vp_im, vn_re, vn_im, out_re, out_im;
    real cell_re, cell_im, i_re, i_im, sources_w, loss_w;
    real on_re, on_im, rest_re, rest_im, loop_re, loop_im, loop_w;
    real g, v2, r, source_p;
    real switch_on [SIZES];
    int  s;
    logic [1:0] state;

    source = 2.0 / PI * vdd2;
    omega = 2.0 * PI * f0;

    // An ON cell's current leads its source in float mode, where the switch loses more, so each mode
    // has its own switch resistance. Any floated cell (or one in PRE) means float mode.
    for (int size = 0; size < SIZES; size++)
      switch_on[size] = (|fl_m || |fl_b) ? r_on_float[size] : r_on[size];

    // One half: admittance of every cell and the node to ground, and the ON cells' source current.
    // Both halves hold the same cells in the same states, with sources in antiphase.
    y_re = 0.0;
    y_im = omega * c_node;
    j_re = 0.0;
    j_im = 0.0;
    c_on = 0.0;
    c_rest = c_node;
    c_plates = 0.0;
    on_re = 0.0;
    on_im = 0.0;
    for (int index = 0; index < 17; index++) begin
      s = size_of(index);
      state = state_of(index);
      branch(index, switch_on[s], cell_re, cell_im, r);
      case (state)
        2'b10: begin
          j_re += cell_re * source;
          j_im += cell_im * source;
          on_re += cell_re;
          on_im += cell_im;
          c_on += c_unit[s];
          c_plates += c_bottom[s];
        end
        2'b00:
          c_rest += c_unit[s];
        default:
          c_rest += series_c(c_unit[s], c_bottom[s]);
      endcase
      y_re += cell_re;
      y_im += cell_im;
    end

    // Nodal equations [Ynet + diag(Y, Y)] [vp vn]' = [J -J]'
    a_re = y_pp_re + y_re;  a_im = y_pp_im + y_im;
    b_re = y_pn_re;         b_im = y_pn_im;
    c_re = y_np_re;         c_im = y_np_im;
    d_re = y_nn_re + y_re;  d_im = y_nn_im + y_im;
    det_re = a_re * d_re - a_im * d_im - (b_re * c_re - b_im * c_im);
    det_im = a_re * d_im + a_im * d_re - (b_re * c_im + b_im * c_re);
    det2 = magnitude2(det_re, det_im);
    // numerators by Cramer's rule: vp = (J d + J b) / det, vn = (-J a - J c) / det
    n1_re = (j_re * (d_re + b_re) - j_im * (d_im + b_im));
    n1_im = (j_re * (d_im + b_im) + j_im * (d_re + b_re));
    n2_re = -(j_re * (a_re + c_re) - j_im * (a_im + c_im));
    n2_im = -(j_re * (a_im + c_im) + j_im * (a_re + c_re));
    if (det2 > 0.0) begin
      vp_re = (n1_re * det_re + n1_im * det_im) / det2;
      vp_im = (n1_im * det_re - n1_re * det_im) / det2;
      vn_re = (n2_re * det_re + n2_im * det_im) / det2;
      vn_im = (n2_im * det_re - n2_re * det_im) / det2;
    end else begin
      vp_re = 0.0; vp_im = 0.0; vn_re = 0.0; vn_im = 0.0;
    end

    out_re = h_p_re * vp_re - h_p_im * vp_im + h_n_re * vn_re - h_n_im * vn_im;
    out_im = h_p_re * vp_im + h_p_im * vp_re + h_n_re * vn_im + h_n_im * vn_re;
    amplitude_v = $sqrt(magnitude2(out_re, out_im));
    node_v = 0.5 * ($sqrt(magnitude2(vp_re, vp_im)) + $sqrt(magnitude2(vn_re, vn_im)));
    phase_deg = amplitude_v > 0.0 ? $atan2(out_im, out_re) * 180.0 / PI : 0.0;
    pout_w = amplitude_v * amplitude_v / (2.0 * r_load);

    // Sources' power, half a cycle's product of each ON cell's source and current, and the carrier
    // loss in every cell's switch
    sources_w = 0.0;
    loss_w = 0.0;
    for (int index = 0; index < 17; index++) begin
      s = size_of(index);
      state = state_of(index);
      branch(index, switch_on[s], cell_re, cell_im, r);
      // side p: source +source (0 unless ON) against vp; side n: -source against vn
      source_p = state == 2'b10 ? source : 0.0;
      i_re = cell_re * (source_p - vp_re) + cell_im * vp_im;
      i_im = cell_im * (source_p - vp_re) - cell_re * vp_im;
      sources_w += 0.5 * source_p * i_re;
      loss_w += 0.5 * magnitude2(i_re, i_im) * r;
      i_re = cell_re * (-source_p - vn_re) + cell_im * vn_im;
      i_im = cell_im * (-source_p - vn_re) - cell_re * vn_im;
      sources_w += -0.5 * source_p * i_re;
      loss_w += 0.5 * magnitude2(i_re, i_im) * r;
    end

    // The plates step by vdd2 twice a cycle while the summing node cannot follow at once, so the ON
    // capacitance shares charge with the rest of the node, and each ON plate's own capacitance is
    // charged and discharged. Both halves count.
    v2 = vdd2 * vdd2;
    g = c_on + c_rest > 0.0 ? c_on * c_rest / (c_on + c_rest) : 0.0;
    share_w = 2.0 * v2 * f0 * g;
    plate_w = 2.0 * v2 * f0 * c_plates;

    // The charge-sharing loss already holds the carrier part of the current that the ON cells drive
    // into the rest of the node, which the switches' carrier loss counts too. That part is the
    // source driving the ON cells and the rest of the node in series, so it is taken out once.
    rest_re = y_re - on_re;
    rest_im = y_im - on_im;
    loop_w = 0.0;
    if (magnitude2(on_re, on_im) > 0.0 && magnitude2(rest_re, rest_im) > 0.0) begin
      loop_re = on_re / magnitude2(on_re, on_im) + rest_re / magnitude2(rest_re, rest_im);
      loop_im = -on_im / magnitude2(on_re, on_im) - rest_im / magnitude2(rest_re, rest_im);
      loop_w = 2.0 * 0.5 * source * source * loop_re / magnitude2(loop_re, loop_im);
    end
    switch_w = loss_w - loop_w;
    pdc_w = sources_w - loop_w + share_w + plate_w + p_static;
    de_pct = pdc_w > 0.0 ? 100.0 * pout_w / pdc_w : 0.0;
  end

endmodule
