// ==============================================================================
// mt_search_tb.sv   self-checking bench of the start-up search
// ==============================================================================

`timescale 1ns / 1ps

module mt_search_tb;

  // ----------------------------------------------------------------------------
  // Limits
  // ----------------------------------------------------------------------------
  localparam real CLOCK_NS   = 15.625;
  localparam real BOUND_NS   = 200e3;
  localparam real TIMEOUT_NS = 260e3;
  localparam real Q_MIN      = 60.0;
  localparam real Q_MAX      = 100.0;
  localparam real LIFT_MAX_V = 0.3;
  localparam real IV_MIN     = 14.0;   // clocks
  localparam real IV_MAX     = 18.0;
  localparam real SWEEP_NS   = 500.0;  // subcarrier period
  localparam int  PHASES     = 11;

  // ----------------------------------------------------------------------------
  // Search and front end
  // ----------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal = 1'b0;
  logic       manual = 1'b0;
  logic [7:0] tune_start = 8'd152;
  logic [7:0] tune_pin = 8'd0;
  logic [7:0] q_pin = 8'd0;
  logic       damp_pin = 1'b0;
  logic [7:0] tune, q;
  logic       damp, az, pulse, done, tuned, fail;
  logic [2:0] thr;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  mt_search dut (
    .clk, .rst_n, .pulse, .cal, .manual, .tune_start, .tune_pin, .q_pin, .damp_pin,
    .tune, .q, .damp, .az, .thr, .done, .tuned, .fail
  );

  mt_frontend fe (.clk, .tune, .q, .damp, .az, .thr, .pulse);

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------
  int    failures = 0;
  int    misses   = 0;
  int    cases    = 0;
  string loaded   = "";
  string table_dir;

  // Known misses of the present design, by case name. A listed case stays in
  // the bench and is printed, but does not count toward the failures figure.
  // None is listed at present.
  function automatic string listed_miss(input string name);
    return "";
  endfunction

  function automatic real pulse_height(input string corner);
    if (corner == "tt")      return 157.5e-3;
    if (corner == "ss_hot")  return 48.7e-3;
    if (corner == "ss_cold") return 19.7e-3;
    if (corner == "ff_cold") return 346.8e-3;
    $display("ERROR unknown corner %s", corner);
    $fatal(1);
  endfunction

  // Detector output offsets at the extremes seen under mismatch
  function automatic real offset_of(input string corner);
    if (corner == "tt")      return 38e-3;
    if (corner == "ss_hot")  return -34e-3;
    if (corner == "ss_cold") return 20e-3;
    return -20e-3;
  endfunction

  task automatic use_corner(input string corner);
    if (loaded != corner) begin
      fe.load({table_dir, "/frontend_", corner, ".txt"});
      loaded = corner;
    end
    fe.loss_scale = 1.0;
    fe.dac_scale  = 1.0;
    fe.delta_temp = 0.0;
    fe.det_offset = offset_of(corner);
    fe.calibrate(pulse_height(corner));
  endtask

  // Tune code whose damp-high centre is nearest the given frequency
  function automatic int code_at(input real f_hz);
    int  t, best;
    real err, best_err;
    best = 0;
    best_err = 1e30;
    for (t = 0; t < 256; t++) begin
      err = fe.centre(t, fe.osc_code, 1'b1) - f_hz;
      if (err < 0.0) err = -err;
      if (err < best_err) begin
        best_err = err;
        best = t;
      end
    end
    return best;
  endfunction

  // ----------------------------------------------------------------------------
  // Search from reset
  // ----------------------------------------------------------------------------
  // A negative phase keeps the sweep running from the bench's own time.
  task automatic search(input int start, output real took_ns, output bit finished,
                        input real phase_ns = -1.0);
    real t0;
    tune_start = 8'(start);
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    fe.restart((phase_ns < 0.0) ? $realtime : phase_ns);
    @(negedge clk);
    rst_n = 1'b1;
    t0 = $realtime;
    finished = 1'b0;
    while (!done && $realtime - t0 < TIMEOUT_NS) @(posedge clk);
    finished = done;
    took_ns  = $realtime - t0;
  endtask

  // Intervals of the detector output at half its peak, in clocks
  task automatic intervals(output real first, output real second, output int count);
    fe.peak_h = 0.0;
    fe.mark_v = 0.0;
    repeat (40) @(posedge clk);
    fe.mark_v  = fe.peak_h / 2.0;
    fe.n_cross = 0;
    fe.above   = 1'b1;
    repeat (110) @(posedge clk);
    count  = fe.n_cross;
    first  = 0.0;
    second = 0.0;
    if (count >= 3) begin
      first  = (fe.cross_t[1] - fe.cross_t[0]) / CLOCK_NS;
      second = (fe.cross_t[2] - fe.cross_t[1]) / CLOCK_NS;
    end
    fe.mark_v = 0.0;
  endtask

  // ----------------------------------------------------------------------------
  // Checks on the held codes
  // ----------------------------------------------------------------------------
  task automatic check_codes(input string name, input bit with_input, input real took_ns,
                             input bit finished, inout int bad, inout string why);
    real ql, first, second;
    int  count;
    ql = fe.loaded_q(tune, q, damp);
    if (!finished) begin
      bad++;
      why = {why, " not done"};
    end
    if (took_ns > BOUND_NS) begin
      bad++;
      why = {why, $sformatf(" took %.1f us", took_ns / 1e3)};
    end
    if (fail) begin
      bad++;
      why = {why, " fail flag"};
    end
    if (!(ql >= Q_MIN && ql <= Q_MAX)) begin
      bad++;
      why = {why, $sformatf(" loaded Q %.1f", ql)};
    end
    if (fe.peak_over_v > LIFT_MAX_V) begin
      bad++;
      why = {why, $sformatf(" tank %.3f V above vdd", fe.peak_over_v)};
    end
    if (with_input) begin
      intervals(first, second, count);
      if (count < 3 || first < IV_MIN || first > IV_MAX || second < IV_MIN || second > IV_MAX) begin
        bad++;
        why = {why, $sformatf(" intervals %.2f and %.2f clocks (%0d edges)", first, second, count)};
      end
      if (!tuned) begin
        bad++;
        why = {why, " not tuned"};
      end
    end
    $display("      tune %0d (%.3f GHz)  q %0d  damp %0d  thr %0d  Q %.1f  lift %.3f V  %.1f us",
             tune, fe.centre(tune, q, damp) / 1e9, q, damp, thr, ql, fe.peak_over_v, took_ns / 1e3);
  endtask

  task automatic book(input string name, input string corner, input int bad, input string why);
    string key, reason;
    cases++;
    key    = {name, " ", corner};
    reason = listed_miss(key);
    if (bad == 0 && reason == "") begin
      $display("PASS  %s", key);
    end else if (bad == 0) begin
      failures++;
      $display("FAIL  %s  listed as a miss but passes (%s)", key, reason);
    end else if (reason != "") begin
      misses++;
      $display("MISS  %s  listed: %s;%s", key, reason, why);
    end else begin
      failures++;
      $display("FAIL  %s %s", key, why);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  task automatic plain(input string name, input string corner, input int start,
                       input real p_dbm, input bit with_input, input real phase_ns = -1.0);
    real   took;
    bit    finished;
    int    bad;
    string why;
    use_corner(corner);
    fe.p_dbm    = p_dbm;
    fe.input_on = with_input;
    search(start, took, finished, phase_ns);
    bad = 0;
    why = "";
    check_codes(name, with_input, took, finished, bad, why);
    book(name, corner, bad, why);
  endtask

  // Sweep set to a phase half a clock before reset is released
  task automatic start_phase(input string corner, input int index, input real p_dbm);
    plain($sformatf("start phase %0d/%0d, %0d dBm", index, PHASES, $rtoi(p_dbm)), corner, 152, p_dbm,
          1'b1, SWEEP_NS * index / PHASES);
  endtask

  // A temperature step after the search, then a cal request
  task automatic temperature(input string corner, input real step_k, input bit with_cal);
    real   took, t0, held;
    bit    finished;
    int    bad, start_tune;
    string why, name;
    use_corner(corner);
    fe.p_dbm    = -60.0;
    fe.input_on = 1'b1;
    search(152, took, finished);
    bad = 0;
    why = "";
    start_tune = tune;
    fe.delta_temp = step_k;
    repeat (64) @(posedge clk);
    if (with_cal) begin
      @(negedge clk);
      cal = 1'b1;
      repeat (4) @(posedge clk);
      cal = 1'b0;
      t0 = $realtime;
      while (done && $realtime - t0 < 1e3) @(posedge clk);
      while (!done && $realtime - t0 < TIMEOUT_NS) @(posedge clk);
      finished = done;
      took = $realtime - t0;
      if (tune != start_tune) begin
        bad++;
        why = {why, $sformatf(" cal moved tune from %0d to %0d", start_tune, tune)};
      end
    end
    check_codes("", 1'b1, took, finished, bad, why);
    fe.delta_temp = 0.0;
    if (with_cal) name = $sformatf("cal after a step of %0d K", $rtoi(step_k));
    else          name = $sformatf("step of %0d K after the search", $rtoi(step_k));
    book(name, corner, bad, why);
  endtask

  // Lower loss after a search, then cal: the first trials all oscillate
  task automatic back_to_back(input string corner);
    real   took, t0;
    bit    finished;
    int    bad, osc_trials, run_now, longest;
    string why;
    use_corner(corner);
    fe.p_dbm    = -60.0;
    fe.input_on = 1'b1;
    search(152, took, finished);
    fe.loss_scale = 0.9;
    @(negedge clk);
    cal = 1'b1;
    repeat (4) @(posedge clk);
    cal = 1'b0;
    t0 = $realtime;
    run_now = 0;
    longest = 0;
    while (done && $realtime - t0 < 1e3) @(posedge clk);
    while (!done && $realtime - t0 < TIMEOUT_NS) begin
      @(posedge clk);
      if (dut.state == dut.S_QSTEP) begin
        if (dut.osc) run_now++;
        else run_now = 0;
        if (run_now > longest) longest = run_now;
      end
    end
    finished = done;
    took = $realtime - t0;
    bad = 0;
    why = "";
    if (longest < 2) begin
      bad++;
      why = {why, $sformatf(" only %0d oscillating trial in a row", longest)};
    end
    check_codes("", 1'b1, took, finished, bad, why);
    $display("      %0d oscillating trials back to back", longest);
    book("back-to-back oscillating trials", corner, bad, why);
  endtask

  // q 255 does not oscillate at the start code, so tune must step up. The
  // extracted DAC reaches the loss at tune 0 at ss_hot, so the coils are
  // taken 10 % under their stated Q here.
  task automatic top_code_quiet(input string corner, input int start, input real loss_scale);
    real   took, t0;
    bit    finished;
    int    bad, steps;
    string why;
    use_corner(corner);
    fe.loss_scale = loss_scale;
    fe.p_dbm      = -60.0;
    fe.input_on   = 1'b1;
    bad = 0;
    why = "";
    if (fe.excess(255, start, 1'b0) >= 0.0) begin
      bad++;
      why = $sformatf(" q 255 oscillates at tune %0d, so the case tests nothing", start);
    end
    tune_start = 8'(start);
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    fe.restart($realtime);
    @(negedge clk);
    rst_n = 1'b1;
    t0 = $realtime;
    steps = 0;
    while (!done && $realtime - t0 < TIMEOUT_NS) begin
      @(posedge clk);
      if (dut.state == dut.S_NOOSC) steps++;
    end
    finished = done;
    took = $realtime - t0;
    if (steps == 0) begin
      bad++;
      why = {why, " no coarse tune step"};
    end
    check_codes("", 1'b1, took, finished, bad, why);
    $display("      %0d coarse tune steps from tune %0d", steps, start);
    book("q 255 without oscillation, coil loss +10 %", corner, bad, why);
  endtask

  // The DAC too weak at every tune code: fail flag at tune 255
  task automatic dead_pair(input string corner);
    real   took;
    bit    finished;
    int    bad;
    string why;
    use_corner(corner);
    fe.dac_scale = 0.2;
    fe.p_dbm     = -60.0;
    fe.input_on  = 1'b1;
    search(152, took, finished);
    bad = 0;
    why = "";
    if (!(finished && fail && tune == 8'd255 && q == 8'd0 && damp)) begin
      bad++;
      why = $sformatf(" done %0d fail %0d tune %0d q %0d damp %0d", done, fail, tune, q, damp);
    end
    if (took > BOUND_NS) begin
      bad++;
      why = {why, $sformatf(" took %.1f us", took / 1e3)};
    end
    if (fe.peak_over_v > LIFT_MAX_V) begin
      bad++;
      why = {why, $sformatf(" tank %.3f V above vdd", fe.peak_over_v)};
    end
    $display("      fail %0d tune %0d q %0d damp %0d  %.1f us", fail, tune, q, damp, took / 1e3);
    book("no oscillation at any tune code", corner, bad, why);
  endtask

  // Manual pins through, then a search on release
  task automatic manual_pins(input string corner);
    real   took, t0;
    bit    finished;
    int    bad;
    string why;
    use_corner(corner);
    fe.p_dbm    = -60.0;
    fe.input_on = 1'b1;
    search(152, took, finished);
    bad = 0;
    why = "";
    tune_pin = 8'd77;
    q_pin    = 8'd33;
    damp_pin = 1'b0;
    manual   = 1'b1;
    repeat (4) @(posedge clk);
    if (!(tune == 8'd77 && q == 8'd33 && damp == 1'b0 && !done)) begin
      bad++;
      why = $sformatf(" manual gave tune %0d q %0d damp %0d done %0d", tune, q, damp, done);
    end
    damp_pin = 1'b1;
    fe.restart($realtime);
    @(negedge clk);
    manual = 1'b0;
    t0 = $realtime;
    while (!done && $realtime - t0 < TIMEOUT_NS) @(posedge clk);
    finished = done;
    took = $realtime - t0;
    check_codes("", 1'b1, took, finished, bad, why);
    book("manual pins, then release", corner, bad, why);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  string corners[4] = '{"tt", "ss_hot", "ss_cold", "ff_cold"};

  initial begin
    string only;
    if (!$value$plusargs("tables=%s", table_dir)) table_dir = "tests/cases";
    if (!$value$plusargs("corner=%s", only)) only = "";

    foreach (corners[k]) begin
      string c;
      c = corners[k];
      if (only != "" && only != c) continue;
      $display("corner %s", c);
      use_corner(c);
      plain("nominal, -60 dBm",          c, 152, -60.0, 1'b1);
      plain("strong input, -30 dBm",     c, 152, -30.0, 1'b1);
      plain("tune from 0",               c, 0,   -60.0, 1'b1);
      plain("tune from 255",             c, 255, -60.0, 1'b1);
      use_corner(c);
      plain("tank 20 MHz inside 4.1 GHz",  c, code_at(4.12e9), -60.0, 1'b1);
      use_corner(c);
      plain("tank 20 MHz outside 4.1 GHz", c, code_at(4.08e9), -60.0, 1'b1);
      use_corner(c);
      plain("tank 20 MHz inside 4.9 GHz",  c, code_at(4.88e9), -60.0, 1'b1);
      use_corner(c);
      plain("tank 20 MHz outside 4.9 GHz", c, code_at(4.92e9), -60.0, 1'b1);
      plain("no input",                  c, 152, -60.0, 1'b0);
      temperature(c, (c == "ss_hot") ? -20.0 : 20.0, 1'b0);
      temperature(c, (c == "ss_hot") ? -20.0 : 20.0, 1'b1);
      back_to_back(c);
      for (int k = 0; k < PHASES; k++) start_phase(c, k, -30.0);
      for (int k = 0; k < PHASES; k++) start_phase(c, k, -60.0);
    end
    if (only == "" || only == "ss_hot") begin
      top_code_quiet("ss_hot", 0, 1.1);
      dead_pair("ss_hot");
    end
    if (only == "" || only == "tt") manual_pins("tt");

    $display("cases = %0d", cases);
    $display("listed_misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
