// Real-number model of the LAHM mixing core, its drain nodes and its followers

module lahm_model;

  localparam int DEVICES = 8;
  localparam int PAIRS = 4;
  localparam int HARMONICS = 3;
  localparam int TONES = 64;
  localparam int PATH_POINTS = 16;
  localparam int TABLE = 4096;
  localparam int GDS_TABLE = 66;
  localparam int LOAD_TABLE = 24;
  localparam real PI = 3.14159265358979323846;

  // fitted
  real lo_hz;
  real law_is, law_vt, law_n, law_theta, law_ut;
  real src_dc;
  real gate_dc [DEVICES];
  real gate_amp [DEVICES][1:HARMONICS];
  real gate_phase [DEVICES][1:HARMONICS];
  real sideband_mag [DEVICES];
  real sideband_phase [DEVICES];
  real pair_g0 [PAIRS];
  real pair_gc_mag [PAIRS];
  real pair_gc_phase [PAIRS];
  real pair_idc [PAIRS];
  real load_g_s, load_c_f, load_cm_f, load_tau_s, rsense_ohm;
  real load_rest_s, load_g0_s, gds_vgs0, gds_step;
  real gds_table [GDS_TABLE];
  real load_i [LOAD_TABLE];
  real load_gds [LOAD_TABLE];
  real follower_gain;
  int path_count;
  real path_hz [PATH_POINTS];
  real path_mag [PATH_POINTS];
  real path_phase [PATH_POINTS];

  // stimulus
  int mode;
  real lo_scale;
  real dvt [DEVICES];
  int tone_count;
  real tone_hz [TONES];
  real tone_amp [TONES];
  real tone_phase [TONES];
  real tone_path_mag [TONES];
  real tone_path_phase [TONES];
  real t_stop, dt;
  int sample_every;

  // state
  real load_g, load_cm;
  real pair_gds [PAIRS];
  real load_current [PAIRS];
  real pump_current [PAIRS][TABLE + 1];
  real pump_slope [PAIRS][TABLE + 1];
  real pump_curvature [PAIRS][TABLE + 1];
  real pump_cubic [PAIRS][TABLE + 1];
  real pump_sideband_re [PAIRS][TABLE + 1];
  real pump_sideband_im [PAIRS][TABLE + 1];
  real drain [PAIRS];
  real branch [PAIRS];

  // pairs ip, in, qp, qn hold devices 0 and 4, 2 and 6, 1 and 5, 3 and 7
  function automatic int device(input int p, input int side);
    case (p)
      0: return 0 + 4 * side;
      1: return 2 + 4 * side;
      2: return 1 + 4 * side;
      default: return 3 + 4 * side;
    endcase
  endfunction

  function automatic int channel(input int p);
    return p / 2;
  endfunction

  // drain current law and its slope
  function automatic real softplus(input real x);
    if (x > 0.0)
      return x + $ln(1.0 + $exp(-x));
    return $ln(1.0 + $exp(x));
  endfunction

  function automatic real logistic(input real x);
    if (x > 0.0)
      return 1.0 / (1.0 + $exp(-x));
    return $exp(x) / (1.0 + $exp(x));
  endfunction

  function automatic real law_current(input real vgs, input real shift);
    real u, q;
    u = 2.0 * law_n * law_ut;
    q = softplus((vgs - law_vt - shift) / u);
    return law_is * q * q / (1.0 + law_theta * u * q);
  endfunction

  function automatic real law_slope(input real vgs, input real shift);
    real u, x, q, d;
    u = 2.0 * law_n * law_ut;
    x = (vgs - law_vt - shift) / u;
    q = softplus(x);
    d = 1.0 + law_theta * u * q;
    return law_is * q * (2.0 + law_theta * u * q) / (d * d) * logistic(x) / u;
  endfunction

  // drain conductance of a mixing device against vgs, and of a load against its current
  function automatic real device_gds(input real vgs);
    real position;
    int n;
    position = (vgs - gds_vgs0) / gds_step;
    if (position <= 0.0)
      return gds_table[0];
    if (position >= GDS_TABLE - 1)
      return gds_table[GDS_TABLE - 1];
    n = $rtoi(position);
    return gds_table[n] + (position - n) * (gds_table[n + 1] - gds_table[n]);
  endfunction

  function automatic real load_conductance(input real current);
    if (current <= load_i[0])
      return load_gds[0];
    for (int n = 1; n < LOAD_TABLE; n++)
      if (current <= load_i[n])
        return load_gds[n - 1] + (current - load_i[n - 1]) / (load_i[n] - load_i[n - 1]) * (load_gds[n] - load_gds[n - 1]);
    return load_gds[LOAD_TABLE - 1];
  endfunction

  // gate k's LO waveform at LO phase theta
  function automatic real gate_voltage(input int k, input real theta);
    real v;
    v = gate_dc[k];
    for (int h = 1; h <= HARMONICS; h++)
      v += lo_scale * gate_amp[k][h] * $cos(h * theta + gate_phase[k][h]);
    return v;
  endfunction

  // rf path from the port to the gates, linear between its measured points
  task automatic rf_path(input real hz, output real mag, output real phase);
    real w;
    if (hz < path_hz[0] || hz > path_hz[path_count - 1])
      $fatal(1, "tone at %g Hz lies outside the rf path's points, %g to %g Hz", hz, path_hz[0],
             path_hz[path_count - 1]);
    for (int n = 1; n < path_count; n++)
      if (hz <= path_hz[n]) begin
        w = (hz - path_hz[n - 1]) / (path_hz[n] - path_hz[n - 1]);
        mag = path_mag[n - 1] + w * (path_mag[n] - path_mag[n - 1]);
        phase = path_phase[n - 1] + w * (path_phase[n] - path_phase[n - 1]);
        return;
      end
  endtask

  // rf at every gate
  function automatic real rf_gate_voltage(input real t);
    real v;
    v = 0.0;
    for (int n = 0; n < tone_count; n++)
      v += tone_path_mag[n] * tone_amp[n] * $cos(2.0 * PI * tone_hz[n] * t + tone_phase[n] + tone_path_phase[n]);
    return v;
  endfunction

  // the rf's lower sideband at each gate, left by the gate capacitance that the lo modulates,
  // as a complex envelope at the tone less the lo; a gate's own ratio multiplies it
  task automatic rf_sideband(input real t, output real re, output real im);
    real angle;
    re = 0.0;
    im = 0.0;
    for (int n = 0; n < tone_count; n++) begin
      angle = 2.0 * PI * (tone_hz[n] - lo_hz) * t + tone_phase[n] + tone_path_phase[n];
      re += tone_path_mag[n] * tone_amp[n] * $cos(angle);
      im += tone_path_mag[n] * tone_amp[n] * $sin(angle);
    end
  endtask

  function automatic string pair_name(input int p);
    case (p)
      0: return "ip";
      1: return "in";
      2: return "qp";
      default: return "qn";
    endcase
  endfunction

  // Each pair's current and g(t) are tabulated over one LO period and interpolated in the time
  // loop, since evaluating the law at every step made a run about four times slower.
  task automatic pump;
    real theta, vgs, i, g, g_up, g_down, gc_re, gc_im;
    real device_idc [DEVICES];
    real device_g0 [DEVICES];
    real device_gc_re [DEVICES];
    real device_gc_im [DEVICES];
    real device_out [DEVICES];
    real conducting [DEVICES];
    int k;

    for (int p = 0; p < PAIRS; p++)
      for (int m = 0; m <= TABLE; m++) begin
        pump_current[p][m] = 0.0;
        pump_slope[p][m] = 0.0;
        pump_curvature[p][m] = 0.0;
        pump_cubic[p][m] = 0.0;
        pump_sideband_re[p][m] = 0.0;
        pump_sideband_im[p][m] = 0.0;
      end

    for (k = 0; k < DEVICES; k++) begin
      device_idc[k] = 0.0;
      device_g0[k] = 0.0;
      device_gc_re[k] = 0.0;
      device_gc_im[k] = 0.0;
      device_out[k] = 0.0;
      conducting[k] = 0.0;
    end

    // law along each gate waveform
    for (int p = 0; p < PAIRS; p++)
      for (int side = 0; side < 2; side++) begin
        k = device(p, side);
        for (int m = 0; m < TABLE; m++) begin
          theta = 2.0 * PI * m / TABLE;
          vgs = gate_voltage(k, theta) - src_dc;
          if (vgs - dvt[k] > law_vt)
            conducting[k] += 1.0 / TABLE;
          if (mode == 1) begin
            i = law_current(vgs, dvt[k]);
            g = law_slope(vgs, dvt[k]);
            pump_current[p][m] += i;
            pump_slope[p][m] += g;

            // second and third derivatives by central difference of the slope, 1 mV apart
            g_up = law_slope(vgs + 1e-3, dvt[k]);
            g_down = law_slope(vgs - 1e-3, dvt[k]);
            pump_curvature[p][m] += (g_up - g_down) / 2e-3;
            pump_cubic[p][m] += (g_up - 2.0 * g + g_down) / 1e-6;

            // the sideband grows with the lo that modulates the gate capacitance
            pump_sideband_re[p][m] += g * lo_scale * sideband_mag[k] * $cos(sideband_phase[k]);
            pump_sideband_im[p][m] += g * lo_scale * sideband_mag[k] * $sin(sideband_phase[k]);
            device_idc[k] += i / TABLE;
            device_g0[k] += g / TABLE;
            device_gc_re[k] += g * $cos(2.0 * theta) / TABLE;
            device_gc_im[k] += g * $sin(2.0 * theta) / TABLE;
            device_out[k] += device_gds(vgs) / TABLE;
          end
        end
      end

    for (k = 0; k < DEVICES; k++)
      $display("device%0d_conduction_deg = %.9g", k, 180.0 * conducting[k]);

    for (int p = 0; p < PAIRS; p++) begin
      if (mode == 1) begin
        pair_idc[p] = device_idc[device(p, 0)] + device_idc[device(p, 1)];
        pair_g0[p] = 0.5 * (device_g0[device(p, 0)] + device_g0[device(p, 1)]);
        pair_gds[p] = device_out[device(p, 0)] + device_out[device(p, 1)];
        gc_re = device_gc_re[device(p, 0)] + device_gc_re[device(p, 1)];
        gc_im = device_gc_im[device(p, 0)] + device_gc_im[device(p, 1)];
        pair_gc_mag[p] = $sqrt(gc_re * gc_re + gc_im * gc_im);
        pair_gc_phase[p] = $atan2(gc_im, gc_re);
        $display("pair_%s_g0 = %.9g", pair_name(p), pair_g0[p]);
        $display("pair_%s_gc_mag = %.9g", pair_name(p), pair_gc_mag[p]);
        $display("pair_%s_gc_phase = %.9g", pair_name(p), pair_gc_phase[p]);
      end else
        for (int m = 0; m < TABLE; m++) begin
          theta = 2.0 * PI * m / TABLE;
          pump_current[p][m] = pair_idc[p];
          pump_slope[p][m] = 2.0 * pair_g0[p] + 2.0 * pair_gc_mag[p] * $cos(2.0 * theta - pair_gc_phase[p]);
        end
      pump_current[p][TABLE] = pump_current[p][0];
      pump_slope[p][TABLE] = pump_slope[p][0];
      pump_curvature[p][TABLE] = pump_curvature[p][0];
      pump_cubic[p][TABLE] = pump_cubic[p][0];
      pump_sideband_re[p][TABLE] = pump_sideband_re[p][0];
      pump_sideband_im[p][TABLE] = pump_sideband_im[p][0];
      $display("pair_%s_idc = %.9g", pair_name(p), pair_idc[p]);
    end
  endtask

  // I_pair(t) + g v_rf + g' v_rf^2 / 2 + g'' v_rf^3 / 6 + Re{g kappa sideband}, between the LO-period
  // points m and m + 1; the curvature and sideband terms are zero in measured mode, whose Gc holds them
  function automatic real pair_current(input int p, input int m, input real w, input real v_rf,
                                       input real side_re, input real side_im);
    real i, g, c, d, k_re, k_im;
    i = pump_current[p][m] + w * (pump_current[p][m + 1] - pump_current[p][m]);
    g = pump_slope[p][m] + w * (pump_slope[p][m + 1] - pump_slope[p][m]);
    c = pump_curvature[p][m] + w * (pump_curvature[p][m + 1] - pump_curvature[p][m]);
    d = pump_cubic[p][m] + w * (pump_cubic[p][m + 1] - pump_cubic[p][m]);
    k_re = pump_sideband_re[p][m] + w * (pump_sideband_re[p][m + 1] - pump_sideband_re[p][m]);
    k_im = pump_sideband_im[p][m] + w * (pump_sideband_im[p][m + 1] - pump_sideband_im[p][m]);
    return i + v_rf * (g + v_rf * (c / 2.0 + v_rf * d / 6.0)) + k_re * side_re - k_im * side_im;
  endfunction

  // load conductance, each pair's load current and the drain nodes at their DC solution;
  // in law mode the pairs' and the load's own conductance follow the drive, and the gate
  // feedback's capacitance follows g0, through which it returns
  task automatic bias;
    real mean_idc, mean_gds, mean_g0;
    mean_idc = 0.25 * (pair_idc[0] + pair_idc[1] + pair_idc[2] + pair_idc[3]);
    if (mode == 1) begin
      mean_gds = 0.25 * (pair_gds[0] + pair_gds[1] + pair_gds[2] + pair_gds[3]);
      mean_g0 = 0.25 * (pair_g0[0] + pair_g0[1] + pair_g0[2] + pair_g0[3]);
      load_g = 1.0 / rsense_ohm + load_rest_s + mean_gds + load_conductance(mean_idc);
      load_cm = load_cm_f * mean_g0 / load_g0_s;
    end else begin
      load_g = load_g_s;
      load_cm = load_cm_f;
    end
    if (!(load_g > 0.0) || !(load_c_f > 0.0) || load_cm < 0.0 || !(load_tau_s > 0.0))
      $fatal(1, "the drain node needs a passive load, g = %g, c = %g, cm = %g, tau = %g",
             load_g, load_c_f, load_cm, load_tau_s);
    $display("rl_ohm = %.9g", 1.0 / load_g);
    for (int p = 0; p < PAIRS; p++)
      load_current[p] = 0.5 * (pair_idc[2 * channel(p)] + pair_idc[2 * channel(p) + 1]);
    for (int p = 0; p < PAIRS; p++) begin
      drain[p] = -(pair_idc[p] - load_current[p]) / load_g;
      branch[p] = drain[p];
    end
  endtask

  task automatic run(input int out);
    real t, cycles, position, w, v_rf, side_re, side_im, out_i, out_q, source, v, u;
    real gb, a11, a12, a21, a22, p11, p12, p21, p22, det, m11, m12, m21, m22, n1, n2, mag, phase;
    int steps, samples, m, next_sample;

    pump();
    bias();

    // load admittance g + jwc + jw cm / (1 + jw tau): cout at the drain and cm through
    // tau / cm, x' = A x + b s with s = i_load - i_pair, trapezoidal with the current held
    gb = load_cm / load_tau_s;
    a11 = -(load_g + gb) / load_c_f;
    a12 = gb / load_c_f;
    a21 = load_cm > 0.0 ? gb / load_cm : 0.0;
    a22 = -a21;
    p11 = 1.0 - 0.5 * dt * a11;
    p12 = -0.5 * dt * a12;
    p21 = -0.5 * dt * a21;
    p22 = 1.0 - 0.5 * dt * a22;
    det = p11 * p22 - p12 * p21;
    m11 = (p22 * (1.0 + 0.5 * dt * a11) - p12 * 0.5 * dt * a21) / det;
    m12 = (p22 * 0.5 * dt * a12 - p12 * (1.0 + 0.5 * dt * a22)) / det;
    m21 = (-p21 * (1.0 + 0.5 * dt * a11) + p11 * 0.5 * dt * a21) / det;
    m22 = (-p21 * 0.5 * dt * a12 + p11 * (1.0 + 0.5 * dt * a22)) / det;
    n1 = p22 * dt / load_c_f / det;
    n2 = -p21 * dt / load_c_f / det;

    for (int n = 0; n < tone_count; n++) begin
      rf_path(tone_hz[n], mag, phase);
      tone_path_mag[n] = mag;
      tone_path_phase[n] = phase;
    end

    steps = $rtoi(t_stop / dt + 0.5);
    samples = 0;
    next_sample = 0;
    $fwrite(out, "time out_i out_q v_ip v_in v_qp v_qn\n");
    for (int step = 0; step <= steps; step++) begin
      t = step * dt;
      if (step == next_sample) begin
        out_i = follower_gain * (drain[0] - drain[1]);
        out_q = follower_gain * (drain[2] - drain[3]);
        $fwrite(out, "%.12e %.12e %.12e %.12e %.12e %.12e %.12e\n",
                t, out_i, out_q, drain[0], drain[1], drain[2], drain[3]);
        samples++;
        next_sample += sample_every;
      end

      cycles = lo_hz * t;
      position = (cycles - $floor(cycles)) * TABLE;
      m = $rtoi(position);
      w = position - m;
      v_rf = rf_gate_voltage(t);
      rf_sideband(t, side_re, side_im);
      for (int p = 0; p < PAIRS; p++) begin
        source = load_current[p] - pair_current(p, m, w, v_rf, side_re, side_im);
        v = drain[p];
        u = branch[p];
        drain[p] = m11 * v + m12 * u + n1 * source;
        branch[p] = m21 * v + m22 * u + n2 * source;
      end
    end
    $display("samples = %0d", samples);
  endtask

