// ==============================================================================
// mt_search.sv   start-up search of tune, q, damp and lowgain
// ==============================================================================

module mt_search #(
  parameter int AZ_CLOCKS     = 7,    // 100 ns at 64 MHz
  parameter int SETTLE_CLOCKS = 2,    // DAC settling, 20 ns
  parameter int WATCH_CLOCKS  = 128,  // 2 us
  parameter int OSC_CLOCKS    = 32,   // high for longer is an oscillation
  parameter int THR_CLOCKS    = 64,   // two subcarrier periods
  parameter int IV_CLOCKS     = 100,
  parameter int WALK_STEP     = 16,
  parameter int CHECK_CLOCKS  = 64,   // level check watch, two periods
  parameter int CONFIRM_CLOCKS = 8,   // confirming auto-zero, a quarter period on
  parameter int REFRESH_CLOCKS = 512, // refresh due 8 us after the last auto-zero
  parameter int LIMIT_CLOCKS  = 639,  // and forced a clock inside 10 us
  parameter int GAP_CLOCKS    = 5,    // refresh auto-zero end after a pulse's middle
  parameter int INTERVAL_CLOCKS = 16, // nominal pulse interval
  parameter int PROBE_CLOCKS  = 32,   // one subcarrier period
  parameter int COARSE_STEP   = 16,
  parameter int MAX_VISITS    = 10,
  parameter int SCAN_STEP     = 64,
  parameter logic [7:0] TUNE_RESET = 8'd152   // 4.5 GHz at tt
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pulse,
  input  logic       cal,
  input  logic       manual,
  input  logic [7:0] tune_start,
  input  logic [7:0] tune_pin,
  input  logic [7:0] q_pin,
  input  logic       damp_pin,
  input  logic       lowgain_pin,
  output logic [7:0] tune,
  output logic [7:0] q,
  output logic       damp,
  output logic       lowgain,
  output logic       az,
  output logic [2:0] thr,
  output logic       blank,
  output logic       done,
  output logic       tuned,
  output logic       fail
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------
  localparam logic [2:0] THR_TRIAL = 3'd1;   // 2 mV during the q trials
  localparam logic [2:0] THR_TOP   = 3'd5;   // 32 mV
  localparam logic [7:0] TUNE_MID  = 8'd128;
  localparam logic [5:0] NO_ERROR  = 6'd63;
  localparam logic [5:0] MERGED    = 6'd32;

  typedef enum logic [4:0] {
    S_IDLE, S_START, S_AZ, S_SETTLE, S_WATCH, S_QSTEP, S_QNEXT, S_NOOSC,
    S_THR_AZ, S_THR_WATCH, S_IV, S_MOVE, S_RETUNE, S_NOPULSE, S_FINAL, S_FAIL,
    S_LEVEL_AZ, S_LEVEL_WATCH
  } state_t;

  typedef enum logic [2:0] {
    P_WALK, P_FIRST, P_UP, P_DOWN, P_BISECT
  } phase_t;

  typedef enum logic [2:0] {
    R_RUN, R_GAP, R_AZ, R_PROBE_UP, R_PROBE_DOWN
  } refresh_t;

  // ----------------------------------------------------------------------------
  // Input synchronisers
  // ----------------------------------------------------------------------------
  // The slicer is clocked by clk, so its decision needs one register only.
  // cal and manual come from elsewhere and get two.
  logic       pulse_now, pulse_last;
  logic [1:0] cal_sync, manual_sync;
  logic       cal_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pulse_now   <= 1'b0;
      pulse_last  <= 1'b0;
      cal_sync    <= 2'b00;
      manual_sync <= 2'b00;
      cal_last    <= 1'b0;
    end else begin
      pulse_now   <= pulse;
      pulse_last  <= pulse_now;
      cal_sync    <= {cal_sync[0], cal};
      manual_sync <= {manual_sync[0], manual};
      cal_last    <= cal_sync[1];
    end
  end

  wire manual_on = manual_sync[1];
  wire cal_rise  = cal_sync[1] & ~cal_last;
  wire pulse_up  = pulse_now & ~pulse_last;
  wire pulse_end = pulse_last & ~pulse_now;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------
  state_t     state;
  phase_t     phase;
  refresh_t   refresh;
  logic [7:0] timer;
  logic [5:0] run;
  logic       osc, confirm;
  logic       cal_mode;
  logic       strong_input;
  logic [4:0] sweep_phase, az_phase;

  logic [7:0] tune_code, q_drive, probe, q_lo, q_hi, q_thresh;
  logic [6:0] step;
  logic       damp_drive, az_drive, lowgain_drive;
  logic [2:0] thr_drive, thr_hold;
  logic       done_r, tuned_r, fail_r, blank_r;

  logic [1:0] edges;
  logic [7:0] edge2;
  logic [7:0] interval_a, interval_b;
  logic       lost;

  logic [7:0] best_tune;
  logic [5:0] best_error;
  logic       dir_up, flipped, last_visit, seen;
  logic [2:0] shrink;
  logic [3:0] visits;

  logic [9:0] since;
  logic       risen;
  logic [5:0] width;
  logic [6:0] wait_count;

  // ----------------------------------------------------------------------------
  // Interval and tune step arithmetic
  // ----------------------------------------------------------------------------
  // One clock of interval asymmetry is 12.5 MHz of tank offset, about 2.5
  // tune codes, so the step is 5/2 codes per clock of the best asymmetry.
  logic [8:0] interval_sum;
  logic [5:0] asym, error_now;
  logic       in_window, centred;
  logic [8:0] move_raw;
  logic [7:0] move_step;
  logic [9:0] tune_sum;
  logic [7:0] tune_target;
  logic [7:0] up_step, up_probe, down_step, down_probe;

  assign interval_sum = {1'b0, interval_a} + {1'b0, interval_b};
  assign in_window    = (interval_sum >= 9'd29) && (interval_sum <= 9'd35);
  assign asym         = (interval_a > interval_b) ? 6'(interval_a - interval_b) : 6'(interval_b - interval_a);
  assign error_now    = in_window ? asym : MERGED;
  // Each interval is read to within one clock, so the search accepts 15 to
  // 17 clocks to keep the true intervals inside 16 plus or minus 2.
  assign centred      = in_window && (interval_a >= 8'd15) && (interval_a <= 8'd17)
                                  && (interval_b >= 8'd15) && (interval_b <= 8'd17);

  // ----------------------------------------------------------------------------
  // Held q code
  // ----------------------------------------------------------------------------
  // The held code leans off the threshold by one code per 16 codes from mid
  // scale. A low threshold code marks a strong pair on a cold die, whose loss
  // rises faster than the DAC reference as it warms, so Q is held above the
  // threshold's. A high code marks a weak pair on a hot die, which can only
  // cool, so Q is held below it.
  function automatic logic [7:0] lean(input logic [7:0] code);
    logic signed [9:0] held;
    held = $signed({2'b00, code}) + ($signed(10'sd128 - $signed({2'b00, code})) >>> 4);
    if (held < 0)         return 8'd0;
    else if (held > 255)  return 8'd255;
    else                  return held[7:0];
  endfunction

  // ----------------------------------------------------------------------------
  // Refresh placement
  // ----------------------------------------------------------------------------
  // Clocks from a pulse's falling edge to the start of the refresh auto-zero,
  // which ends GAP_CLOCKS after the pulse's middle, or a whole interval
  // later while it would start before the falling edge. The decision reaches
  // the sequencer a clock late and az reaches the slicer two clocks late, so
  // GAP_CLOCKS of 5 ends the auto-zero 8 clocks after the middle at the
  // slicer, in the middle of the gap.
  function automatic logic [6:0] gap_wait(input logic [5:0] w);
    int d;
    d = GAP_CLOCKS - ((int'(w) + 1) >> 1);
    for (int k = 0; k < 4; k++) if (d < AZ_CLOCKS) d += INTERVAL_CLOCKS;
    return 7'(d - AZ_CLOCKS);
  endfunction

  wire [2:0] probe_high = (thr_hold + 3'd2 <= THR_TOP) ? thr_hold + 3'd2 : thr_hold + 3'd1;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_START;
      phase         <= P_WALK;
      refresh       <= R_RUN;
      timer         <= '0;
      run           <= '0;
      osc           <= 1'b0;
      confirm       <= 1'b0;
      cal_mode      <= 1'b0;
      strong_input <= 1'b0;
      sweep_phase   <= '0;
      az_phase      <= '0;
      tune_code     <= TUNE_RESET;
      q_drive       <= '0;
      probe         <= '0;
      q_lo          <= '0;
      q_hi          <= '0;
      q_thresh      <= '0;
      step          <= '0;
      damp_drive    <= 1'b1;
      az_drive      <= 1'b0;
      lowgain_drive <= 1'b0;
      thr_drive     <= THR_TOP;
      thr_hold      <= THR_TOP;
      done_r        <= 1'b0;
      tuned_r       <= 1'b0;
      fail_r        <= 1'b0;
      blank_r       <= 1'b1;
      edges         <= '0;
      edge2         <= '0;
      interval_a    <= '0;
      interval_b    <= '0;
      lost          <= 1'b0;
      best_tune     <= '0;
      best_error    <= NO_ERROR;
      dir_up        <= 1'b1;
      flipped       <= 1'b0;
      last_visit    <= 1'b0;
      seen          <= 1'b0;
      shrink        <= '0;
      visits        <= '0;
      since         <= '0;
      risen         <= 1'b0;
      width         <= '0;
      wait_count    <= '0;
    end else if (manual_on) begin
      state         <= S_IDLE;
      q_drive       <= '0;
      damp_drive    <= 1'b1;
      az_drive      <= 1'b0;
      lowgain_drive <= 1'b0;
      done_r        <= 1'b0;
      tuned_r       <= 1'b0;
      fail_r        <= 1'b0;
      blank_r       <= 1'b1;
    end else begin
      timer       <= timer + 8'd1;
      sweep_phase <= sweep_phase + 5'd1;

      case (state)

        // a search restarts when manual is released
        S_IDLE: state <= S_START;

        S_START: begin
          tune_code     <= tune_start;
          q_drive       <= '0;
          damp_drive    <= 1'b1;
          lowgain_drive <= 1'b0;
          thr_drive     <= THR_TOP;
          done_r        <= 1'b0;
          tuned_r       <= 1'b0;
          fail_r        <= 1'b0;
          blank_r       <= 1'b1;
          cal_mode      <= 1'b0;
          strong_input <= 1'b0;
          best_error    <= NO_ERROR;
          dir_up        <= 1'b1;
          flipped       <= 1'b0;
          last_visit    <= 1'b0;
          seen          <= 1'b0;
          shrink        <= '0;
          visits        <= '0;
          phase         <= P_WALK;
          q_lo          <= '0;
          probe         <= 8'(WALK_STEP);
          timer         <= '0;
          state         <= S_LEVEL_AZ;
        end

        // ------------------------------------------------------------------------
        // Input level with q 0, damp high and the top threshold
        // ------------------------------------------------------------------------
        // The level is stored with lowgain high and watched with lowgain low,
        // so an input that holds the squarer at its ceiling through the whole
        // sweep still rises past 32 mV from the stored level. lowgain falls a
        // clock after az, so the stored level is always the lowgain one. The
        // check is repeated at every new tune code until lowgain is selected.
        S_LEVEL_AZ: begin
          q_drive       <= '0;
          damp_drive    <= 1'b1;
          lowgain_drive <= 1'b1;
          az_drive      <= 1'b1;
          thr_drive     <= THR_TOP;
          if (timer >= 8'(AZ_CLOCKS - 1)) begin
            az_drive <= 1'b0;
            timer    <= '0;
            state    <= S_LEVEL_WATCH;
          end
        end

        S_LEVEL_WATCH: begin
          lowgain_drive <= 1'b0;
          if (pulse_now) strong_input <= 1'b1;
          if (timer >= 8'(CHECK_CLOCKS - 1)) begin
            timer <= '0;
            state <= S_AZ;
          end
        end

        // ------------------------------------------------------------------------
        // One q trial, damp low
        // ------------------------------------------------------------------------
        // A call is confirmed by a second watch whose stored level is taken a
        // quarter period later in the sweep. An input that ended the first
        // auto-zero at its lowest point can hold the slicer high for a whole
        // period, while an oscillation is high for any stored level.
        S_AZ: begin
          q_drive       <= '0;
          damp_drive    <= 1'b0;
          lowgain_drive <= strong_input;
          az_drive      <= 1'b1;
          thr_drive     <= THR_TRIAL;
          done_r        <= 1'b0;
          blank_r       <= 1'b1;
          if (timer >= 8'(AZ_CLOCKS - 1) && (!confirm || sweep_phase == az_phase + 5'(CONFIRM_CLOCKS))) begin
            if (!confirm) az_phase <= sweep_phase;
            timer <= '0;
            state <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          az_drive   <= 1'b0;
          q_drive    <= probe;
          run        <= '0;
          if (timer >= 8'(SETTLE_CLOCKS - 1)) begin
            timer <= '0;
            state <= S_WATCH;
          end
        end

        S_WATCH: begin
          run <= pulse_now ? run + 6'd1 : 6'd0;
          if (pulse_now && run >= 6'(OSC_CLOCKS)) begin
            timer   <= '0;
            confirm <= ~confirm;
            osc     <= confirm;
            if (confirm) state <= S_QSTEP;
            else         state <= S_AZ;
          end else if (timer >= 8'(WATCH_CLOCKS - 1)) begin
            confirm <= 1'b0;
            osc     <= 1'b0;
            state   <= S_QSTEP;
          end
        end

        // ------------------------------------------------------------------------
        // Next q trial: walk, bracket, then bisection
        // ------------------------------------------------------------------------
        S_QSTEP: begin
          q_drive <= '0;
          state   <= S_QNEXT;
          case (phase)
            P_WALK: begin
              if (osc) begin
                q_hi  <= probe;
                phase <= P_BISECT;
              end else if (probe == 8'd255) begin
                state <= S_NOOSC;
              end else begin
                q_lo  <= probe;
                probe <= (probe > 8'(255 - WALK_STEP)) ? 8'd255 : probe + 8'(WALK_STEP);
              end
            end
            P_FIRST: begin
              if (osc) begin
                q_hi  <= probe;
                step  <= 7'd2;
                phase <= P_DOWN;
                probe <= (probe > 8'd2) ? probe - 8'd2 : 8'd0;
              end else if (probe == 8'd255) begin
                state <= S_NOOSC;
              end else begin
                q_lo  <= probe;
                step  <= 7'd2;
                phase <= P_UP;
                probe <= (probe > 8'd253) ? 8'd255 : probe + 8'd2;
              end
            end
            P_UP: begin
              if (osc) begin
                q_hi  <= probe;
                phase <= P_BISECT;
              end else if (probe == 8'd255) begin
                state <= S_NOOSC;
              end else begin
                q_lo  <= probe;
                step  <= 7'(up_step);
                probe <= up_probe;
              end
            end
            P_DOWN: begin
              if (!osc || probe == 8'd0) begin
                q_lo  <= probe;
                phase <= P_BISECT;
              end else begin
                q_hi  <= probe;
                step  <= 7'(down_step);
                probe <= down_probe;
              end
            end
            default: begin
              if (osc) q_hi <= probe;
              else     q_lo <= probe;
            end
          endcase
        end

        S_QNEXT: begin
          timer <= '0;
          if (phase != P_BISECT) begin
            state <= S_AZ;
          end else if (q_hi - q_lo <= 8'd1) begin
            q_thresh   <= q_hi;
            q_drive    <= lean(q_hi);
            damp_drive <= 1'b1;
            thr_drive  <= THR_TOP;
            state      <= S_THR_AZ;
          end else begin
            probe <= 8'(({1'b0, q_lo} + {1'b0, q_hi}) >> 1);
            state <= S_AZ;
          end
        end

        // q 255 does not oscillate: tune up by a coarse step, or give up at 255
        S_NOOSC: begin
          timer    <= '0;
          cal_mode <= 1'b0;
          if (tune_code == 8'd255) begin
            state <= S_FAIL;
          end else begin
            tune_code <= (tune_code > 8'(255 - COARSE_STEP)) ? 8'd255 : tune_code + 8'(COARSE_STEP);
            phase     <= P_FIRST;
            probe     <= 8'(255 - COARSE_STEP);
            if (strong_input) state <= S_AZ;
            else              state <= S_LEVEL_AZ;
          end
        end

        // ------------------------------------------------------------------------
        // Slicer threshold, lowered from the top code until pulses appear
        // ------------------------------------------------------------------------
        // A cal request or the last tune code ends here, with tune held.
        S_THR_AZ: begin
          az_drive <= 1'b1;
          edges    <= '0;
          if (timer >= 8'(AZ_CLOCKS - 1)) begin
            az_drive <= 1'b0;
            timer    <= '0;
            state    <= S_THR_WATCH;
          end
        end

        S_THR_WATCH: begin
          if (pulse_up && edges != 2'd3) edges <= edges + 2'd1;
          if (timer >= 8'(THR_CLOCKS - 1)) begin
            timer <= '0;
            edges <= '0;
            if (edges >= 2'd2) begin
              thr_drive <= (thr_drive == 3'd0) ? 3'd0 : thr_drive - 3'd1;
              thr_hold  <= (thr_drive == 3'd0) ? 3'd0 : thr_drive - 3'd1;
              if (cal_mode || last_visit) state <= S_FINAL;
              else                        state <= S_IV;
            end else if (thr_drive == 3'd0) begin
              thr_hold <= 3'd0;
              if (cal_mode || last_visit) state <= S_FINAL;
              else                        state <= S_NOPULSE;
            end else begin
              thr_drive <= thr_drive - 3'd1;
              state     <= S_THR_AZ;
            end
            // a refresh is due as soon as the codes are held
            since   <= 10'(REFRESH_CLOCKS);
            refresh <= R_RUN;
            risen   <= 1'b0;
          end
        end

        // ------------------------------------------------------------------------
        // Two pulse intervals from three rising edges
        // ------------------------------------------------------------------------
        S_IV: begin
          lost <= 1'b0;
          if (pulse_up) begin
            edges <= edges + 2'd1;
            edge2 <= timer;
            if (edges == 2'd1) interval_a <= timer - edge2;
            if (edges == 2'd2) begin
              interval_b <= timer - edge2;
              state      <= S_MOVE;
            end
          end else if (timer >= 8'(IV_CLOCKS - 1)) begin
            state <= S_NOPULSE;
          end
        end

        // ------------------------------------------------------------------------
        // Tune toward equal intervals of 16 clocks
        // ------------------------------------------------------------------------
        S_MOVE: begin
          visits <= visits + 4'd1;
          seen   <= 1'b1;
          state  <= S_RETUNE;
          if (centred && !lost) begin
            tuned_r <= 1'b1;
            state   <= S_FINAL;
          end else if (!lost && error_now == MERGED && best_error >= MERGED) begin
            // One pulse a period says the tank sits at a sweep edge but not
            // which one. The carrier centre is near the reset code at every
            // corner, so tune moves toward it.
            best_tune  <= tune_code;
            best_error <= MERGED;
            dir_up     <= (tune_code < TUNE_RESET);
            flipped    <= 1'b0;
            shrink     <= '0;
          end else if (!lost && error_now < best_error) begin
            best_tune  <= tune_code;
            best_error <= error_now;
            flipped    <= 1'b0;
            shrink     <= '0;
          end else if (!flipped) begin
            dir_up  <= ~dir_up;
            flipped <= 1'b1;
          end else begin
            flipped <= 1'b0;
            shrink  <= shrink + 3'd1;
          end
        end

        S_RETUNE: begin
          timer <= '0;
          phase <= P_FIRST;
          probe <= q_thresh;
          if (strong_input) state <= S_AZ;
          else              state <= S_LEVEL_AZ;
          if (visits >= 4'(MAX_VISITS)) begin
            tune_code  <= best_tune;
            last_visit <= 1'b1;
          end else begin
            tune_code <= tune_target;
          end
        end

        // No pulses even at 1 mV. Before any pulse was seen, tune is scanned
        // toward mid band in large steps; near mid band there is no input, and
        // the codes are held.
        S_NOPULSE: begin
          timer <= '0;
          if (seen) begin
            lost  <= 1'b1;
            state <= S_MOVE;
          end else if (tune_code < TUNE_MID - 8'(SCAN_STEP) && !last_visit) begin
            tune_code <= tune_code + 8'(SCAN_STEP);
            visits    <= visits + 4'd1;
            phase     <= P_FIRST;
            probe     <= q_thresh;
            if (strong_input) state <= S_AZ;
            else              state <= S_LEVEL_AZ;
          end else if (tune_code > TUNE_MID + 8'(SCAN_STEP) && !last_visit) begin
            tune_code <= tune_code - 8'(SCAN_STEP);
            visits    <= visits + 4'd1;
            phase     <= P_FIRST;
            probe     <= q_thresh;
            if (strong_input) state <= S_AZ;
            else              state <= S_LEVEL_AZ;
          end else begin
            state <= S_FINAL;
          end
        end

        // ------------------------------------------------------------------------
        // Held codes, refresh and threshold follow
        // ------------------------------------------------------------------------
        // A refresh is due REFRESH_CLOCKS after the last auto-zero. Its
        // auto-zero is placed in the gap after the next pulse and is forced at
        // LIMIT_CLOCKS. A probe two codes up then raises the threshold by one
        // on two edges in PROBE_CLOCKS, or else a probe one code up lowers it
        // by one on fewer than two. blank marks the auto-zero and probe clocks.
        S_FINAL: begin
          q_drive       <= lean(q_thresh);
          damp_drive    <= 1'b1;
          lowgain_drive <= strong_input;
          done_r        <= 1'b1;
          cal_mode      <= 1'b0;
          since         <= (since == 10'h3ff) ? since : since + 10'd1;

          case (refresh)
            R_RUN: begin
              az_drive  <= 1'b0;
              thr_drive <= thr_hold;
              blank_r   <= 1'b0;
              width     <= (width == 6'h3f) ? width : width + 6'd1;
              if (pulse_up && !risen && since >= 10'(REFRESH_CLOCKS)) begin
                risen <= 1'b1;
                width <= 6'd1;
              end
              if (pulse_end && risen) begin
                risen <= 1'b0;
                if (gap_wait(width) == 7'd0) begin
                  az_drive <= 1'b1;
                  blank_r  <= 1'b1;
                  timer    <= '0;
                  refresh  <= R_AZ;
                end else begin
                  wait_count <= gap_wait(width);
                  refresh    <= R_GAP;
                end
              end else if (since >= 10'(LIMIT_CLOCKS - AZ_CLOCKS)) begin
                risen    <= 1'b0;
                az_drive <= 1'b1;
                blank_r  <= 1'b1;
                timer    <= '0;
                refresh  <= R_AZ;
              end
            end

            R_GAP: begin
              if (wait_count <= 7'd1) begin
                az_drive <= 1'b1;
                blank_r  <= 1'b1;
                timer    <= '0;
                refresh  <= R_AZ;
              end else begin
                wait_count <= wait_count - 7'd1;
              end
            end

            R_AZ: begin
              if (timer >= 8'(AZ_CLOCKS - 1)) begin
                az_drive  <= 1'b0;
                since     <= '0;
                timer     <= '0;
                edges     <= '0;
                thr_drive <= probe_high;
                if (probe_high == thr_hold + 3'd2) refresh <= R_PROBE_UP;
                else                               refresh <= R_PROBE_DOWN;
              end
            end

            R_PROBE_UP, R_PROBE_DOWN: begin
              if (pulse_up && edges != 2'd3) edges <= edges + 2'd1;
              if (timer >= 8'(PROBE_CLOCKS - 1)) begin
                timer <= '0;
                edges <= '0;
                if (refresh == R_PROBE_UP && edges >= 2'd2) begin
                  thr_hold <= thr_hold + 3'd1;
                  refresh  <= R_RUN;
                end else if (refresh == R_PROBE_UP) begin
                  thr_drive <= thr_hold + 3'd1;
                  refresh   <= R_PROBE_DOWN;
                end else begin
                  if (edges < 2'd2 && thr_hold != 3'd0) thr_hold <= thr_hold - 3'd1;
                  refresh <= R_RUN;
                end
              end
            end

            default: refresh <= R_RUN;
          endcase

          // cal repeats the level check and the Q steps at the held tune code
          if (cal_rise) begin
            done_r     <= 1'b0;
            blank_r    <= 1'b1;
            az_drive   <= 1'b0;
            cal_mode   <= 1'b1;
            strong_input <= 1'b0;
            refresh    <= R_RUN;
            phase      <= P_FIRST;
            probe      <= q_thresh;
            timer      <= '0;
            state      <= S_LEVEL_AZ;
          end
        end

        S_FAIL: begin
          q_drive       <= '0;
          damp_drive    <= 1'b1;
          az_drive      <= 1'b0;
          lowgain_drive <= 1'b0;
          fail_r        <= 1'b1;
          done_r        <= 1'b1;
        end

        default: state <= S_START;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Tune target from the best code
  // ----------------------------------------------------------------------------
  assign move_raw    = ((({3'b0, best_error} << 2) + {3'b0, best_error}) >> 1) >> shrink;
  assign move_step   = (move_raw == 9'd0) ? 8'd1 : move_raw[7:0];
  assign tune_sum    = dir_up ? {2'b00, best_tune} + {2'b00, move_step}
                              : {2'b00, best_tune} - {2'b00, move_step};
  assign tune_target = tune_sum[9] ? 8'd0 : (tune_sum[8] ? 8'd255 : tune_sum[7:0]);

  // ----------------------------------------------------------------------------
  // Bracket steps around the last threshold
  // ----------------------------------------------------------------------------
  // Upward steps stop growing at the walk step, so no trial lands far above
  // the last quiet code and the tank swing stays bounded.
  assign up_step    = (step >= 7'(WALK_STEP / 2)) ? 8'(WALK_STEP) : {step[6:0], 1'b0};
  assign up_probe   = ({1'b0, probe} + {1'b0, up_step} > 9'd255) ? 8'd255 : probe + up_step;
  assign down_step  = (step >= 7'd32) ? 8'd64 : {step[6:0], 1'b0};
  assign down_probe = (probe > down_step) ? probe - down_step : 8'd0;

  // ----------------------------------------------------------------------------
  // Registered outputs, manual pins passed through
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tune    <= TUNE_RESET;
      q       <= '0;
      damp    <= 1'b1;
      lowgain <= 1'b0;
      az      <= 1'b0;
      thr     <= THR_TOP;
      blank   <= 1'b1;
      done    <= 1'b0;
      tuned   <= 1'b0;
      fail    <= 1'b0;
    end else begin
      tune    <= manual_on ? tune_pin    : tune_code;
      q       <= manual_on ? q_pin       : q_drive;
      damp    <= manual_on ? damp_pin    : damp_drive;
      lowgain <= manual_on ? lowgain_pin : lowgain_drive;
      az      <= az_drive & ~manual_on;
      thr     <= thr_drive;
      blank   <= blank_r | manual_on;
      done    <= done_r & ~manual_on;
      tuned   <= tuned_r & ~manual_on;
      fail    <= fail_r & ~manual_on;
    end
  end

endmodule
