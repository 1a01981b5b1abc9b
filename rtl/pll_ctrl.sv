// Calibration sequencer, lock detector and register block of the 5 GHz PLL.
module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cnt_clk,
  output logic       pd,
  output logic       cp_en,
  output logic       frc_mid,
  output logic       frc_lo,
  output logic       frc_hi,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  localparam int SUM_BITS = COUNTER_BITS + 1;
  localparam logic signed [SUM_BITS:0] LOCK_ERROR = (SUM_BITS + 1)'(LOCK_TOLERANCE);
  localparam logic signed [SUM_BITS:0] LOL_ERROR = (SUM_BITS + 1)'(LOL_OFFSET);
  localparam logic signed [SUM_BITS+1:0] LOL_DRIFT = (SUM_BITS + 2)'(LOL_SLIP);
  localparam logic signed [SUM_BITS:0] GAIN_MIN = (SUM_BITS + 1)'(DN_MIN);
  localparam logic signed [SUM_BITS:0] GAIN_MAX = (SUM_BITS + 1)'(DN_MAX);
  localparam int STALL_HALVES = 2 * WATCHDOG_CYCLES + 1;   // quiet half cnt_clk periods that set stall

  // STATES
  localparam logic [3:0] S_IDLE    = 4'd0;
  localparam logic [3:0] S_POWERUP = 4'd1;
  localparam logic [3:0] S_SEARCH  = 4'd2;
  localparam logic [3:0] S_NEAREST = 4'd3;
  localparam logic [3:0] S_GAIN    = 4'd4;
  localparam logic [3:0] S_TRIM    = 4'd5;
  localparam logic [3:0] S_CLOSE   = 4'd6;
  localparam logic [3:0] S_ACQUIRE = 4'd7;
  localparam logic [3:0] S_LOCKED  = 4'd8;
  localparam logic [3:0] S_FAILED  = 4'd9;
  localparam logic [3:0] S_HOLD    = 4'd10;
  localparam logic [3:0] S_LOST    = 4'd11;

  // WINDOW PHASES
  localparam logic [1:0] W_IDLE   = 2'd0;
  localparam logic [1:0] W_SETTLE = 2'd1;
  localparam logic [1:0] W_COUNT  = 2'd2;
  localparam logic [1:0] W_DRAIN  = 2'd3;

  logic [3:0] state;
  logic       window_run;
  logic       beat;
  logic       stall_ack;

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] cnt_reset_sync;
  logic       cnt_reset_n;

  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) cnt_reset_sync <= '0;
    else        cnt_reset_sync <= {cnt_reset_sync[0], 1'b1};

  assign cnt_reset_n = cnt_reset_sync[1];

  // RISING-EDGE COUNTER
  // run[0] and run[1] synchronise window_run; run[2] is the acknowledgement sent back.
  logic [2:0]              rise_run;
  logic [COUNTER_BITS-1:0] rise_count;

  always_ff @(posedge cnt_clk or negedge cnt_reset_n)
    if (!cnt_reset_n) begin
      rise_run   <= '0;
      rise_count <= '0;
    end else begin
      rise_run <= {rise_run[1:0], window_run};
      if (rise_run[1] && !rise_run[2]) rise_count <= COUNTER_BITS'(1);
      else if (rise_run[1] && !(&rise_count)) rise_count <= rise_count + 1'b1;
    end

  // FALLING-EDGE COUNTER
  logic [2:0]              fall_run;
  logic [COUNTER_BITS-1:0] fall_count;

  always_ff @(negedge cnt_clk or negedge cnt_reset_n)
    if (!cnt_reset_n) begin
      fall_run   <= '0;
      fall_count <= '0;
    end else begin
      fall_run <= {fall_run[1:0], window_run};
      if (fall_run[1] && !fall_run[2]) fall_count <= COUNTER_BITS'(1);
      else if (fall_run[1] && !(&fall_count)) fall_count <= fall_count + 1'b1;
    end

  // WATCHDOG ON CNT_CLK
  // beat toggles every logic cycle and is sampled on both cnt_clk edges, each edge through its own two-flop
  // synchroniser as for the counters. The gap is counted in half cnt_clk periods, so a sample that resolves either
  // way on a coincident edge moves the decision by half a period at each end of the gap and never by a whole one.
  logic [2:0] beat_sync;
  logic [1:0] beat_fall_sync;
  logic       beat_fall;
  logic       early_change, late_change;
  logic [4:0] idle_halves, quiet_halves;
  logic [1:0] stall_ack_sync;
  logic       stall;

  always_ff @(negedge cnt_clk or negedge cnt_reset_n)
    if (!cnt_reset_n) beat_fall_sync <= '0;
    else              beat_fall_sync <= {beat_fall_sync[0], beat};

  // Samples in time order: beat_sync[2], beat_fall (half a period later), beat_sync[1].
  assign early_change = beat_fall != beat_sync[2];
  assign late_change  = beat_sync[1] != beat_fall;
  assign quiet_halves = idle_halves + {4'd0, !early_change};

  always_ff @(posedge cnt_clk or negedge cnt_reset_n)
    if (!cnt_reset_n) begin
      beat_sync      <= '0;
      beat_fall      <= 1'b0;
      idle_halves    <= '0;
      stall_ack_sync <= '0;
      stall          <= 1'b0;
    end else begin
      beat_sync      <= {beat_sync[1:0], beat};
      beat_fall      <= beat_fall_sync[1];
      stall_ack_sync <= {stall_ack_sync[0], stall_ack};
      if (late_change) idle_halves <= '0;
      else if (early_change) idle_halves <= 5'd1;
      else if (idle_halves < 5'(STALL_HALVES)) idle_halves <= idle_halves + 5'd2;
      if (stall_ack_sync[1]) stall <= 1'b0;
      else if (quiet_halves >= 5'(STALL_HALVES)) stall <= 1'b1;
    end

  // CLOCK-DOMAIN CROSSINGS INTO CLK
  logic [1:0] rise_ack_sync, fall_ack_sync, stall_sync;
  logic       stall_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rise_ack_sync <= '0;
      fall_ack_sync <= '0;
      stall_sync    <= '0;
      stall_ack     <= 1'b0;
      beat          <= '0;
    end else begin
      rise_ack_sync <= {rise_ack_sync[0], rise_run[2]};
      fall_ack_sync <= {fall_ack_sync[0], fall_run[2]};
      stall_sync    <= {stall_sync[0], stall};
      stall_ack     <= stall_sync[1];
      beat          <= !beat;
    end

  assign stall_seen = stall_sync[1] && !stall_ack;

  // WINDOW LENGTHS BY STEP
  logic        in_search_coarse;
  logic [2:0]  search_bit;
  logic        windowing;
  logic [5:0]  settle_cycles;
  logic [10:0] window_cycles;
  logic [11:0] window_limit;
  logic [SUM_BITS-1:0] target;

  always_comb begin
    windowing     = 1'b1;
    settle_cycles = 6'(BAND_SETTLE);
    window_cycles = 11'(FINE_WINDOW);
    case (state)
      S_SEARCH:  if (in_search_coarse) window_cycles = 11'(COARSE_WINDOW);
      S_NEAREST: ;
      S_GAIN: begin
        settle_cycles = 6'(GAIN_SETTLE);
        window_cycles = 11'(GAIN_WINDOW);
      end
      S_ACQUIRE, S_LOCKED: begin
        settle_cycles = '0;
        window_cycles = 11'(LOCK_WINDOW);
      end
      default: windowing = 1'b0;
    endcase
    window_limit = {window_cycles, 1'b0};
    target = SUM_BITS'(COUNTS_PER_CYCLE) * SUM_BITS'(window_cycles);
  end

  assign in_search_coarse = search_bit > 3'(4 - COARSE_STEPS);

  // WINDOW ENGINE
  // A window raises window_run for exactly window_cycles, then waits until both counters have acknowledged the
  // stop, so the frozen counts are read only after they stopped. The wait is limited to twice the window.
  logic [1:0]          window_phase;
  logic [11:0]         window_timer;
  logic                rise_seen, fall_seen;
  logic                window_done, window_timeout;
  logic [SUM_BITS-1:0] window_count;
  logic                acks_low, window_start;

  assign acks_low = !rise_ack_sync[1] && !fall_ack_sync[1];
  assign window_start = windowing && window_phase == W_IDLE && !window_done && !window_timeout;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_phase   <= W_IDLE;
      window_timer   <= '0;
      window_run     <= 1'b0;
      rise_seen      <= 1'b0;
      fall_seen      <= 1'b0;
      window_done    <= 1'b0;
      window_timeout <= 1'b0;
      window_count   <= '0;
    end else begin
      window_done    <= 1'b0;
      window_timeout <= 1'b0;
      window_timer   <= window_timer + 1'b1;
      rise_seen      <= rise_seen || rise_ack_sync[1];
      fall_seen      <= fall_seen || fall_ack_sync[1];
      if (!windowing) begin
        window_phase <= W_IDLE;
        window_run   <= 1'b0;
      end else begin
        case (window_phase)
          W_IDLE:
            if (window_start) begin
              window_phase <= W_SETTLE;
              window_timer <= '0;
            end
          W_SETTLE:
            if (window_timer >= 12'(settle_cycles) && acks_low) begin
              window_phase <= W_COUNT;
              window_timer <= '0;
              window_run   <= 1'b1;
              rise_seen    <= 1'b0;
              fall_seen    <= 1'b0;
            end else if (window_timer == window_limit) begin
              window_phase   <= W_IDLE;
              window_timeout <= 1'b1;
            end
          W_COUNT:
            if (window_timer == 12'(window_cycles) - 1'b1) begin
              window_phase <= W_DRAIN;
              window_run   <= 1'b0;
            end
          default:
            if (rise_seen && fall_seen && acks_low) begin
              window_phase <= W_IDLE;
              window_done  <= 1'b1;
              window_count <= SUM_BITS'(rise_count) + SUM_BITS'(fall_count);
            end else if (window_timer == window_limit - 1'b1) begin
              window_phase   <= W_IDLE;
              window_timeout <= 1'b1;
            end
        endcase
      end
    end

  // COUNT ARITHMETIC
  logic signed [SUM_BITS:0] error, error_magnitude;
  logic signed [SUM_BITS:0] first_error, first_magnitude, step_magnitude;
  logic [SUM_BITS-1:0]      first_count, low_count;

  assign error           = $signed({1'b0, window_count}) - $signed({1'b0, target});
  assign error_magnitude = error < 0 ? -error : error;
  assign first_error     = $signed({1'b0, first_count}) - $signed({1'b0, target});
  assign first_magnitude = first_error < 0 ? -first_error : first_error;
  assign step_magnitude  = first_error > error ? first_error - error : error - first_error;

  // REGISTERS
  logic       run, relock_enable, band_override, pump_override, hold_open;
  logic [4:0] band_override_code, pump_override_code;
  logic       use_band, use_pump, use_hold;
  logic [4:0] band_code, pump_code;
  logic       lock_q, lol_q, fail_q;
  logic [7:0] gain, count;
  logic       busy;

  // SEQUENCER
  logic [12:0]            step_timer;
  logic                   nearest_second, nearest_edge, gain_high;
  logic [4:0]             nearest_first;
  logic signed [SUM_BITS:0] dn;
  logic [1:0]             good_windows, bad_windows;
  logic [10:0]            remainder;
  logic [12:0]            divisor;
  logic [5:0]             quotient;
  logic                   start, stop, loss, restart;

  assign start = state == S_IDLE && run;
  assign stop  = !run;
  // In lock every window reads the count that closed the lock, so the sum of the differences is the phase
  // slipped since, in half cnt_clk periods. A loop at the end of its range slips a count or two a window, which
  // the window check alone never sees.
  logic signed [SUM_BITS+1:0] lock_error, slip, slip_next;

  assign slip_next = slip + error - lock_error;
  assign loss  = state == S_LOCKED && (stall_seen || window_timeout || (window_done && error_magnitude >= LOL_ERROR
                 && bad_windows == 2'(LOL_WINDOWS - 1)) || (window_done && (slip_next >= LOL_DRIFT ||
                 slip_next <= -LOL_DRIFT)));
  assign restart = start || (stall_seen && busy) || (loss && relock_enable);
  assign busy  = state >= S_POWERUP && state <= S_ACQUIRE;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= S_IDLE;
      step_timer     <= '0;
      search_bit     <= 3'd4;
      band_code      <= 5'(BAND_DEFAULT);
      pump_code      <= 5'(ICP_DEFAULT);
      nearest_second <= 1'b0;
      nearest_edge   <= 1'b0;
      nearest_first  <= '0;
      first_count    <= '0;
      gain_high      <= 1'b0;
      low_count      <= '0;
      dn             <= '0;
      good_windows   <= '0;
      bad_windows    <= '0;
      lock_error     <= '0;
      slip           <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
      use_band       <= 1'b0;
      use_pump       <= 1'b0;
      use_hold       <= 1'b0;
      lock_q         <= 1'b0;
      lol_q          <= 1'b0;
      fail_q         <= 1'b0;
      gain           <= '0;
      count          <= '0;
    end else begin
      step_timer <= step_timer + 1'b1;

      if (reg_we && reg_addr == 3'd3 && reg_wdata[1]) lol_q <= 1'b0;

      if (stop) begin
        state  <= S_IDLE;
        lock_q <= 1'b0;
      end else if (restart) begin
        // Start of calibration: overrides are taken here and nowhere else.
        state          <= S_POWERUP;
        step_timer     <= '0;
        search_bit     <= 3'd4;
        band_code      <= band_override ? band_override_code : 5'(BAND_DEFAULT);
        pump_code      <= 5'(ICP_DEFAULT);
        use_band       <= band_override;
        use_pump       <= pump_override;
        use_hold       <= hold_open;
        lock_q         <= 1'b0;
        fail_q         <= 1'b0;
        nearest_second <= 1'b0;
        gain_high      <= 1'b0;
        good_windows   <= '0;
        bad_windows    <= '0;
        if (stall_seen || loss) lol_q <= 1'b1;
      end else if (loss) begin
        lol_q  <= 1'b1;
        lock_q <= 1'b0;
        state  <= S_LOST;
      end else if (stall_seen) begin
        lol_q <= 1'b1;
      end else if (window_timeout) begin
        // No cnt_clk during calibration: fail and close the loop on the codes in hand.
        fail_q     <= 1'b1;
        pump_code  <= 5'(ICP_DEFAULT);
        state      <= state == S_ACQUIRE ? S_FAILED : S_CLOSE;
        step_timer <= '0;
      end else begin
        case (state)
          S_POWERUP:
            if (step_timer == 13'(POWERUP_CYCLES - 1)) begin
              state <= use_band ? S_GAIN : S_SEARCH;
            end

          S_SEARCH:
            if (window_done) begin
              if (window_count <= target) band_code[search_bit] <= 1'b0;
              if (search_bit == 3'd0) begin
                state <= S_NEAREST;
              end else begin
                band_code[search_bit - 1'b1] <= 1'b1;
                search_bit <= search_bit - 1'b1;
              end
            end

          // Count the result, then its neighbour across the target (or the inner one at either end), keep the nearer.
          S_NEAREST:
            if (window_done && !nearest_second) begin
              nearest_second <= 1'b1;
              nearest_first  <= band_code;
              first_count    <= window_count;
              if (window_count > target) begin
                nearest_edge <= &band_code;
                band_code    <= &band_code ? band_code - 1'b1 : band_code + 1'b1;
              end else begin
                nearest_edge <= ~|band_code;
                band_code    <= ~|band_code ? band_code + 1'b1 : band_code - 1'b1;
              end
            end else if (window_done) begin
              if (!(error_magnitude < first_magnitude)) band_code <= nearest_first;
              if (nearest_edge && first_magnitude > step_magnitude) begin
                fail_q     <= 1'b1;
                state      <= S_CLOSE;
                step_timer <= '0;
              end else begin
                state <= S_GAIN;
              end
            end

          S_GAIN:
            if (window_done && !gain_high) begin
              gain_high <= 1'b1;
              low_count <= window_count;
            end else if (window_done) begin
              dn         <= $signed({1'b0, window_count}) - $signed({1'b0, low_count});
              state      <= S_TRIM;
              step_timer <= '0;
            end

          // The range check comes before the division, so a zero or negative dn fails cleanly.
          S_TRIM: begin
            gain <= dn < 0 ? 8'd0 : dn > 255 ? 8'd255 : 8'(dn);
            if (step_timer == 13'd0) begin
              remainder <= 11'(2 * K_T) + 11'(dn);
              divisor   <= 13'(dn) << 6;
              quotient  <= '0;
              if (!use_pump && (dn < GAIN_MIN || dn > GAIN_MAX)) begin
                fail_q     <= 1'b1;
                pump_code  <= 5'(ICP_DEFAULT);
                state      <= S_CLOSE;
                step_timer <= '0;
              end
            end else if (step_timer <= 13'd6) begin
              if (13'(remainder) >= divisor) begin
                remainder <= remainder - 11'(divisor);
                quotient  <= {quotient[4:0], 1'b1};
              end else begin
                quotient  <= {quotient[4:0], 1'b0};
              end
              divisor <= divisor >> 1;
            end else if (step_timer == 13'(TRIM_CYCLES - 1)) begin
              pump_code  <= use_pump ? pump_override_code : 5'(quotient - 6'(ICP_OFFSET));
              state      <= use_hold ? S_HOLD : S_CLOSE;
              step_timer <= '0;
            end
          end

          S_CLOSE:
            if (step_timer == 13'(CLOSE_CYCLES - 1)) begin
              state      <= fail_q ? S_FAILED : S_ACQUIRE;
              step_timer <= '0;
            end

          S_ACQUIRE:
            if (window_done && error_magnitude <= LOCK_ERROR && good_windows == 2'(LOCK_WINDOWS - 1)) begin
              lock_q      <= 1'b1;
              bad_windows <= '0;
              lock_error  <= (SUM_BITS + 2)'(error);
              slip        <= '0;
              state       <= S_LOCKED;
            end else if (window_done && error_magnitude <= LOCK_ERROR) begin
              good_windows <= good_windows + 1'b1;
            end else if (step_timer == 13'(LOCK_TIMEOUT - 1)) begin
              fail_q    <= 1'b1;
              pump_code <= 5'(ICP_DEFAULT);
              state     <= S_FAILED;
            end else if (window_done) begin
              good_windows <= '0;
            end

          S_LOCKED: begin
            if (window_done && error_magnitude >= LOL_ERROR) bad_windows <= bad_windows + 1'b1;
            else if (window_done) bad_windows <= '0;
            if (window_done) slip <= slip_next;
          end

          default: ;
        endcase
      end

      // The window that ends a lock is recorded too.
      if (window_done && (state == S_ACQUIRE || state == S_LOCKED))
        count <= error > 127 ? 8'sd127 : error < -128 ? -8'sd128 : 8'(error);
    end

  // REGISTER PORT
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run                <= 1'b1;
      relock_enable      <= 1'b1;
      band_override      <= 1'b0;
      pump_override      <= 1'b0;
      hold_open          <= 1'b0;
      band_override_code <= 5'(BAND_DEFAULT);
      pump_override_code <= 5'(ICP_DEFAULT);
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: {hold_open, pump_override, band_override, relock_enable, run} <= reg_wdata[4:0];
        3'd1: band_override_code <= reg_wdata[4:0];
        3'd2: pump_override_code <= reg_wdata[4:0];
        default: ;
      endcase
    end

  always_comb
    case (reg_addr)
      3'd0:    reg_rdata = {3'b000, hold_open, pump_override, band_override, relock_enable, run};
      3'd1:    reg_rdata = {3'b000, band_override_code};
      3'd2:    reg_rdata = {3'b000, pump_override_code};
      3'd3:    reg_rdata = {state, busy, fail_q, lol_q, lock_q};
      3'd4:    reg_rdata = {3'b000, band_code};
      3'd5:    reg_rdata = {3'b000, pump_code};
      3'd6:    reg_rdata = gain;
      default: reg_rdata = count;
    endcase

  // OUTPUTS
  // Registered decode, so the analog controls never glitch.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pd       <= 1'b1;
      cp_en    <= 1'b0;
      frc_mid  <= 1'b0;
      frc_lo   <= 1'b0;
      frc_hi   <= 1'b0;
      band     <= 5'(BAND_DEFAULT);
      icp      <= 5'(ICP_DEFAULT);
      cal_fail <= 1'b0;
    end else begin
      pd       <= state == S_IDLE;
      cp_en    <= state == S_ACQUIRE || state == S_LOCKED || state == S_FAILED || state == S_LOST;
      frc_mid  <= state == S_POWERUP || state == S_SEARCH || state == S_NEAREST || state == S_TRIM ||
                  state == S_CLOSE || state == S_HOLD;
      frc_lo   <= state == S_GAIN && !gain_high;
      frc_hi   <= state == S_GAIN && gain_high;
      band     <= band_code;
      icp      <= pump_code;
      cal_fail <= fail_q;
    end

  // The watchdog acts without clk, so lock and lol are gated by its flag directly.
  assign lock = lock_q && !stall;
  assign lol  = lol_q || stall;

endmodule
