// ==============================================================================
// mt_frontend.sv   behavioural tank, detector and slicer for the search
// ==============================================================================

`timescale 1ns / 1ps

module mt_frontend (
  input  logic       clk,
  input  logic [7:0] tune,
  input  logic [7:0] q,
  input  logic       damp,
  input  logic       az,
  input  logic [2:0] thr,
  output logic       pulse
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  localparam real PI         = 3.141592653589793;
  localparam real L_TANK     = 2.0e-9;     // differential
  localparam real CLOCK_NS   = 15.625;
  localparam int  SUBSTEPS   = 25;
  localparam real FC_HZ      = 4.5e9;
  localparam real DF_HZ      = 400e6;
  localparam real TSUB_NS    = 500.0;
  localparam real A60_V      = 19e-3;      // tank swing at -60 dBm and Q 80, first-cut estimate
  localparam real A_NOISE_V  = 80e-6;      // kT/C of the tank
  localparam real H_LOG_V    = 0.3;        // scale of the chain's compression
  localparam real TAU_OUT_NS = 5.0;        // output filter
  localparam real G_MIN_S    = 5e-6;
  localparam real AZ_RESID_V = 0.3e-3;     // offset after auto-zero
  localparam real DRIFT_V_NS = -0.3e-3 / 20e3;

  // ----------------------------------------------------------------------------
  // Corner tables, from tools/frontend_tables.py
  // ----------------------------------------------------------------------------
  string corner;
  real   vdd_v, temp_c, loss_tc, dac_tc, damp_tc;
  real   peak_mid_v, peak_top_v;
  int    tune_ref, osc_code, peak_mid_q;
  real   f_low [0:255];
  real   g_low [0:255];
  real   f_high[0:255];
  real   g_high[0:255];
  real   shift [0:255];
  real   g_dac [0:255];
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
  real   amp_v;
  real   out_v;
  real   stored_v;
  real   k_det;
  real   peak_over_v;    // largest tank node lift above vdd by oscillation
  real   height_v;       // detector output less its offset
  real   peak_h;         // largest detector output since the bench cleared it
  real   mark_v;         // bench's level for its own pulse timing
  real   cross_t[0:15];
  int    n_cross;
  bit    above;

  // ----------------------------------------------------------------------------
  // Table reader
  // ----------------------------------------------------------------------------
  task automatic load(input string path);
    int    fd, code, count, rows_tune, rows_q;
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
    ended     = 0;
    osc_code  = -1;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      count = $sscanf(line, "%s", key);
      if (count != 1 || key.substr(0, 0) == "#") continue;
      if (key == "corner") begin
        count = $sscanf(line, "%s %s", key, corner);
      end else if (key == "tune") begin
        count = $sscanf(line, "%s %d %f %f %f %f", key, code, a, b, c, d);
        if (count != 6 || code < 0 || code > 255) begin
          $display("ERROR frontend: bad tune row in %s: %s", path, line);
          $fatal(1);
        end
        f_low[code]  = a * 1e9;
        g_low[code]  = b * 1e-6;
        f_high[code] = c * 1e9;
        g_high[code] = d * 1e-6;
        rows_tune++;
      end else if (key == "q") begin
        count = $sscanf(line, "%s %d %f %f", key, code, a, b);
        if (count != 4 || code < 0 || code > 255) begin
          $display("ERROR frontend: bad q row in %s: %s", path, line);
          $fatal(1);
        end
        shift[code] = a * 1e6;
        g_dac[code] = b * 1e-6;
        rows_q++;
      end else if (key == "end") begin
        ended = 1;
      end else begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2) begin
          $display("ERROR frontend: bad line in %s: %s", path, line);
          $fatal(1);
        end
        if      (key == "vdd_v")      vdd_v      = a;
        else if (key == "temp_c")     temp_c     = a;
        else if (key == "tune_ref")   tune_ref   = int'(a);
        else if (key == "osc_code")   osc_code   = int'(a);
        else if (key == "loss_tc")    loss_tc    = a;
        else if (key == "dac_tc")     dac_tc     = a;
        else if (key == "damp_tc")    damp_tc    = a;
        else if (key == "peak_mid_q") peak_mid_q = int'(a);
        else if (key == "peak_mid_v") peak_mid_v = a;
        else if (key == "peak_top_v") peak_top_v = a;
        else begin
          $display("ERROR frontend: unknown key %s in %s", key, path);
          $fatal(1);
        end
      end
    end
    $fclose(fd);
    if (rows_tune != 256 || rows_q != 256 || !ended || osc_code < 0) begin
      $display("ERROR frontend: %s holds %0d tune and %0d q rows", path, rows_tune, rows_q);
      $fatal(1);
    end
    swing_power = 0.5;
    if (peak_mid_v > vdd_v && peak_top_v > peak_mid_v) begin
      a = excess(peak_mid_q, tune_ref, 1'b0) / excess(255, tune_ref, 1'b0);
      if (a > 0.0 && a < 1.0) swing_power = $ln((peak_mid_v - vdd_v) / (peak_top_v - vdd_v)) / $ln(a);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Tank figures at the given codes
  // ----------------------------------------------------------------------------
  function automatic real centre(input int t, input int qc, input bit dmp);
    return (dmp ? f_high[t] : f_low[t]) + shift[qc];
  endfunction

  function automatic real loss(input int t, input bit dmp);
    real g;
    g = g_low[t] * loss_scale * (1.0 + loss_tc * delta_temp);
    if (dmp) g += (g_high[t] - g_low[t]) * (1.0 + damp_tc * delta_temp);
    return g;
  endfunction

  function automatic real pair(input int qc);
    return g_dac[qc] * dac_scale * (1.0 + dac_tc * delta_temp);
  endfunction

  function automatic real net(input int t, input int qc, input bit dmp);
    return loss(t, dmp) - pair(qc);
  endfunction

  function automatic real excess(input int qc, input int t, input bit dmp);
    return pair(qc) - loss(t, dmp);
  endfunction

  function automatic real loaded_q(input int t, input int qc, input bit dmp);
    real g;
    g = net(t, qc, dmp);
    if (g <= 0.0) return 1e9;
    return 1.0 / (2.0 * PI * centre(t, qc, dmp) * L_TANK * g);
  endfunction

  // Oscillation amplitude (differential) where the net conductance is negative
  function automatic real limit_amp(input int t, input int qc, input bit dmp);
    real x;
    x = excess(qc, t, dmp) / (g_dac[255] - g_low[tune_ref]);
    if (x <= 0.0) return 0.0;
    return 2.0 * (peak_top_v - vdd_v) * $pow(x, swing_power);
  endfunction

  function automatic real carrier_hz(input real time_ns);
    real x;
    x = time_ns / TSUB_NS - $floor(time_ns / TSUB_NS);
    return (x < 0.5) ? FC_HZ + DF_HZ * (4.0 * x - 1.0) : FC_HZ + DF_HZ * (3.0 - 4.0 * x);
  endfunction

  // ----------------------------------------------------------------------------
  // Envelope step
  // ----------------------------------------------------------------------------
  // The detuning is taken as quasi-static. At Q 80 the sweep crosses the
  // tank's width in about three time constants, so this holds there, and near
  // threshold it overstates how closely the tank follows the carrier.
  function automatic real step_amp(input real a_now, input real g_net, input real f0,
                                   input real drive, input real a_lim, input real dt_ns);
    real c_diff, bw, detune_b, g_eff, drive_eff, a_ss, rate;
    c_diff = 1.0 / ((2.0 * PI * f0) ** 2 * L_TANK);
    g_eff  = g_net;
    if (g_net < 0.0 && a_lim > 0.0) g_eff = g_net * (1.0 - (a_now / a_lim) ** 2);
    bw        = (g_eff < 0.0 ? -g_eff : g_eff);
    if (bw < G_MIN_S) bw = G_MIN_S;
    detune_b  = 2.0 * c_diff * 2.0 * PI * (carrier_hz(t_ns) - f0);
    drive_eff = drive * bw / $sqrt(bw * bw + detune_b * detune_b);
    if ((g_eff < 0.0 ? -g_eff : g_eff) < 1e-9) return a_now + drive_eff * dt_ns * 1e-9 / (2.0 * c_diff);
    a_ss = drive_eff / g_eff;
    rate = g_eff / (2.0 * c_diff);
    return a_ss + (a_now - a_ss) * $exp(-rate * dt_ns * 1e-9);
  endfunction

  function automatic real drive_amp();
    real g80;
    if (!input_on) return 0.0;
    g80 = 1.0 / (80.0 * 2.0 * PI * FC_HZ * L_TANK);
    return A60_V * g80 * $pow(10.0, (p_dbm + 60.0) / 20.0);
  endfunction

  // Detector gain so that a -60 dBm crossing at Q 80 gives the corner's pulse
  task automatic calibrate(input real h60_v);
    real a, a_peak, g80, keep_t, keep_p;
    bit  keep_on;
    keep_t  = t_ns;
    keep_p  = p_dbm;
    keep_on = input_on;
    p_dbm    = -60.0;
    input_on = 1'b1;
    g80    = 1.0 / (80.0 * 2.0 * PI * FC_HZ * L_TANK);
    a      = 0.0;
    a_peak = 0.0;
    for (t_ns = 0.0; t_ns < TSUB_NS; t_ns += 0.25) begin
      a = step_amp(a, g80, FC_HZ, drive_amp(), 0.0, 0.25);
      if (a > a_peak) a_peak = a;
    end
    k_det    = H_LOG_V * ($exp(h60_v / H_LOG_V) - 1.0) / (a_peak * a_peak);
    t_ns     = keep_t;
    p_dbm    = keep_p;
    input_on = keep_on;
  endtask

  function automatic real threshold_v(input logic [2:0] code);
    return (code >= 3'd5) ? 32e-3 : (1e-3 * (1 << code));
  endfunction

  // ----------------------------------------------------------------------------
  // Reset of the analog state between cases
  // ----------------------------------------------------------------------------
  task automatic restart(input real time_ns);
    t_ns        = time_ns;
    amp_v       = A_NOISE_V;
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
    pulse  = 1'b0;
    k_det  = 0.0;
    restart(0.0);
  end

  // ----------------------------------------------------------------------------
  // One clock of the tank, detector and slicer
  // ----------------------------------------------------------------------------
  // The chain compresses logarithmically above a few hundred mV at outp/outn,
  // as its four gain stages limit one after another, so a strong input keeps
  // its pulses instead of pinning the detector.
  always @(posedge clk) begin : clock_step
    real g_net, f0, a_lim, h, dt, drive;
    int  k;
    dt    = CLOCK_NS / SUBSTEPS;
    g_net = net(tune, q, damp);
    f0    = centre(tune, q, damp);
    a_lim = limit_amp(tune, q, damp);
    drive = drive_amp();
    for (k = 0; k < SUBSTEPS; k++) begin
      amp_v = step_amp(amp_v, g_net, f0, drive, a_lim, dt);
      if (amp_v < A_NOISE_V) amp_v = A_NOISE_V;
      if (g_net < 0.0 && amp_v / 2.0 > peak_over_v) peak_over_v = amp_v / 2.0;
      h     = H_LOG_V * $ln(1.0 + k_det * amp_v * amp_v / H_LOG_V);
      out_v = out_v + (h + det_offset - out_v) * (1.0 - $exp(-dt / TAU_OUT_NS));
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
