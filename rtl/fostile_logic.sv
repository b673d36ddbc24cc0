`timescale 1ps / 1ps

module fostile_logic #(
    parameter int         SEARCH_WINDOW   = 1024,
    parameter int         SETTLE_CYCLES   = 32,
    parameter int         BIAS_CYCLES     = 512,
    parameter int         WATCHDOG_CYCLES = 64,
    parameter int         LOCK_WINDOW     = 256,
    parameter int         LOCK_REVERSALS  = 8,
    parameter int         LOCK_WINDOWS    = 2,
    parameter int         LOSS_WINDOWS    = 4,
    parameter int         LOSS_RUN        = 4096,
    parameter logic [3:0] START_BAND      = 4'd0,
    parameter logic [9:0] START_FINE      = 10'd512
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        up,
    input  logic        dn,
    input  logic        div,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [14:0] band_t,
    output logic [ 9:0] fine,
    output logic [ 2:0] prop_sel,
    output logic [ 3:0] n,
    output logic        pfd_en,
    output logic        hold,
    output logic        holdb,
    output logic [ 9:0] word,
    output logic [ 3:0] band,
    output logic        lock,
    output logic        good,
    output logic        lol,
    output logic        ref_lost,
    output logic        cal_fail,
    output logic        busy,
    output logic        clk_en
);

  localparam int FRACTION = integral_pkg::FRACTION;
  localparam int BASE = dac_pkg::BASE;
  localparam int BAND_UNIT = dac_pkg::BAND_UNIT;
  localparam int STEP_LIMIT = 900;
  localparam int STEP_FLOOR = 96;
  localparam int MARGIN = 32;
  localparam int SEEK_FIRST = 16;
  localparam int SEEK_MAX = 512;
  localparam int SEEK_GAIN = 4;
  localparam int SEEK_CLOSE = 2;
  localparam int DRIFT_CENTRE = drift_pkg::CENTRE;
  localparam int ENTRIES = 24;
  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_MAX = 4'd12;
  localparam logic [3:0] N_RESET = 4'd12;
  localparam logic [2:0] PROP_SEL_RESET = 3'd3;

  typedef enum logic [3:0] {
    BIAS    = 4'd1,
    RELEASE = 4'd2,
    SEARCH  = 4'd3,
    CLOSE   = 4'd4,
    RUN     = 4'd5,
    SCALE   = 4'd6,
    FAIL    = 4'd7
  } state_t;

  typedef enum logic [3:0] {
    FIND_START,
    FIND_BAND,
    FIND_LOW,
    FIND_HIGH,
    FIND_DECIDE,
    FIND_REACH,
    FIND_STEP_NEXT,
    FIND_STEP_REFERENCE,
    FIND_STEP_FINE,
    FIND_SEEK,
    FIND_SIZE,
    FIND_FIT,
    FIND_END
  } search_t;

  typedef enum logic [2:0] {
    SCALE_WALK,
    SCALE_DIVIDE,
    SCALE_FIT,
    SCALE_LAUNCH
  } scale_t;

  logic        rst_sync_n;
  logic        decision;
  logic        long_pulse;
  logic        lost_sync;
  logic [15:0] div_count;
  logic [ 2:0] tick_count;

  state_t      state;
  search_t     search_phase;
  scale_t      scale_phase;

  logic [ 3:0] n_request;
  logic [ 3:0] n_target;
  logic [ 3:0] n_applied;
  logic [ 3:0] code_band;
  logic [ 9:0] code_fine;
  logic        code_load;
  logic        ratio_load;
  logic        load;
  logic        hold_q;
  logic        pfd_request;
  logic        pfd_q;
  logic        run;
  logic        acquire;
  logic [FRACTION+9:0] accumulator_next;

  // stored words and band steps
  logic [ 3:0] word_band  [7];
  logic [ 9:0] word_fine  [7];
  logic        word_valid [7];
  logic [ 9:0] step       [15];
  logic        step_valid [15];
  logic        calibrated;
  logic        search_all;
  logic        recover;

  // sequencer
  logic [ 9:0] timer;
  logic [15:0] mark;
  logic [ 6:0] silent;
  logic        watchdog;
  logic [ 7:0] watchdog_count;
  logic        lock_q;
  logic        lol_q;
  logic        cal_fail_q;

  // frequency measurement
  logic        measuring;
  logic        measured;
  logic [10:0] measure_timer;
  logic [15:0] measure_start;
  logic [15:0] measure_count;
  logic [15:0] goal;
  logic        reached;

  // bisection
  logic [10:0] low;
  logic [10:0] high;
  logic [10:0] middle;
  logic [ 4:0] band_low;
  logic [ 4:0] band_high;
  logic [ 4:0] band_middle;
  logic [ 4:0] found;
  logic [10:0] fine_low;
  logic [10:0] fine_high;
  logic [ 3:0] search_n;
  logic [ 3:0] boundary;
  logic [ 3:0] boundary_last;
  logic [14:0] current_min;
  logic [14:0] current_max;
  logic [14:0] current_found;
  logic        valid_low;
  logic        valid_high;
  logic        take_low;
  logic [10:0] span;

  // rerun walk from the live word
  logic [ 3:0] seek_band;
  logic [ 9:0] seek_fine;
  logic [ 3:0] probe_band;
  logic signed [11:0] probe_fine;
  logic [ 3:0] answer_band;
  logic [ 9:0] answer_fine;
  logic [11:0] seek_step;
  logic [11:0] expected;
  logic [11:0] distance;
  logic [11:0] start_count;
  logic [11:0] base_count;
  logic [11:0] probe_count;
  logic [11:0] remaining;
  logic [11:0] gained;
  logic        seek_up;
  logic        seek_first;
  logic        bracketed;
  logic        sized;
  logic        shrunk;
  logic        behind;
  logic        close;
  logic        too_far;
  logic        too_near;
  logic [11:0] seek_span;
  logic signed [11:0] probe_next;
  logic [10:0] probe_step_up;
  logic [10:0] probe_step_down;

  // word scaling
  logic [ 3:0] scale_from;
  logic [ 3:0] scale_to;
  logic [ 3:0] walk_band;
  logic signed [15:0] walked;
  logic        negative;
  logic [29:0] dividend;
  logic [14:0] remainder;
  logic [14:0] divisor;
  logic [ 4:0] divide_count;
  logic [11:0] quotient;
  logic signed [13:0] fitted;
  logic [ 3:0] fit_band;
  logic signed [15:0] delta;
  logic signed [15:0] slow_ring;
  logic [14:0] magnitude;
  logic [15:0] trial;
  logic [10:0] fit_step_up;
  logic [10:0] fit_step_down;
  logic [10:0] walk_step_up;
  logic [10:0] walk_step_down;

  // recentring
  logic [ 9:0] step_up;
  logic [ 9:0] step_down;
  logic        recentre_up;
  logic        recentre_down;
  logic        shift;
  logic signed [11:0] offset;
  logic        shifted;
  logic [ 3:0] band_q;

  // lock detection
  logic [ 7:0] window_timer;
  logic [ 7:0] reversals;
  logic        previous;
  logic        primed;
  logic [12:0] streak;
  logic        long_run;
  logic [15:0] window_start;
  logic [15:0] window_edges;
  logic        slip;
  logic [ 1:0] good_windows;
  logic [ 2:0] bad_windows;
  logic        rerun;

  // apb crossings
  logic        request;
  logic [ 8:0] payload;
  logic        request_sync;
  logic        request_ack;
  logic        snapshot;
  logic        snapshot_ack;
  logic        snapshot_ack_sync;
  logic [ 4:0] snapshot_index;
  logic [ 4:0] snapshot_next;
  logic [17:0] snapshot_data;
  logic        command_start;
  logic        command_search;

  reset_sync reset_sync (
      .clk(clk_ref),
      .rst_n,
      .rst_sync_n
  );

  phase_decision phase_decision (
      .clk       (clk_ref),
      .rst_n     (rst_sync_n),
      .early,
      .up,
      .dn,
      .decision,
      .long_pulse
  );

  bit_sync lost_chain (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .d    (ref_lost),
      .q    (lost_sync)
  );

  div_counter div_counter (
      .div,
      .rst_n,
      .clk       (clk_ref),
      .rst_sync_n,
      .count     (div_count)
  );

  // lost reference, monitored at div
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) tick_count <= '0;
    else             tick_count <= tick_count + 1'b1;
  end

  ref_monitor ref_monitor (
      .div,
      .set (!rst_n || hold_q),
      .tick(tick_count[2]),
      .lost(ref_lost)
  );

  // The PFD enable is gated by the monitor directly, because clk_ref has
  // stopped when the reference is lost.
  assign pfd_en = pfd_q && !ref_lost;
  assign lock   = lock_q && !ref_lost;
  assign lol    = lol_q;
  assign cal_fail = cal_fail_q;
  assign hold   = hold_q;
  assign band   = band_q;

  // ratio and enable, launched on the falling edge
  always_ff @(negedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      n     <= N_RESET;
      pfd_q <= 1'b0;
    end else begin
      n     <= n_target;
      pfd_q <= pfd_request;
    end
  end

  assign ratio_load = n != n_applied;
  assign load       = code_load || ratio_load;
  assign run        = pfd_q && !hold_q && !lost_sync;

  // live band and its thermometer code
  function automatic logic [14:0] thermometer(logic [3:0] value);
    for (int i = 0; i < 15; i++) thermometer[i] = value > 4'(i);
  endfunction

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      n_applied <= N_RESET;
      band_q    <= START_BAND;
      band_t    <= thermometer(START_BAND);
    end else begin
      n_applied <= n;
      if (load) begin
        band_q <= code_band;
        band_t <= thermometer(code_band);
      end else if (recentre_up) begin
        band_q <= band_q + 1'b1;
        band_t <= thermometer(band_q + 1'b1);
      end else if (recentre_down) begin
        band_q <= band_q - 1'b1;
        band_t <= thermometer(band_q - 1'b1);
      end
    end
  end

  // integral gain per ratio
  logic [6:0] k_track;

  assign k_track = integral_pkg::k_track(n_applied);

  integral_path #(
      .INTEGER   (10),
      .RESET_CODE(START_FINE)
  ) integral_path (
      .clk             (clk_ref),
      .rst_n           (rst_sync_n),
      .load,
      .preset          (code_fine),
      .run,
      .shift,
      .offset,
      .early           (decision),
      .long_pulse,
      .k_track,
      .word,
      .accumulator_next,
      .acquire
  );

  delta_sigma #(
      .INTEGER   (10),
      .FRACTION  (FRACTION),
      .RESET_CODE(START_FINE)
  ) delta_sigma (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .value(accumulator_next),
      .code (fine)
  );

  // recentring on the undithered word
  assign step_up   = step[band_q == 4'd15 ? 4'd14 : band_q];
  assign step_down = step[band_q == 4'd0 ? 4'd0 : band_q - 1'b1];

  assign recentre_up = state == RUN && run && !load && !shifted && band_q != 4'd15 &&
                       step_valid[band_q == 4'd15 ? 4'd14 : band_q] &&
                       {1'b0, word} > 11'd512 + 11'(step_up >> 1) + 11'(MARGIN);
  assign recentre_down = state == RUN && run && !load && !shifted && band_q != 4'd0 &&
                         step_valid[band_q == 4'd0 ? 4'd0 : band_q - 1'b1] &&
                         {1'b0, word} + 11'(step_down >> 1) + 11'(MARGIN) < 11'd512;
  assign shift  = recentre_up || recentre_down;
  assign offset = recentre_up ? -$signed({2'b00, step_up}) : $signed({2'b00, step_down});

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) shifted <= 1'b0;
    else             shifted <= shift;
  end

  // div edges over the window
  assign measure_count = div_count - measure_start;
  assign reached       = measure_count >= goal;

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      measure_timer <= '0;
      measure_start <= '0;
      measured      <= 1'b0;
    end else begin
      measured <= 1'b0;
      if (!measuring) begin
        measure_timer <= '0;
      end else if (measure_timer == 11'(SETTLE_CYCLES)) begin
        measure_start <= div_count;
        measure_timer <= measure_timer + 1'b1;
      end else if (measure_timer == 11'(SETTLE_CYCLES + SEARCH_WINDOW)) begin
        measured      <= 1'b1;
        measure_timer <= '0;
      end else begin
        measure_timer <= measure_timer + 1'b1;
      end
    end
  end

  // search helpers
  function automatic logic [14:0] current(logic [3:0] band_value, logic [9:0] fine_value);
    return 15'(BASE) + 15'(band_value) * 15'(BAND_UNIT) + 15'(fine_value);
  endfunction

  // band holding a current above code 128
  function automatic logic [3:0] band_of(logic [15:0] value);
    band_of = 4'd0;
    for (int k = 1; k < 16; k++)
      if (value >= 16'(BASE + 128 + BAND_UNIT * k)) band_of = 4'(k);
  endfunction

  assign middle      = (low + high) >> 1;
  assign band_middle = (band_low + band_high) >> 1;
  assign valid_low   = found != 5'd0 && fine_low <= 11'd1023;
  assign valid_high  = found != 5'd16 && fine_high != 11'd0;
  assign take_low    = valid_low && (!valid_high || fine_low - 11'd512 <= 11'd512 - fine_high);
  assign span        = fine_low - fine_high;
  assign current_found = take_low ? current(4'(found - 5'd1), fine_low[9:0])
                                  : current(4'(found), fine_high[9:0]);

  // rerun walk
  assign probe_count     = measure_count > 16'd4095 ? 12'd4095 : measure_count[11:0];
  assign behind          = seek_up ? !reached : reached;
  assign remaining       = seek_up ? 12'(goal) - base_count : base_count - 12'(goal);
  assign gained          = seek_up ? probe_count - start_count : start_count - probe_count;
  assign close           = remaining <= 12'(SEEK_CLOSE);
  assign too_far         = seek_step > 12'd1 && (close ? expected >> 1 > remaining
                                                       : expected > remaining);
  assign too_near        = close ? expected <= remaining : expected << 1 <= remaining;
  assign seek_span       = bracketed ? seek_step >> 1 : seek_step;
  assign probe_next      = seek_up ? $signed({2'b00, seek_fine}) + $signed(seek_span)
                                   : $signed({2'b00, seek_fine}) - $signed(seek_span);
  assign probe_step_up   = probe_band != 4'd15 && step_valid[probe_band] ? {1'b0, step[probe_band]}
                                                                         : 11'(BAND_UNIT);
  assign probe_step_down = probe_band != 4'd0 && step_valid[probe_band - 1'b1]
                           ? {1'b0, step[probe_band - 1'b1]} : 11'(BAND_UNIT);

  // The word of each N moves with temperature by its own share of the move at N = 12,
  // which the ring sets. The share is smaller in a slow ring, so it is taken at the stored
  // current of N = 12 as a line in that current. The lines come from model/drift_weights.py,
  // which writes drift_pkg.
  function automatic logic [10:0] drift_weight(logic [3:0] ratio, logic signed [15:0] slow);
    logic signed [28:0] product;
    product = 29'(drift_pkg::slope(ratio)) * 29'(slow);
    return 11'(drift_pkg::weight(ratio) + 12'(product >>> 16));
  endfunction

  // word scaling
  assign walk_step_up   = step_valid[walk_band] ? {1'b0, step[walk_band]} : 11'(BAND_UNIT);
  assign walk_step_down = step_valid[walk_band - 1'b1] ? {1'b0, step[walk_band - 1'b1]}
                                                       : 11'(BAND_UNIT);
  assign fit_step_up    = step_valid[fit_band] ? {1'b0, step[fit_band]} : 11'(BAND_UNIT);
  assign fit_step_down  = step_valid[fit_band - 1'b1] ? {1'b0, step[fit_band - 1'b1]}
                                                      : 11'(BAND_UNIT);
  assign slow_ring      = $signed({1'b0, current(word_band[N_MAX - N_MIN],
                                                 word_fine[N_MAX - N_MIN])}) - 16'(DRIFT_CENTRE);
  assign delta          = walked - $signed({6'd0, word_fine[scale_from - N_MIN]});
  assign magnitude      = delta < 0 ? 15'(-delta) : 15'(delta);
  assign trial          = {remainder, dividend[29]} - {1'b0, divisor};
  assign quotient       = dividend[29:12] != '0 ? 12'hfff : dividend[11:0];

  // sequencer
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state          <= BIAS;
      search_phase   <= FIND_START;
      scale_phase    <= SCALE_WALK;
      n_request      <= N_RESET;
      n_target       <= N_RESET;
      prop_sel       <= PROP_SEL_RESET;
      code_band      <= START_BAND;
      code_fine      <= START_FINE;
      code_load      <= 1'b0;
      hold_q         <= 1'b1;
      holdb          <= 1'b0;
      pfd_request    <= 1'b0;
      busy           <= 1'b1;
      calibrated     <= 1'b0;
      search_all     <= 1'b1;
      recover        <= 1'b0;
      timer          <= '0;
      mark           <= '0;
      silent         <= '0;
      watchdog_count <= '0;
      cal_fail_q     <= 1'b0;
      measuring      <= 1'b0;
      goal           <= '0;
      low            <= '0;
      high           <= '0;
      band_low       <= '0;
      band_high      <= '0;
      found          <= '0;
      fine_low       <= '0;
      fine_high      <= '0;
      search_n       <= N_MIN;
      boundary       <= '0;
      boundary_last  <= '0;
      current_min    <= '1;
      current_max    <= '0;
      seek_band      <= '0;
      seek_fine      <= '0;
      probe_band     <= '0;
      probe_fine     <= '0;
      answer_band    <= '0;
      answer_fine    <= '0;
      seek_step      <= '0;
      expected       <= '0;
      distance       <= '0;
      start_count    <= '0;
      base_count     <= '0;
      seek_up        <= 1'b0;
      seek_first     <= 1'b0;
      bracketed      <= 1'b0;
      sized          <= 1'b0;
      shrunk         <= 1'b0;
      scale_from     <= N_RESET;
      scale_to       <= N_RESET;
      walk_band      <= '0;
      walked         <= '0;
      negative       <= 1'b0;
      dividend       <= '0;
      remainder      <= '0;
      divisor        <= '1;
      divide_count   <= '0;
      fitted         <= '0;
      fit_band       <= '0;
      request_ack    <= 1'b0;
      command_start  <= 1'b0;
      command_search <= 1'b0;
      for (int i = 0; i < 7; i++) begin
        word_band[i]  <= '0;
        word_fine[i]  <= '0;
        word_valid[i] <= 1'b0;
      end
      for (int i = 0; i < 15; i++) begin
        step[i]       <= '0;
        step_valid[i] <= 1'b0;
      end
    end else begin
      code_load <= 1'b0;

      // requests from the register block
      if (request_sync != request_ack) begin
        request_ack <= request_sync;
        n_request   <= payload[3:0];
        prop_sel    <= payload[6:4];
        if (payload[7]) command_start <= 1'b1;
        if (payload[8]) command_search <= 1'b1;
      end

      // watchdog on div edges while the ring is released
      if (hold_q || div_count != mark) silent <= '0;
      else if (!watchdog) silent <= silent + 1'b1;
      mark <= div_count;

      if (command_start) begin
        command_start  <= 1'b0;
        command_search <= 1'b0;
        state          <= BIAS;
        timer          <= '0;
        hold_q         <= 1'b1;
        holdb          <= 1'b0;
        pfd_request    <= 1'b0;
        busy           <= 1'b1;
        measuring      <= 1'b0;
        calibrated     <= 1'b0;
        recover        <= 1'b0;
        cal_fail_q     <= 1'b0;
        code_band      <= START_BAND;
        code_fine      <= START_FINE;
        code_load      <= 1'b1;
      end else if (watchdog) begin
        state          <= BIAS;
        timer          <= '0;
        hold_q         <= 1'b1;
        holdb          <= 1'b0;
        pfd_request    <= 1'b0;
        busy           <= 1'b1;
        measuring      <= 1'b0;
        recover        <= calibrated;
        code_band      <= START_BAND;
        code_fine      <= START_FINE;
        code_load      <= 1'b1;
        if (watchdog_count != '1) watchdog_count <= watchdog_count + 1'b1;
      end else begin
        case (state)
          BIAS: begin
            timer <= timer + 1'b1;
            if (timer == 10'(BIAS_CYCLES - 1)) begin
              state  <= RELEASE;
              hold_q <= 1'b0;
              holdb  <= 1'b1;
              timer  <= '0;
            end
          end

          // ring and reference seen
          RELEASE: begin
            if (!lost_sync) begin
              state        <= SEARCH;
              search_phase <= FIND_START;
              search_all   <= !recover;
              search_n     <= recover ? n_applied : N_MIN;
              probe_band   <= word_band[n_applied - N_MIN];
              probe_fine   <= {2'b00, word_fine[n_applied - N_MIN]};
              current_min  <= '1;
              current_max  <= '0;
              if (!recover) begin
                cal_fail_q <= 1'b0;
                for (int i = 0; i < 7; i++) word_valid[i] <= 1'b0;
                for (int i = 0; i < 15; i++) step_valid[i] <= 1'b0;
              end
            end
          end

          SEARCH: begin
            if (lost_sync) begin
              state     <= RELEASE;
              measuring <= 1'b0;
              recover   <= !search_all;
            end else begin
              case (search_phase)
                FIND_START: begin
                  n_target     <= search_n;
                  goal         <= 16'(SEARCH_WINDOW);
                  band_low     <= 5'd0;
                  band_high    <= 5'd16;
                  seek_first   <= 1'b1;
                  bracketed    <= 1'b0;
                  distance     <= '0;
                  if (search_all) search_phase <= FIND_BAND;
                  else            search_phase <= FIND_SEEK;
                end

                // A rerun walks from the word in force towards the goal and never
                // bisects the whole range, so the ring stays near the asked frequency.
                // Each step is sized from the counts gained so far to stop short of the
                // goal, and only the last steps, within SEEK_CLOSE counts, cross it.
                FIND_SEEK: begin
                  if (!measuring) begin
                    code_band <= probe_band;
                    code_fine <= probe_fine[9:0];
                    code_load <= 1'b1;
                    measuring <= 1'b1;
                  end else if (measured) begin
                    measuring    <= 1'b0;
                    search_phase <= FIND_SIZE;
                    shrunk       <= 1'b0;
                    if (reached) begin
                      answer_band <= probe_band;
                      answer_fine <= probe_fine[9:0];
                    end
                    if (seek_first) begin
                      seek_first  <= 1'b0;
                      seek_up     <= !reached;
                      seek_band   <= probe_band;
                      seek_fine   <= probe_fine[9:0];
                      start_count <= probe_count;
                      base_count  <= probe_count;
                      seek_step   <= 12'(SEEK_FIRST);
                      sized       <= 1'b1;
                    end else if (bracketed || !behind) begin
                      bracketed <= 1'b1;
                      if (behind) begin
                        seek_band <= probe_band;
                        seek_fine <= probe_fine[9:0];
                        seek_step <= seek_step - (seek_step >> 1);
                      end else if (bracketed) begin
                        seek_step <= seek_step >> 1;
                      end
                    end else begin
                      seek_band  <= probe_band;
                      seek_fine  <= probe_fine[9:0];
                      base_count <= probe_count;
                      distance   <= distance + seek_step;
                      if (gained[11] || gained < 12'(SEEK_GAIN)) begin
                        seek_step <= seek_step < 12'(SEEK_MAX / 2) ? seek_step << 1
                                                                   : 12'(SEEK_MAX);
                        sized     <= 1'b1;
                      end else begin
                        seek_step <= distance + seek_step;
                        expected  <= gained;
                        sized     <= 1'b0;
                      end
                    end
                  end
                end

                // step sized, or the bracket halved
                FIND_SIZE: begin
                  if (bracketed) begin
                    if (seek_step <= 12'd1) begin
                      code_band    <= answer_band;
                      code_fine    <= answer_fine;
                      search_phase <= FIND_END;
                    end else begin
                      probe_band   <= seek_band;
                      probe_fine   <= probe_next;
                      search_phase <= FIND_FIT;
                    end
                  end else if (!sized && (seek_step > 12'(SEEK_MAX) || too_far)) begin
                    seek_step <= seek_step >> 1;
                    expected  <= expected >> 1;
                    shrunk    <= 1'b1;
                  end else if (!sized && !shrunk && seek_step <= 12'(SEEK_MAX / 2) && too_near) begin
                    seek_step <= seek_step << 1;
                    expected  <= expected << 1;
                  end else begin
                    probe_band   <= seek_band;
                    probe_fine   <= probe_next;
                    search_phase <= FIND_FIT;
                  end
                end

                // probe moved into the band that holds it inside the recentring thresholds
                FIND_FIT: begin
                  if (probe_band != 4'd15 &&
                      probe_fine > $signed(12'd512 + 12'(probe_step_up >> 1) + 12'(MARGIN))) begin
                    probe_band <= probe_band + 1'b1;
                    probe_fine <= probe_fine - $signed({1'b0, probe_step_up});
                  end else if (probe_band != 4'd0 &&
                               probe_fine < $signed(12'd512 - 12'(probe_step_down >> 1) -
                                                    12'(MARGIN))) begin
                    probe_band <= probe_band - 1'b1;
                    probe_fine <= probe_fine + $signed({1'b0, probe_step_down});
                  end else if (probe_fine < 0) begin
                    probe_fine <= '0;
                  end else if (probe_fine > 12'sd1023) begin
                    probe_fine <= 12'sd1023;
                  end else if (!bracketed && probe_band == seek_band &&
                               probe_fine[9:0] == seek_fine) begin
                    cal_fail_q   <= 1'b1;
                    search_phase <= FIND_END;
                  end else begin
                    search_phase <= FIND_SEEK;
                  end
                end

                // lowest band reaching the goal at code 512
                FIND_BAND: begin
                  if (band_low == band_high) begin
                    found <= band_low;
                    if (band_low != 5'd0) begin
                      low          <= 11'd513;
                      high         <= 11'd1024;
                      search_phase <= FIND_LOW;
                    end else begin
                      fine_low     <= 11'd1024;
                      low          <= 11'd0;
                      high         <= 11'd512;
                      search_phase <= FIND_HIGH;
                    end
                  end else if (!measuring) begin
                    code_band <= 4'(band_middle);
                    code_fine <= 10'd512;
                    code_load <= 1'b1;
                    measuring <= 1'b1;
                  end else if (measured) begin
                    measuring <= 1'b0;
                    if (reached) band_high <= band_middle;
                    else         band_low  <= band_middle + 1'b1;
                  end
                end

                // lowest fine word reaching the goal
                FIND_LOW, FIND_HIGH, FIND_STEP_FINE: begin
                  if (low == high) begin
                    if (search_phase == FIND_LOW) begin
                      fine_low <= low;
                      if (found != 5'd16) begin
                        low          <= 11'd0;
                        high         <= 11'd512;
                        search_phase <= FIND_HIGH;
                      end else begin
                        fine_high    <= 11'd0;
                        search_phase <= FIND_DECIDE;
                      end
                    end else if (search_phase == FIND_HIGH) begin
                      fine_high    <= low;
                      search_phase <= FIND_DECIDE;
                    end else begin
                      if (low == 11'd1024 || low - 11'(STEP_FLOOR) > 11'(STEP_LIMIT)) begin
                        cal_fail_q <= 1'b1;
                      end else begin
                        step[boundary]       <= 10'(low - 11'(STEP_FLOOR));
                        step_valid[boundary] <= 1'b1;
                      end
                      boundary     <= boundary + 1'b1;
                      search_phase <= FIND_STEP_NEXT;
                    end
                  end else if (!measuring) begin
                    if (search_phase == FIND_LOW)       code_band <= 4'(found - 5'd1);
                    else if (search_phase == FIND_HIGH) code_band <= 4'(found);
                    else                                code_band <= boundary;
                    code_fine <= middle[9:0];
                    code_load <= 1'b1;
                    measuring <= 1'b1;
                  end else if (measured) begin
                    measuring <= 1'b0;
                    if (reached) high <= middle;
                    else         low  <= middle + 1'b1;
                  end
                end

                FIND_DECIDE: begin
                  if (!valid_low && !valid_high) begin
                    cal_fail_q <= 1'b1;
                  end else begin
                    word_band[search_n - N_MIN]  <= take_low ? 4'(found - 5'd1) : 4'(found);
                    word_fine[search_n - N_MIN]  <= take_low ? fine_low[9:0] : fine_high[9:0];
                    word_valid[search_n - N_MIN] <= 1'b1;
                    if (current_found < current_min) current_min <= current_found;
                    if (current_found > current_max) current_max <= current_found;
                  end
                  if (valid_low && valid_high) begin
                    if (span > 11'(STEP_LIMIT)) cal_fail_q <= 1'b1;
                    step[found - 5'd1]       <= span[9:0];
                    step_valid[found - 5'd1] <= 1'b1;
                  end
                  if (search_n == N_MAX) begin
                    search_phase <= FIND_REACH;
                  end else begin
                    search_n     <= search_n + 1'b1;
                    search_phase <= FIND_START;
                  end
                end

                // boundaries within reach of drift
                FIND_REACH: begin
                  boundary      <= band_of({1'b0, current_min} - 16'(current_min >> 2));
                  boundary_last <= band_of({1'b0, current_max} + 16'(current_max >> 2) +
                                           16'(current_max >> 4) + 16'(current_max >> 6));
                  search_phase  <= FIND_STEP_NEXT;
                end

                FIND_STEP_NEXT: begin
                  if (boundary >= boundary_last || boundary == 4'd15) begin
                    search_phase <= FIND_END;
                  end else if (step_valid[boundary]) begin
                    boundary <= boundary + 1'b1;
                  end else begin
                    search_phase <= FIND_STEP_REFERENCE;
                  end
                end

                // equal counts in adjacent bands
                FIND_STEP_REFERENCE: begin
                  if (!measuring) begin
                    n_target  <= N_MIN;
                    goal      <= '0;
                    code_band <= boundary + 1'b1;
                    code_fine <= 10'(STEP_FLOOR);
                    code_load <= 1'b1;
                    measuring <= 1'b1;
                  end else if (measured) begin
                    measuring    <= 1'b0;
                    goal         <= measure_count;
                    low          <= 11'(STEP_FLOOR);
                    high         <= 11'd1024;
                    search_phase <= FIND_STEP_FINE;
                  end
                end

                FIND_END: begin
                  if (cal_fail_q) begin
                    state       <= FAIL;
                    busy        <= 1'b0;
                    pfd_request <= 1'b0;
                  end else begin
                    state <= CLOSE;
                    if (search_all) begin
                      calibrated <= 1'b1;
                      n_target   <= n_request;
                      code_band  <= word_band[n_request - N_MIN];
                      code_fine  <= word_fine[n_request - N_MIN];
                    end
                  end
                end

                default: search_phase <= FIND_START;
              endcase
            end
          end

          CLOSE: begin
            code_load   <= 1'b1;
            pfd_request <= 1'b1;
            busy        <= 1'b0;
            recover     <= 1'b0;
            state       <= RUN;
          end

          RUN: begin
            pfd_request <= !lost_sync;
            if (command_search) begin
              command_search <= 1'b0;
              state          <= SEARCH;
              search_phase   <= FIND_START;
              search_all     <= 1'b1;
              search_n       <= N_MIN;
              current_min    <= '1;
              current_max    <= '0;
              cal_fail_q     <= 1'b0;
              pfd_request    <= 1'b0;
              busy           <= 1'b1;
              for (int i = 0; i < 7; i++) word_valid[i] <= 1'b0;
              for (int i = 0; i < 15; i++) step_valid[i] <= 1'b0;
            end else if (rerun) begin
              state        <= SEARCH;
              search_phase <= FIND_START;
              search_all   <= 1'b0;
              search_n     <= n_applied;
              probe_band   <= band_q;
              probe_fine   <= {2'b00, word};
              pfd_request  <= 1'b0;
              busy         <= 1'b1;
            end else if (n_request != n_applied && word_valid[n_request - N_MIN] &&
                         word_valid[n_applied - N_MIN] && !ratio_load && !lost_sync) begin
              state       <= SCALE;
              scale_phase <= SCALE_WALK;
              scale_from  <= n_applied;
              scale_to    <= n_request;
              walk_band   <= band_q;
              walked      <= $signed({6'd0, word});
            end
          end

          // stored word scaled by drift
          SCALE: begin
            case (scale_phase)
              SCALE_WALK: begin
                if (walk_band > word_band[scale_from - N_MIN]) begin
                  walked    <= walked + $signed({5'd0, walk_step_down});
                  walk_band <= walk_band - 1'b1;
                end else if (walk_band < word_band[scale_from - N_MIN]) begin
                  walked    <= walked - $signed({5'd0, walk_step_up});
                  walk_band <= walk_band + 1'b1;
                end else begin
                  negative     <= delta < 0;
                  dividend     <= 30'(magnitude) * 30'(drift_weight(scale_to, slow_ring));
                  divisor      <= 15'(drift_weight(scale_from, slow_ring));
                  remainder    <= '0;
                  divide_count <= '0;
                  scale_phase  <= SCALE_DIVIDE;
                end
              end

              SCALE_DIVIDE: begin
                if (trial[15]) begin
                  remainder <= {remainder[13:0], dividend[29]};
                  dividend  <= {dividend[28:0], 1'b0};
                end else begin
                  remainder <= trial[14:0];
                  dividend  <= {dividend[28:0], 1'b1};
                end
                divide_count <= divide_count + 1'b1;
                if (divide_count == 5'd29) begin
                  scale_phase <= SCALE_FIT;
                  fit_band    <= word_band[scale_to - N_MIN];
                end
              end

              SCALE_FIT: begin
                if (divide_count == 5'd30) begin
                  fitted <= negative ? $signed({4'd0, word_fine[scale_to - N_MIN]}) -
                                       $signed({2'b0, quotient})
                                     : $signed({4'd0, word_fine[scale_to - N_MIN]}) +
                                       $signed({2'b0, quotient});
                  divide_count <= '0;
                end else if (fit_band != 4'd15 && step_valid[fit_band] &&
                             fitted > $signed(14'd512 + 14'(fit_step_up >> 1) + 14'(MARGIN))) begin
                  fitted   <= fitted - $signed({3'd0, fit_step_up});
                  fit_band <= fit_band + 1'b1;
                end else if (fit_band != 4'd0 && step_valid[fit_band - 1'b1] &&
                             fitted < $signed(14'd512 - 14'(fit_step_down >> 1) - 14'(MARGIN))) begin
                  fitted   <= fitted + $signed({3'd0, fit_step_down});
                  fit_band <= fit_band - 1'b1;
                end else begin
                  code_band   <= fit_band;
                  code_fine   <= fitted < 0 ? 10'd0 : fitted > 14'sd1023 ? 10'd1023 : 10'(fitted);
                  scale_phase <= SCALE_LAUNCH;
                end
              end

              SCALE_LAUNCH: begin
                n_target <= scale_to;
                state    <= RUN;
              end

              default: scale_phase <= SCALE_WALK;
            endcase
          end

          FAIL: begin
            pfd_request <= 1'b0;
            if (command_search) begin
              command_search <= 1'b0;
              command_start  <= 1'b1;
            end
          end

          default: state <= BIAS;
        endcase
      end
    end
  end

  assign watchdog = !hold_q && silent == 7'(WATCHDOG_CYCLES);

  // lock and loss of lock from the bang-bang decisions
  logic reversal;
  logic window_end;
  logic bad_window;
  logic drifted;

  assign window_edges = div_count - window_start;
  assign slip = window_edges > 16'(LOCK_WINDOW + 1) || window_edges < 16'(LOCK_WINDOW - 1);
  assign reversal   = primed && decision != previous;
  assign window_end = window_timer == 8'(LOCK_WINDOW - 1);
  assign bad_window = window_end && (slip || long_run);

  // the count so far already off by more than one, as a slip leaves it
  assign drifted = window_edges > 16'(window_timer) + 16'd2 || window_edges < 16'(window_timer);

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      window_timer <= '0;
      reversals    <= '0;
      previous     <= 1'b0;
      primed       <= 1'b0;
      streak       <= '0;
      long_run     <= 1'b0;
      window_start <= '0;
      good_windows <= '0;
      bad_windows  <= '0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
      rerun        <= 1'b0;
    end else if (!run || state != RUN || ratio_load || code_load) begin
      window_timer <= '0;
      reversals    <= '0;
      primed       <= 1'b0;
      streak       <= '0;
      long_run     <= 1'b0;
      window_start <= div_count;
      good_windows <= '0;
      rerun        <= 1'b0;
      if (state != RUN || ratio_load || code_load) bad_windows <= '0;
      // A clean N step keeps lock, because the scaled word starts within about 2 MHz and
      // any slip after it is still seen by the windows below.
      if ((state != RUN && state != SCALE) || lost_sync || hold_q) lock_q <= 1'b0;
      if (command_start) lol_q <= 1'b0;
    end else begin
      rerun    <= 1'b0;
      previous <= decision;
      primed   <= 1'b1;
      if (reversal) begin
        streak <= '0;
        if (reversals != '1) reversals <= reversals + 1'b1;
      end else if (streak != '1) begin
        streak <= streak + 1'b1;
      end
      if (streak >= 13'(LOSS_RUN - 1)) long_run <= 1'b1;

      window_timer <= window_timer + 1'b1;
      if (window_end) begin
        window_start <= div_count;
        reversals    <= '0;
        long_run     <= 1'b0;
        if (bad_window) begin
          good_windows <= '0;
          lock_q       <= 1'b0;
          if (lock_q) lol_q <= 1'b1;
          if (bad_windows == 3'(LOSS_WINDOWS - 1)) begin
            lol_q       <= 1'b1;
            rerun       <= 1'b1;
            bad_windows <= '0;
          end else begin
            bad_windows <= bad_windows + 1'b1;
          end
        end else begin
          bad_windows <= '0;
          if (!acquire && reversals >= 8'(LOCK_REVERSALS)) begin
            if (good_windows == 2'(LOCK_WINDOWS - 1)) begin
              lock_q <= 1'b1;
              lol_q  <= 1'b0;
            end else begin
              good_windows <= good_windows + 1'b1;
            end
          end
        end
      end
    end
  end

  // frequency good from short windows at the asked ratio
  localparam int GOOD_WINDOW = 16;

  logic        good_q;
  logic        good_next;
  logic        retune;
  logic        unsettled;
  logic [ 3:0] good_timer;
  logic [15:0] good_start;
  logic [15:0] good_edges;
  logic        good_slip;
  logic        good_end;
  logic        gate_clear_n;

  // a new N or a command taken from the register block
  assign retune = request_sync != request_ack &&
                  (payload[3:0] != n_request || payload[8:7] != 2'b00);

  assign unsettled  = !run || state != RUN || ratio_load || code_load || n_request != n_applied ||
                      retune;
  assign good_edges = div_count - good_start;
  assign good_slip  = good_edges > 16'(GOOD_WINDOW + 1) || good_edges < 16'(GOOD_WINDOW - 1);
  assign good_end   = good_timer == 4'(GOOD_WINDOW - 1);

  always_comb begin
    good_next = good_q;
    if (unsettled || bad_window || drifted || (good_end && good_slip)) good_next = 1'b0;
    else if (good_end && !acquire) good_next = 1'b1;
  end

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      good_q     <= 1'b0;
      good_timer <= '0;
      good_start <= '0;
    end else begin
      good_q <= good_next;
      if (unsettled || good_end) begin
        good_timer <= '0;
        good_start <= div_count;
      end else begin
        good_timer <= good_timer + 1'b1;
      end
    end
  end

  assign good = good_q && !ref_lost;

  // The gate enable is cleared by the monitor directly, because clk_ref has stopped
  // when the reference is lost. It is set again only after a good window at a running
  // reference, long after the monitor has released it.
  assign gate_clear_n = rst_sync_n && !ref_lost;

  always_ff @(posedge clk_ref or negedge gate_clear_n) begin
    if (!gate_clear_n) clk_en <= 1'b0;
    else               clk_en <= good_next;
  end

  // register block and its crossings
  bit_sync request_chain (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .d    (request),
      .q    (request_sync)
  );

  bit_sync snapshot_chain (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .d    (snapshot_ack),
      .q    (snapshot_ack_sync)
  );

  assign snapshot_next = snapshot_index == 5'(ENTRIES - 1) ? 5'd0 : snapshot_index + 1'b1;

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      snapshot       <= 1'b0;
      snapshot_index <= 5'(ENTRIES - 1);
      snapshot_data  <= '0;
    end else if (snapshot_ack_sync == snapshot) begin
      snapshot       <= !snapshot;
      snapshot_index <= snapshot_next;
      if (snapshot_next == 5'd0)
        snapshot_data <= {n_applied, band_q, word};
      else if (snapshot_next == 5'd1)
        snapshot_data <= {3'd0, watchdog_count, prop_sel, state};
      else if (snapshot_next < 5'd9)
        snapshot_data <= {3'd0, word_valid[snapshot_next - 5'd2], word_band[snapshot_next - 5'd2],
                          word_fine[snapshot_next - 5'd2]};
      else
        snapshot_data <= {7'd0, step_valid[snapshot_next - 5'd9], step[snapshot_next - 5'd9]};
    end
  end

  apb_regs #(
      .ENTRIES(ENTRIES)
  ) apb_regs (
      .pclk,
      .presetn,
      .psel,
      .penable,
      .pwrite,
      .paddr,
      .pwdata,
      .prdata,
      .pready,
      .pslverr,
      .request,
      .payload,
      .request_ack,
      .snapshot,
      .snapshot_index,
      .snapshot_data,
      .snapshot_ack,
      .lock,
      .good,
      .lol,
      .ref_lost,
      .cal_fail,
      .busy
  );

endmodule
