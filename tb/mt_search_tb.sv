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
  localparam real CHECK_V    = 32.3e-3;  // the level check's code and the residue after az
  localparam real HOLD_NS    = 1e6;
  localparam real QUIET_NS   = 100e3;
  localparam int  REFRESH_MAX = 640;   // clocks, 10 us
  // The threshold follows one code per refresh, so pulses lost while it
  // walks down after a 10 dB step are not counted for four refreshes.
  localparam real FOLLOW_NS  = 40e3;
  localparam int  EARLY      = 3;      // clocks of a slicer edge before and after
  localparam int  LATE       = 6;      // the carrier's crossing of the tank
  localparam int  GAP_MIN    = 4;      // clocks from a refresh auto-zero's end to a crossing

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
  logic       lowgain_pin = 1'b0;
  logic [7:0] tune, q;
  logic       damp, lowgain, az, blank, pulse, done, tuned, fail;
  logic [2:0] thr;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  mt_search dut (
    .clk, .rst_n, .pulse, .cal, .manual, .tune_start, .tune_pin, .q_pin, .damp_pin, .lowgain_pin,
    .tune, .q, .damp, .lowgain, .az, .thr, .blank, .done, .tuned, .fail
  );

  mt_frontend fe (.clk, .tune, .q, .damp, .lowgain, .az, .thr, .pulse);

  // ----------------------------------------------------------------------------
  // Bookkeeping
  // ----------------------------------------------------------------------------
  int    failures = 0;
  int    misses   = 0;
  int    cases    = 0;
  string loaded   = "";
  string table_dir;

  function automatic bit has(input string text, input string part);
    for (int k = 0; k + part.len() <= text.len(); k++)
      if (text.substr(k, k + part.len() - 1) == part) return 1'b1;
    return 1'b0;
  endfunction

  // Known misses of the present design, by case name. A listed case stays in
  // the bench and is printed, but does not count toward the failures figure.
  // The tables hold circuits in which lowgain cuts no gain yet, so every case
  // that needs lowgain misses. A listed case that passes is a failure, so the
  // list must shrink when the tables are rebuilt.
  // +unlisted drops the list, for tables of other circuits
  bit unlisted = 1'b0;

  function automatic string listed_miss(input string key);
    string none;
    if (unlisted) return "";
    none = "lowgain cuts no gain in the tabled mt_inpair and mt_rfamp";
    if (has(key, "strong input, -30 dBm ") || has(key, "strong input, -20 dBm ")
        || has(key, "-30 dBm ") && has(key, "start phase ")
        || has(key, "across the level check threshold"))
      return none;
    if (key == "level check threshold plus 2 dB ss_hot")
      return {none, ", so a level stored near the crest hides the rise"};
    return "";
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
  endtask

  // Input level at which the normal output's peak over the sweep stands at
  // the level check's code over the lowest lowgain output, q 0 and damp high
  task automatic check_dbm(input int start, output real level);
    real lo, hi, mid, top, bottom, high_top, high_bottom;
    lo = -90.0;
    hi = -10.0;
    repeat (24) begin
      mid = (lo + hi) / 2.0;
      fe.sweep_span(start, 0, 1'b1, 1'b0, mid, top, bottom);
      fe.sweep_span(start, 0, 1'b1, 1'b1, mid, high_top, high_bottom);
      if (top - high_bottom > CHECK_V) hi = mid;
      else                                            lo = mid;
    end
    level = (lo + hi) / 2.0;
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
    ql = fe.loaded_q(tune, q, damp, lowgain);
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
    $display("      tune %0d (%.3f GHz)  q %0d  damp %0d  lowgain %0d  thr %0d  Q %.1f  lift %.3f V  %.1f us",
             tune, fe.centre(tune, q, damp, lowgain) / 1e9, q, damp, lowgain, thr, ql, fe.peak_over_v,
             took_ns / 1e3);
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
  // want is the mode that the level check must leave: 0 normal, 1 lowgain,
  // -1 either
  task automatic check_mode(input int want, inout int bad, inout string why);
    if (want >= 0 && lowgain != want[0]) begin
      bad++;
      why = {why, $sformatf(" lowgain %0d where %0d is wanted", lowgain, want)};
    end
  endtask

  task automatic plain(input string name, input string corner, input int start,
                       input real p_dbm, input bit with_input, input real phase_ns = -1.0,
                       input int want = -1);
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
    check_mode(want, bad, why);
    check_codes(name, with_input, took, finished, bad, why);
    book(name, corner, bad, why);
  endtask

  // A step of the input across the level check's threshold after the
  // search, then a cal request, which must leave the mode of the new level
  task automatic level_step(input string corner, input real from_dbm, input real to_dbm,
                            input int want_before, input int want_after);
    real   took, t0;
    bit    finished;
    int    bad, start_tune;
    string why;
    use_corner(corner);
    fe.p_dbm    = from_dbm;
    fe.input_on = 1'b1;
    search(152, took, finished);
    bad = 0;
    why = "";
    check_mode(want_before, bad, why);
    start_tune = tune;
    fe.p_dbm = to_dbm;
    repeat (64) @(posedge clk);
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
    check_mode(want_after, bad, why);
    check_codes("", 1'b1, took, finished, bad, why);
    $display("      %.1f dBm to %.1f dBm", from_dbm, to_dbm);
    if (to_dbm > from_dbm) book("step up across the level check threshold after the search, then cal",
                                corner, bad, why);
    else                   book("step down across the level check threshold after the search, then cal",
                                corner, bad, why);
  endtask

  // ----------------------------------------------------------------------------
  // Held codes over a long record
  // ----------------------------------------------------------------------------
  // Each crossing of the tank by the carrier makes one pulse. A slicer edge
  // from EARLY clocks before to LATE clocks after a crossing is its pulse.
  // Crossings and edges on blanked clocks are left out. A refresh auto-zero
  // must end in the middle half of a gap and hide no pulse, that is no
  // crossing near it may lack an edge on an open clock. Pulses are not
  // counted for FOLLOW_NS after the step. The search starts at a fixed
  // phase of the sweep, so the case does not hang on the cases before it.
  // kept static, since Icarus fails on queues in automatic tasks
  bit blanked[];
  bit az_at[];
  int crossings[$];
  int edges_at[$];

  task automatic hold(input string corner, input real search_dbm, input real hold_dbm,
                      input bit with_input = 1'b1, input real hold_ns = HOLD_NS);
    real   took, t0, f_now, f_last, centre_hz;
    bit    finished;
    int    bad, n, clocks, missed, added, under_az, follow_missed, refreshes, longest, since_az;
    int    first, k, j, matched, after_min, before_min;
    string why;
    bit    pulse_last, blank_last, az_last;
    int    codes[8];
    use_corner(corner);
    fe.p_dbm    = search_dbm;
    fe.input_on = with_input;
    search(152, took, finished, 0.0);
    bad = 0;
    why = "";
    if (!finished) begin
      bad++;
      why = {why, " search not done"};
    end
    fe.p_dbm = hold_dbm;
    clocks  = int'(hold_ns / CLOCK_NS);
    first   = int'(FOLLOW_NS / CLOCK_NS);
    blanked = new[clocks];
    az_at   = new[clocks];
    crossings.delete();
    edges_at.delete();
    foreach (codes[c]) codes[c] = 0;
    refreshes  = 0;
    longest    = 0;
    since_az   = 0;
    pulse_last = fe.pulse;
    blank_last = blank;
    az_last    = az;
    f_last     = fe.carrier_hz(fe.t_ns);
    for (n = 0; n < clocks; n++) begin
      @(negedge clk);
      centre_hz = fe.centre(tune, q, damp, lowgain);
      f_now = fe.carrier_hz(fe.t_ns);
      if (with_input && (f_last - centre_hz) * (f_now - centre_hz) <= 0.0 && f_last != f_now)
        crossings.push_back(n);
      f_last = f_now;
      // the slicer's decision on this clock used the previous clock's codes
      blanked[n] = blank_last;
      az_at[n]   = az_last;
      if (fe.pulse && !pulse_last) edges_at.push_back(n);
      pulse_last = fe.pulse;
      if (az_last && !az) begin
        refreshes++;
        if (since_az > longest) longest = since_az;
        since_az = 0;
      end else begin
        since_az++;
      end
      if (!blank_last) codes[thr]++;
      blank_last = blank;
      az_last    = az;
      if (!done) begin
        bad++;
        why = {why, " done fell"};
        break;
      end
    end

    missed = 0;
    added = 0;
    under_az = 0;
    follow_missed = 0;
    j = 0;
    foreach (crossings[c]) begin
      bit skip, under, seen_edge;
      skip  = 1'b0;
      under = 1'b0;
      for (k = crossings[c] - EARLY; k <= crossings[c] + LATE; k++) begin
        if (k >= 0 && k < clocks && blanked[k]) skip = 1'b1;
        if (k >= 0 && k < clocks && az_at[k]) under = 1'b1;
      end
      while (j < edges_at.size() && edges_at[j] < crossings[c] - EARLY) j++;
      matched   = 0;
      seen_edge = 1'b0;
      k = j;
      while (k < edges_at.size() && edges_at[k] <= crossings[c] + LATE) begin
        matched++;
        if (!blanked[edges_at[k]]) seen_edge = 1'b1;
        k++;
      end
      if (under && !seen_edge && crossings[c] >= first) under_az++;
      if (skip) continue;
      if (crossings[c] < first) begin
        if (matched == 0) follow_missed++;
        continue;
      end
      if (matched == 0) missed++;
      if (matched > 1)  added += matched - 1;
    end
    // edges far from every crossing
    j = 0;
    foreach (edges_at[e]) begin
      bit near;
      if (edges_at[e] < first || blanked[edges_at[e]]) continue;
      near = 1'b0;
      while (j < crossings.size() && crossings[j] < edges_at[e] - LATE) j++;
      if (j < crossings.size() && crossings[j] <= edges_at[e] + EARLY) near = 1'b1;
      if (!near) added++;
    end

    // auto-zero ends against the crossings either side, after the follow
    after_min  = 1 << 20;
    before_min = 1 << 20;
    j = 0;
    for (k = 1; k < clocks && crossings.size() > 1; k++) begin
      if (!(az_at[k - 1] && !az_at[k]) || k < first) continue;
      while (j + 1 < crossings.size() && crossings[j + 1] < k) j++;
      if (crossings[j] < k && k - crossings[j] < after_min) after_min = k - crossings[j];
      if (j + 1 < crossings.size() && crossings[j + 1] - k < before_min) before_min = crossings[j + 1] - k;
    end
    if (with_input)
      $display("      refresh auto-zero ends at least %0d clocks after a crossing and %0d before the next",
               after_min, before_min);

    if (missed != 0 || added != 0) begin
      bad++;
      why = {why, $sformatf(" %0d pulses missed and %0d added", missed, added)};
    end
    if (under_az != 0) begin
      bad++;
      why = {why, $sformatf(" %0d pulses hidden by a refresh auto-zero", under_az)};
    end
    if (with_input && (after_min < GAP_MIN || before_min < GAP_MIN)) begin
      bad++;
      why = {why, $sformatf(" refresh auto-zero ends %0d clocks after a crossing or %0d before one",
                            after_min, before_min)};
    end
    if (longest > REFRESH_MAX || refreshes < clocks / REFRESH_MAX) begin
      bad++;
      why = {why, $sformatf(" %0d clocks between refreshes", longest)};
    end
    $display("      %0d crossings, %0d slicer edges, %0d refreshes at most %0d clocks apart, %0d missed while the threshold followed",
             crossings.size(), edges_at.size(), refreshes, longest, follow_missed);
    $display("      running clocks at codes 0 to 5: %0d %0d %0d %0d %0d %0d",
             codes[0], codes[1], codes[2], codes[3], codes[4], codes[5]);
    if (with_input)
      book($sformatf("%0d dBm held 1 ms after a search at %0d dBm", $rtoi(hold_dbm), $rtoi(search_dbm)),
           corner, bad, why);
    else
      book("no input held 100 us after the search", corner, bad, why);
  endtask

  // Sweep set to a phase half a clock before reset is released
  task automatic start_phase(input string corner, input int index, input real p_dbm);
    plain($sformatf("start phase %0d/%0d, %0d dBm", index, PHASES, $rtoi(p_dbm)), corner, 152, p_dbm,
          1'b1, SWEEP_NS * index / PHASES, (p_dbm > -45.0) ? 1 : 0);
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
    tune_pin    = 8'd77;
    q_pin       = 8'd33;
    damp_pin    = 1'b0;
    lowgain_pin = 1'b1;
    manual      = 1'b1;
    repeat (4) @(posedge clk);
    if (!(tune == 8'd77 && q == 8'd33 && damp == 1'b0 && lowgain == 1'b1 && !done)) begin
      bad++;
      why = $sformatf(" manual gave tune %0d q %0d damp %0d lowgain %0d done %0d",
                      tune, q, damp, lowgain, done);
    end
    damp_pin    = 1'b1;
    lowgain_pin = 1'b0;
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

  // +group= runs one group of cases while working; the row runs them all
  string group;

  function automatic bit runs(input string name);
    return group == "" || group == name;
  endfunction

  initial begin
    string only;
    real   check;
    if (!$value$plusargs("tables=%s", table_dir)) table_dir = "tests/cases";
    if (!$value$plusargs("corner=%s", only)) only = "";
    if (!$value$plusargs("group=%s", group)) group = "";
    unlisted = $test$plusargs("unlisted");

    foreach (corners[k]) begin
      string c;
      c = corners[k];
      if (only != "" && only != c) continue;
      $display("corner %s", c);
      use_corner(c);
      check_dbm(152, check);
      $display("      level check threshold %.2f dBm", check);
      if (runs("level")) begin
        plain("nominal, -60 dBm",                c, 152, -60.0,       1'b1, -1.0, 0);
        plain("strong input, -30 dBm",           c, 152, -30.0,       1'b1, -1.0, 1);
        plain("strong input, -20 dBm",           c, 152, -20.0,       1'b1, -1.0, 1);
        plain("level check threshold less 2 dB", c, 152, check - 2.0, 1'b1, -1.0, 0);
        plain("level check threshold",           c, 152, check,       1'b1, -1.0, -1);
        plain("level check threshold plus 2 dB", c, 152, check + 2.0, 1'b1, -1.0, 1);
        level_step(c, check - 3.0, check + 3.0, 0, 1);
        level_step(c, check + 3.0, check - 3.0, 1, 0);
      end
      if (runs("hold")) begin
        hold(c, -60.0, -70.0);
        hold(c, -60.0, -60.0, 1'b0, QUIET_NS);
      end
      if (runs("tune")) begin
        plain("tune from 0",                 c, 0,   -60.0, 1'b1);
        plain("tune from 255",               c, 255, -60.0, 1'b1);
        use_corner(c);
        plain("tank 20 MHz inside 4.1 GHz",  c, code_at(4.12e9), -60.0, 1'b1);
        use_corner(c);
        plain("tank 20 MHz outside 4.1 GHz", c, code_at(4.08e9), -60.0, 1'b1);
        use_corner(c);
        plain("tank 20 MHz inside 4.9 GHz",  c, code_at(4.88e9), -60.0, 1'b1);
        use_corner(c);
        plain("tank 20 MHz outside 4.9 GHz", c, code_at(4.92e9), -60.0, 1'b1);
        plain("no input",                    c, 152, -60.0, 1'b0);
      end
      if (runs("q")) begin
        temperature(c, (c == "ss_hot") ? -20.0 : 20.0, 1'b0);
        temperature(c, (c == "ss_hot") ? -20.0 : 20.0, 1'b1);
        back_to_back(c);
      end
      if (runs("phase")) begin
        for (int k = 0; k < PHASES; k++) start_phase(c, k, -30.0);
        for (int k = 0; k < PHASES; k++) start_phase(c, k, -60.0);
      end
    end
    if ((only == "" || only == "ss_hot") && runs("q")) begin
      top_code_quiet("ss_hot", 0, 1.1);
      dead_pair("ss_hot");
    end
    if ((only == "" || only == "tt") && runs("level")) manual_pins("tt");

    $display("cases = %0d", cases);
    $display("listed_misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