endmodule


module lahm_top;

  localparam int ENTRIES = 512;

  lahm_model model ();

  string names [ENTRIES];
  real values [ENTRIES];
  bit taken [ENTRIES];
  int count;

  function automatic int find(input string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real take(input string name);
    int i;
    i = find(name);
    if (i < 0)
      $fatal(1, "parameter %s is missing", name);
    taken[i] = 1;
    return values[i];
  endfunction

  function automatic int take_count(input string name, input int least, input int most);
    real value;
    value = take(name);
    if (value != $rtoi(value) || value < least || value > most)
      $fatal(1, "parameter %s = %g is not a whole number from %0d to %0d", name, value, least, most);
    return $rtoi(value);
  endfunction

  // a known name that this mode leaves unused
  function automatic void allow(input string name);
    int i;
    i = find(name);
    if (i >= 0)
      taken[i] = 1;
  endfunction

  // a law-mode stimulus, which measured mode accepts only at its neutral value
  function automatic void allow_neutral(input string name, input real neutral);
    int i;
    i = find(name);
    if (i < 0)
      return;
    if (values[i] != neutral)
      $fatal(1, "parameter %s = %g acts only in law mode (mode 1)", name, values[i]);
    taken[i] = 1;
  endfunction

  function automatic void read_parameters(input string path);
    int file, got;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    count = 0;
    while (!$feof(file)) begin
      got = $fscanf(file, "%s %f", name, value);
      if (got == 2) begin
        if (find(name) >= 0)
          $fatal(1, "parameter %s is given twice", name);
        if (count == ENTRIES)
          $fatal(1, "more than %0d parameters in %s", ENTRIES, path);
        names[count] = name;
        values[count] = value;
        taken[count] = 0;
        count++;
      end else if (got == 1)
        $fatal(1, "parameter %s has no numeric value in %s", name, path);
    end
    $fclose(file);
  endfunction

  function automatic void set_parameters;
    string pair;
    bit law;

    model.mode = take_count("mode", 0, 1);
    law = model.mode == 1;

    model.lo_hz = take("lo_hz");
    model.law_vt = take("law_vt");
    model.src_dc = take("src_dc");
    for (int k = 0; k < model.DEVICES; k++) begin
      model.gate_dc[k] = take($sformatf("gate%0d_dc", k));
      for (int h = 1; h <= model.HARMONICS; h++) begin
        model.gate_amp[k][h] = take($sformatf("gate%0d_h%0d_amp", k, h));
        model.gate_phase[k][h] = take($sformatf("gate%0d_h%0d_phase", k, h));
      end
    end
    model.load_c_f = take("load_c_f");
    model.load_cm_f = take("load_cm_f");
    model.load_tau_s = take("load_tau_s");
    model.follower_gain = take("follower_gain");
    allow("match_gain");
    allow("match_phase");
    allow("rf_divider");
    allow("rf_divider_phase");
    allow("lo_divider");
    model.path_count = take_count("path_count", 2, model.PATH_POINTS);
    for (int n = 0; n < model.path_count; n++) begin
      model.path_hz[n] = take($sformatf("path%0d_hz", n));
      model.path_mag[n] = take($sformatf("path%0d_mag", n));
      model.path_phase[n] = take($sformatf("path%0d_phase", n));
      if (n > 0 && !(model.path_hz[n] > model.path_hz[n - 1]))
        $fatal(1, "parameter path%0d_hz does not rise", n);
    end

    if (law) begin
      model.law_is = take("law_is");
      model.law_n = take("law_n");
      model.law_theta = take("law_theta");
      model.law_ut = take("law_ut");
      model.rsense_ohm = take("rsense_ohm");
      model.load_rest_s = take("load_rest_s");
      model.load_g0_s = take("load_g0_s");
      model.gds_vgs0 = take("gds_vgs0");
      model.gds_step = take("gds_step");
      if (!(model.gds_step > 0.0))
        $fatal(1, "parameter gds_step = %g is not positive", model.gds_step);
      for (int n = 0; n < model.GDS_TABLE; n++)
        model.gds_table[n] = take($sformatf("gds%0d", n));
      for (int n = 0; n < model.LOAD_TABLE; n++) begin
        model.load_i[n] = take($sformatf("load_i%0d", n));
        model.load_gds[n] = take($sformatf("load_gds%0d", n));
        if (n > 0 && !(model.load_i[n] > model.load_i[n - 1]))
          $fatal(1, "parameter load_i%0d does not rise", n);
      end
      model.lo_scale = take("lo_scale");
      for (int k = 0; k < model.DEVICES; k++)
        model.dvt[k] = take($sformatf("dvt%0d", k));
      for (int k = 0; k < model.DEVICES; k++) begin
        model.sideband_mag[k] = take($sformatf("gate%0d_sideband_mag", k));
        model.sideband_phase[k] = take($sformatf("gate%0d_sideband_phase", k));
      end
      allow("load_g_s");
    end else begin
      model.load_g_s = take("load_g_s");
      model.lo_scale = 1.0;
      for (int k = 0; k < model.DEVICES; k++)
        model.dvt[k] = 0.0;
      allow("law_is");
      allow("law_n");
      allow("law_theta");
      allow("law_ut");
      allow("rsense_ohm");
      allow("load_rest_s");
      allow("load_g0_s");
      allow("gds_vgs0");
      allow("gds_step");
      for (int n = 0; n < model.GDS_TABLE; n++)
        allow($sformatf("gds%0d", n));
      for (int n = 0; n < model.LOAD_TABLE; n++) begin
        allow($sformatf("load_i%0d", n));
        allow($sformatf("load_gds%0d", n));
      end
      allow_neutral("lo_scale", 1.0);
      for (int k = 0; k < model.DEVICES; k++) begin
        allow_neutral($sformatf("dvt%0d", k), 0.0);
        allow($sformatf("gate%0d_sideband_mag", k));
        allow($sformatf("gate%0d_sideband_phase", k));
      end
    end

    for (int p = 0; p < model.PAIRS; p++) begin
      pair = model.pair_name(p);
      if (law) begin
        allow($sformatf("pair_%s_g0", pair));
        allow($sformatf("pair_%s_gc_mag", pair));
        allow($sformatf("pair_%s_gc_phase", pair));
        allow($sformatf("pair_%s_idc", pair));
      end else begin
        model.pair_g0[p] = take($sformatf("pair_%s_g0", pair));
        model.pair_gc_mag[p] = take($sformatf("pair_%s_gc_mag", pair));
        model.pair_gc_phase[p] = take($sformatf("pair_%s_gc_phase", pair));
        model.pair_idc[p] = take($sformatf("pair_%s_idc", pair));
      end
    end

    model.tone_count = take_count("tone_count", 0, model.TONES);
    for (int n = 0; n < model.tone_count; n++) begin
      model.tone_hz[n] = take($sformatf("tone%0d_hz", n));
      model.tone_amp[n] = take($sformatf("tone%0d_amp", n));
      model.tone_phase[n] = take($sformatf("tone%0d_phase", n));
    end

    model.t_stop = take("t_stop");
    model.dt = take("dt");
    model.sample_every = take_count("sample_every", 1, 1000000);
    if (model.dt <= 0.0 || model.t_stop < model.dt)
      $fatal(1, "t_stop = %g and dt = %g give no steps", model.t_stop, model.dt);

    for (int i = 0; i < count; i++)
      if (!taken[i])
        $fatal(1, "unknown parameter %s", names[i]);
  endfunction

  initial begin
    string params, samples;
    int out;
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "no +params=PATH");
    if (!$value$plusargs("out=%s", samples))
      $fatal(1, "no +out=PATH");
    read_parameters(params);
    set_parameters();
    out = $fopen(samples, "w");
    if (out == 0)
      $fatal(1, "cannot open sample file %s", samples);
    model.run(out);
    $fclose(out);
  end

endmodule
