// ==============================================================================
// mt_frontend.sv   behavioural tank, detector and slicer for the search
// ==============================================================================

`timescale 1ns / 1ps

module mt_frontend (
  input  logic       clk,
  input  logic [7:0] tune,
  input  logic [7:0] q,
  input  logic       damp,
  input  logic       lowgain,
  input  logic       az,
  input  logic [2:0] thr,
  output logic       pulse
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  localparam real PI         = 3.141592653589793;
  localparam real L_TANK     = 2.0e-9;     // differential, the tank coil
  localparam real CLOCK_NS   = 15.625;
  localparam int  SUBSTEPS   = 10;
  localparam real FC_HZ      = 4.5e9;
  localparam real DF_HZ      = 400e6;
  localparam real TSUB_NS    = 500.0;
  localparam real SOURCE_OHM = 100.0;
  localparam real G_MIN_S    = 5e-6;       // numerical floor of the tank's bandwidth
  localparam int  TRANSFERS  = 57;
  localparam int  TONES      = 9;
  localparam int  LEVELS     = 15;
  localparam int  LG_ROWS    = 9;

  // The noise floor of the tank is kT/C of its 0.6 pF. The slicer's residue
  // after auto-zero and its drift are its budgets (0.3 mV at 3 sigma, 0.3 mV
  // in 20 us), both above what the slicer benches read.
  localparam real A_NOISE_V  = 80e-6;
  localparam real AZ_RESID_V = 0.3e-3;
  localparam real DRIFT_V_NS = -0.3e-3 / 20e3;

  // ----------------------------------------------------------------------------
  // Corner tables, from tools/frontend_tables.py
  // ----------------------------------------------------------------------------
  string corner;
  real   vdd_v, temp_c, loss_tc, dac_tc, damp_tc;
  real   peak_mid_v, peak_top_v, tau1_ns, tau2_ns, quiet_shift_v;
  bit    quiet_read;
  int    tune_ref, osc_code, peak_mid_q;
  real   f_low [0:255];
  real   g_low [0:255];
  real   f_high[0:255];
  real   g_high[0:255];
  real   shift [0:255];
  real   g_dac [0:255];
  int    lg_code[0:LG_ROWS-1];
  real   lg_f_low [0:LG_ROWS-1];
  real   lg_g_low [0:LG_ROWS-1];
  real   lg_f_high[0:LG_ROWS-1];
  real   lg_g_high[0:LG_ROWS-1];
  real   tr_f  [0:TRANSFERS-1];
  real   tr_y  [0:1][0:TRANSFERS-1];
  real   cp_emf[0:TONES-1];
  real   cp_g  [0:1][0:TONES-1];
  real   cv_amp[0:1][0:LEVELS-1];
  real   cv_out[0:1][0:LEVELS-1];
  real   swing_power;

  // ----------------------------------------------------------------------------
  // Case settings, written by the bench
  // ----------------------------------------------------------------------------
  real p_dbm       = -60.0;
  bit  input_on    = 1'b1;
  real delta_temp  = 0.0;
  real loss_scale  = 1.0;
  real dac_scale   = 1.0;
  real det_offset  = 0.0;

  // ----------------------------------------------------------------------------
  // State and monitors
  // ----------------------------------------------------------------------------
  real   t_ns;
  real   amp_re, amp_im;   // tank envelope, differential, in the carrier's frame
  real   amp_v;
  real   mid_v;            // first filter section
  real   out_v;
  real   stored_v;
  real   peak_over_v;      // largest tank node lift above vdd by oscillation
  real   height_v;         // detector output less its offset
  real   peak_h;           // largest detector output since the bench cleared it
  real   mark_v;           // bench's level for its own pulse timing
  real   cross_t[0:15];
  int    n_cross;
  bit    above;

  // ----------------------------------------------------------------------------
  // Table reader
  // ----------------------------------------------------------------------------
  function automatic void bad_row(input string path, input string line);
    $display("ERROR frontend: bad row in %s: %s", path, line);
    $fatal(1);
  endfunction

  task automatic load(input string path);
    int    fd, code, count, state;
    int    rows_tune, rows_q, rows_lg, rows_tr, rows_cp, rows_cv[0:1];
    string line, key;
    real   a, b, c, d;
    bit    ended;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR frontend: cannot open %s", path);
      $fatal(1);
    end
    rows_tune = 0;
    rows_q    = 0;
    rows_lg   = 0;
    rows_tr   = 0;
    rows_cp   = 0;
    rows_cv   = '{0, 0};
    ended     = 0;
    osc_code  = -1;
    tau1_ns   = -1.0;
    tau2_ns   = -1.0;
    quiet_read = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      count = $sscanf(line, "%s", key);
      if (count != 1 || key.substr(0, 0) == "#") continue;
      if (key == "corner") begin
        count = $sscanf(line, "%s %s", key, corner);
      end else if (key == "tune") begin
        count = $sscanf(line, "%s %d %f %f %f %f", key, code, a, b, c, d);
        if (count != 6 || code < 0 || code > 255) bad_row(path, line);
        f_low[code]  = a * 1e9;
        g_low[code]  = b * 1e-6;
        f_high[code] = c * 1e9;
        g_high[code] = d * 1e-6;
        rows_tune++;
      end else if (key == "q") begin
        count = $sscanf(line, "%s %d %f %f", key, code, a, b);
        if (count != 4 || code < 0 || code > 255) bad_row(path, line);
        shift[code] = a * 1e6;
        g_dac[code] = b * 1e-6;
        rows_q++;
      end else if (key == "tunelg") begin
        count = $sscanf(line, "%s %d %f %f %f %f", key, code, a, b, c, d);
        if (count != 6 || rows_lg >= LG_ROWS || code < 0 || code > 255) bad_row(path, line);
        lg_code[rows_lg]   = code;
        lg_f_low[rows_lg]  = a * 1e9;
        lg_g_low[rows_lg]  = b * 1e-6;
        lg_f_high[rows_lg] = c * 1e9;
        lg_g_high[rows_lg] = d * 1e-6;
        rows_lg++;
      end else if (key == "transfer") begin
        count = $sscanf(line, "%s %f %f %f", key, a, b, c);
        if (count != 4 || rows_tr >= TRANSFERS || b <= 0.0 || c <= 0.0) bad_row(path, line);
        tr_f[rows_tr]    = a * 1e9;
        tr_y[0][rows_tr] = b * 1e-3;
        tr_y[1][rows_tr] = c * 1e-3;
        rows_tr++;
      end else if (key == "compress") begin
        count = $sscanf(line, "%s %f %f %f", key, a, b, c);
        if (count != 4 || rows_cp >= TONES || a <= 0.0 || b <= 0.0 || c <= 0.0) bad_row(path, line);
        cp_emf[rows_cp]  = a * 1e-3;
        cp_g[0][rows_cp] = b;
        cp_g[1][rows_cp] = c;
        rows_cp++;
      end else if (key == "conversion") begin
        count = $sscanf(line, "%s %d %f %f", key, state, a, b);
        if (count != 4 || state < 0 || state > 1 || rows_cv[state] >= LEVELS || a <= 0.0)
          bad_row(path, line);
        cv_amp[state][rows_cv[state]] = a * 1e-3;
        cv_out[state][rows_cv[state]] = b * 1e-3;
        rows_cv[state]++;
      end else if (key == "end") begin
        ended = 1;
      end else begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2) bad_row(path, line);
        if      (key == "vdd_v")          vdd_v      = a;
        else if (key == "temp_c")         temp_c     = a;
        else if (key == "tune_ref")       tune_ref   = int'(a);
        else if (key == "osc_code")       osc_code   = int'(a);
        else if (key == "loss_tc")        loss_tc    = a;
        else if (key == "dac_tc")         dac_tc     = a;
        else if (key == "damp_tc")        damp_tc    = a;
        else if (key == "peak_mid_q")     peak_mid_q = int'(a);
        else if (key == "peak_mid_v")     peak_mid_v = a;
        else if (key == "peak_top_v")     peak_top_v = a;
        else if (key == "filter_tau1_ns") tau1_ns    = a;
        else if (key == "filter_tau2_ns") tau2_ns    = a;
        else if (key == "quiet_shift_mv") begin
          quiet_shift_v = a * 1e-3;
          quiet_read    = 1'b1;
        end
        else begin
          $display("ERROR frontend: unknown key %s in %s", key, path);
          $fatal(1);
        end
      end
    end
    $fclose(fd);
    if (rows_tune != 256 || rows_q != 256 || rows_lg != LG_ROWS || rows_tr != TRANSFERS
        || rows_cp != TONES || rows_cv[0] != LEVELS || rows_cv[1] != LEVELS || !ended
        || osc_code < 0 || tau1_ns <= 0.0 || tau2_ns <= 0.0 || !quiet_read) begin
      $display("ERROR frontend: %s holds %0d tune, %0d q, %0d tunelg, %0d transfer, %0d compress and %0d+%0d conversion rows",
               path, rows_tune, rows_q, rows_lg, rows_tr, rows_cp, rows_cv[0], rows_cv[1]);
      $fatal(1);
    end
    swing_power = 0.5;
    if (peak_mid_v > vdd_v && peak_top_v > peak_mid_v) begin
      a = excess(peak_mid_q, tune_ref, 1'b0, 1'b0) / excess(255, tune_ref, 1'b0, 1'b0);
      if (a > 0.0 && a < 1.0) swing_power = $ln((peak_mid_v - vdd_v) / (peak_top_v - vdd_v)) / $ln(a);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Tank figures at the given codes
  // ----------------------------------------------------------------------------
  // With lowgain high the tank moves by the difference read at every 32nd
  // tune code, interpolated between them.
  function automatic real lowgain_delta(input int t, input bit dmp, input bit centre_wanted);
    int  k;
    real x, d0, d1;
    k = 0;
    while (k < LG_ROWS - 2 && lg_code[k + 1] < t) k++;
    x  = real'(t - lg_code[k]) / real'(lg_code[k + 1] - lg_code[k]);
    if (centre_wanted) begin
      d0 = (dmp ? lg_f_high[k] - f_high[lg_code[k]] : lg_f_low[k] - f_low[lg_code[k]]);
      d1 = (dmp ? lg_f_high[k + 1] - f_high[lg_code[k + 1]] : lg_f_low[k + 1] - f_low[lg_code[k + 1]]);
    end else begin
      d0 = (dmp ? lg_g_high[k] - g_high[lg_code[k]] : lg_g_low[k] - g_low[lg_code[k]]);
      d1 = (dmp ? lg_g_high[k + 1] - g_high[lg_code[k + 1]] : lg_g_low[k + 1] - g_low[lg_code[k + 1]]);
    end
    return d0 + (d1 - d0) * x;
  endfunction

  function automatic real centre(input int t, input int qc, input bit dmp, input bit lg = 1'b0);
    real f;
    f = (dmp ? f_high[t] : f_low[t]) + shift[qc];
    if (lg) f += lowgain_delta(t, dmp, 1'b1);
    return f;
  endfunction

  function automatic real loss(input int t, input bit dmp, input bit lg = 1'b0);
    real g;
    g = g_low[t] * loss_scale * (1.0 + loss_tc * delta_temp);
    if (dmp) g += (g_high[t] - g_low[t]) * (1.0 + damp_tc * delta_temp);
    if (lg)  g += lowgain_delta(t, dmp, 1'b0);
    return g;
  endfunction

  function automatic real pair(input int qc);
    return g_dac[qc] * dac_scale * (1.0 + dac_tc * delta_temp);
  endfunction

  function automatic real net(input int t, input int qc, input bit dmp, input bit lg = 1'b0);
    return loss(t, dmp, lg) - pair(qc);
  endfunction

  function automatic real excess(input int qc, input int t, input bit dmp, input bit lg = 1'b0);
    return pair(qc) - loss(t, dmp, lg);
  endfunction

  function automatic real loaded_q(input int t, input int qc, input bit dmp, input bit lg = 1'b0);
    real g;
    g = net(t, qc, dmp, lg);
    if (g <= 0.0) return 1e9;
    return 1.0 / (2.0 * PI * centre(t, qc, dmp, lg) * L_TANK * g);
  endfunction

  // Oscillation amplitude (differential) where the net conductance is negative
  function automatic real limit_amp(input int t, input int qc, input bit dmp, input bit lg);
    real x;
    x = excess(qc, t, dmp, lg) / (g_dac[255] - g_low[tune_ref]);
    if (x <= 0.0) return 0.0;
    return 2.0 * (peak_top_v - vdd_v) * $pow(x, swing_power);
  endfunction

  function automatic real carrier_hz(input real time_ns);
    real x;
    x = time_ns / TSUB_NS - $floor(time_ns / TSUB_NS);
    return (x < 0.5) ? FC_HZ + DF_HZ * (4.0 * x - 1.0) : FC_HZ + DF_HZ * (3.0 - 4.0 * x);
  endfunction

  // ----------------------------------------------------------------------------
  // Input, gain and compression
  // ----------------------------------------------------------------------------
  function automatic real emf_v(input real level_dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * $pow(10.0, level_dbm / 10.0));
  endfunction

  // Current into the tank per volt of EMF at the carrier frequency
  function automatic real transfer(input real f_hz, input bit lg);
    int  k;
    real x;
    if (f_hz <= tr_f[0]) return tr_y[lg][0];
    if (f_hz >= tr_f[TRANSFERS - 1]) return tr_y[lg][TRANSFERS - 1];
    k = int'($floor((f_hz - tr_f[0]) / (tr_f[1] - tr_f[0])));
    if (k > TRANSFERS - 2) k = TRANSFERS - 2;
    x = (f_hz - tr_f[k]) / (tr_f[k + 1] - tr_f[k]);
    return tr_y[lg][k] + (tr_y[lg][k + 1] - tr_y[lg][k]) * x;
  endfunction

  // Gain of the input over its small-signal value, held past the last level
  function automatic real compression(input real emf, input bit lg);
    int  k;
    real x;
    if (emf <= cp_emf[0]) return 1.0;
    if (emf >= cp_emf[TONES - 1]) return cp_g[lg][TONES - 1];
    k = 0;
    while (k < TONES - 2 && cp_emf[k + 1] < emf) k++;
    x = $ln(emf / cp_emf[k]) / $ln(cp_emf[k + 1] / cp_emf[k]);
    return cp_g[lg][k] + (cp_g[lg][k + 1] - cp_g[lg][k]) * x;
  endfunction

  // EMF times the compression of the input at the case's level
  function automatic real drive_emf(input bit lg);
    real emf;
    if (!input_on) return 0.0;
    emf = emf_v(p_dbm);
    return emf * compression(emf, lg);
  endfunction

  // ----------------------------------------------------------------------------
  // Detector conversion
  // ----------------------------------------------------------------------------
  // A power law between the table's levels, the square law below the first
  // and the last output held above the last, as the model does. The quiet
  // level moves by the table's shift while lowgain is high.
  function automatic real detector(input real amp, input bit lg);
    return conversion(amp, lg) + (lg ? quiet_shift_v : 0.0);
  endfunction

  function automatic real conversion(input real amp, input bit lg);
    int  k;
    real x;
    if (amp <= 0.0) return 0.0;
    if (amp <= cv_amp[lg][0]) return cv_out[lg][0] * (amp / cv_amp[lg][0]) ** 2;
    if (amp >= cv_amp[lg][LEVELS - 1]) return cv_out[lg][LEVELS - 1];
    k = 0;
    while (k < LEVELS - 2 && cv_amp[lg][k + 1] < amp) k++;
    if (cv_out[lg][k] <= 0.0 || cv_out[lg][k + 1] <= 0.0)
      return cv_out[lg][k] + (cv_out[lg][k + 1] - cv_out[lg][k]) * (amp - cv_amp[lg][k]) / (cv_amp[lg][k + 1] - cv_amp[lg][k]);
    x = $ln(amp / cv_amp[lg][k]) / $ln(cv_amp[lg][k + 1] / cv_amp[lg][k]);
    return cv_out[lg][k] * $exp(x * $ln(cv_out[lg][k + 1] / cv_out[lg][k]));
  endfunction

  function automatic real threshold_v(input logic [2:0] code);
    return (code >= 3'd5) ? 32e-3 : (1e-3 * (1 << code));
  endfunction

  // ----------------------------------------------------------------------------
  // Envelope step
  // ----------------------------------------------------------------------------
  // The envelope in the carrier's frame has the pole -g/2C + j(w0 - w), held
  // over each substep, and the drive I/2C. The oscillation limits its own
  // growth through g, which falls toward zero at the limit amplitude.
  task automatic step_amp(input real g_net, input real f0, input real current,
                          input real a_lim, input real dt_ns);
    real c_diff, g_eff, sigma, omega, decay, cs, sn, er, ei, pr, pi, den, fr, fi, ur, ui, mag;
    c_diff = 1.0 / ((2.0 * PI * f0) ** 2 * L_TANK);
    mag    = $sqrt(amp_re * amp_re + amp_im * amp_im);
    g_eff  = g_net;
    if (g_net < 0.0 && a_lim > 0.0) g_eff = g_net * (1.0 - (mag / a_lim) ** 2);
    if (g_eff >= 0.0 && g_eff < G_MIN_S) g_eff = G_MIN_S;
    if (g_eff < 0.0 && g_eff > -G_MIN_S) g_eff = -G_MIN_S;
    sigma = -g_eff / (2.0 * c_diff);
    omega = 2.0 * PI * (f0 - carrier_hz(t_ns));
    decay = $exp(sigma * dt_ns * 1e-9);
    cs    = $cos(omega * dt_ns * 1e-9);
    sn    = $sin(omega * dt_ns * 1e-9);
    er    = decay * cs;
    ei    = decay * sn;
    // (e - 1)/p times the drive
    den = sigma * sigma + omega * omega;
    pr  = sigma / den;
    pi  = -omega / den;
    fr  = (er - 1.0) * pr - ei * pi;
    fi  = (er - 1.0) * pi + ei * pr;
    ur  = amp_re * er - amp_im * ei + fr * current / (2.0 * c_diff);
    ui  = amp_re * ei + amp_im * er + fi * current / (2.0 * c_diff);
    amp_re = ur;
    amp_im = ui;
    mag = $sqrt(amp_re * amp_re + amp_im * amp_im);
    if (mag < A_NOISE_V) begin
      if (mag > 0.0) begin
        amp_re = amp_re * A_NOISE_V / mag;
        amp_im = amp_im * A_NOISE_V / mag;
      end else begin
        amp_re = A_NOISE_V;
        amp_im = 0.0;
      end
      mag = A_NOISE_V;
    end
    amp_v = mag;
  endtask

  // ----------------------------------------------------------------------------
  // Detector output over one sweep, off line
  // ----------------------------------------------------------------------------
  // Highest and lowest filtered output over the second of two subcarrier
  // periods at the given codes and level, with the live state kept.
  task automatic sweep_span(input int t, input int qc, input bit dmp, input bit lg, input real level,
                            output real out_max, output real out_min);
    real keep_t, keep_re, keep_im, keep_amp, keep_mid, keep_out, keep_p, dt, h, emf, g_net, f0;
    bit  keep_on;
    keep_t   = t_ns;
    keep_re  = amp_re;
    keep_im  = amp_im;
    keep_amp = amp_v;
    keep_mid = mid_v;
    keep_out = out_v;
    keep_p   = p_dbm;
    keep_on  = input_on;
    p_dbm    = level;
    input_on = 1'b1;
    t_ns     = 0.0;
    amp_re   = A_NOISE_V;
    amp_im   = 0.0;
    mid_v    = 0.0;
    out_v    = 0.0;
    out_max  = -1.0;
    out_min  = 1.0;
    dt       = CLOCK_NS / SUBSTEPS;
    emf      = drive_emf(lg);
    g_net    = net(t, qc, dmp, lg);
    f0       = centre(t, qc, dmp, lg);
    while (t_ns < 2.0 * TSUB_NS) begin
      step_amp(g_net, f0, emf * transfer(carrier_hz(t_ns), lg), limit_amp(t, qc, dmp, lg), dt);
      h     = detector(amp_v, lg);
      mid_v = mid_v + (h - mid_v) * (1.0 - $exp(-dt / tau1_ns));
      out_v = out_v + (mid_v - out_v) * (1.0 - $exp(-dt / tau2_ns));
      t_ns += dt;
      if (t_ns >= TSUB_NS) begin
        if (out_v > out_max) out_max = out_v;
        if (out_v < out_min) out_min = out_v;
      end
    end
    t_ns     = keep_t;
    amp_re   = keep_re;
    amp_im   = keep_im;
    amp_v    = keep_amp;
    mid_v    = keep_mid;
    out_v    = keep_out;
    p_dbm    = keep_p;
    input_on = keep_on;
  endtask

  // ----------------------------------------------------------------------------
  // Reset of the analog state between cases
  // ----------------------------------------------------------------------------
  task automatic restart(input real time_ns);
    t_ns        = time_ns;
    amp_re      = A_NOISE_V;
    amp_im      = 0.0;
    amp_v       = A_NOISE_V;
    mid_v       = 0.0;
    out_v       = det_offset;
    stored_v    = det_offset;
    peak_over_v = 0.0;
    height_v    = 0.0;
    peak_h      = 0.0;
    mark_v      = 0.0;
    n_cross     = 0;
    above       = 1'b0;
  endtask

  initial begin
    pulse = 1'b0;
    restart(0.0);
  end

  // ----------------------------------------------------------------------------
  // One clock of the tank, detector and slicer
  // ----------------------------------------------------------------------------
  always @(posedge clk) begin : clock_step
    real g_net, f0, a_lim, h, dt, k1, k2, emf;
    int  k;
    dt    = CLOCK_NS / SUBSTEPS;
    k1    = 1.0 - $exp(-dt / tau1_ns);
    k2    = 1.0 - $exp(-dt / tau2_ns);
    g_net = net(tune, q, damp, lowgain);
    f0    = centre(tune, q, damp, lowgain);
    a_lim = limit_amp(tune, q, damp, lowgain);
    emf   = drive_emf(lowgain);
    for (k = 0; k < SUBSTEPS; k++) begin
      step_amp(g_net, f0, emf * transfer(carrier_hz(t_ns), lowgain), a_lim, dt);
      if (g_net < 0.0 && amp_v / 2.0 > peak_over_v) peak_over_v = amp_v / 2.0;
      h     = detector(amp_v, lowgain);
      mid_v = mid_v + (h - mid_v) * k1;
      out_v = out_v + (mid_v + det_offset - out_v) * k2;
      if (az) stored_v = out_v + AZ_RESID_V;
      else    stored_v = stored_v + DRIFT_V_NS * dt;
      t_ns += dt;

      // bench's own pulse timing, half height with hysteresis
      h = out_v - det_offset;
      if (h > peak_h) peak_h = h;
      if (mark_v > 0.0 && !above && h > mark_v) begin
        above = 1'b1;
        if (n_cross < 16) cross_t[n_cross] = t_ns;
        n_cross++;
      end else if (above && h < 0.8 * mark_v) begin
        above = 1'b0;
      end
    end
    height_v = out_v - det_offset;
    pulse <= !az && (out_v - stored_v > threshold_v(thr));
  end

endmodule
