`timescale 1ps / 1ps

module band_search #(
    parameter int SEARCH_WINDOW = 1024,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        begin_search,
    input  logic        all,
    input  logic        all_run,
    input  logic        live,
    input  logic        run,
    input  logic        stop,
    input  logic        command_start,

    input  logic [ 3:0] n_applied,
    input  logic [ 3:0] live_band,
    input  logic [ 9:0] live_word,
    input  logic [12:0] div_count,
    input  logic [10:0] cycles,
    output logic        restart,

    input  logic [6:0][3:0] word_band,
    input  logic [6:0][9:0] word_fine,
    input  logic [6:0]      word_valid,
    input  logic [14:0]      step_valid,
    input  logic [ 9:0] band_step_up,
    input  logic        band_step_up_valid,
    input  logic [ 9:0] band_step_down,
    input  logic        band_step_down_valid,

    output logic        word_store,
    output logic [ 3:0] word_ratio,
    output logic [ 3:0] word_band_new,
    output logic [ 9:0] word_fine_new,
    output logic        step_store,
    output logic [ 3:0] step_index,
    output logic [ 9:0] step_value,

    output logic [ 3:0] code_band,
    output logic [ 9:0] code_fine,
    output logic        code_load,
    output logic        ratio_set,
    output logic [ 3:0] ratio,
    output logic        failed,
    output logic        done
);

  localparam int BASE = dac_pkg::BASE;
  localparam int BAND_UNIT = dac_pkg::BAND_UNIT;
  localparam int STEP_LIMIT = 900;
  localparam int STEP_FLOOR = 96;
  localparam int MARGIN = 32;
  localparam int SEEK_FIRST = 16;
  localparam int SEEK_MAX = 512;
  localparam int SEEK_GAIN = 4;
  localparam int SEEK_CLOSE = 2;
  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_MAX = 4'd12;

  localparam logic [3:0] FIND_START          = 4'd0;
  localparam logic [3:0] FIND_BAND           = 4'd1;
  localparam logic [3:0] FIND_LOW            = 4'd2;
  localparam logic [3:0] FIND_HIGH           = 4'd3;
  localparam logic [3:0] FIND_DECIDE         = 4'd4;
  localparam logic [3:0] FIND_REACH          = 4'd5;
  localparam logic [3:0] FIND_STEP_NEXT      = 4'd6;
  localparam logic [3:0] FIND_STEP_REFERENCE = 4'd7;
  localparam logic [3:0] FIND_STEP_FINE      = 4'd8;
  localparam logic [3:0] FIND_SEEK           = 4'd9;
  localparam logic [3:0] FIND_SIZE           = 4'd10;
  localparam logic [3:0] FIND_FIT            = 4'd11;
  localparam logic [3:0] FIND_END            = 4'd12;

  (* fsm_encoding = "none" *) logic [3:0] phase;

  logic        active;
  logic        search_clk;
  logic [ 3:0] search_n;

  // frequency measurement
  logic        measuring;
  logic        measured;
  logic        window_done;
  logic [12:0] window_edges;
  logic [10:0] window_cycles;
  logic [12:0] measure_start;
  logic [12:0] measure_count;
  logic [12:0] goal;
  logic        reached;

  // bisection; a rerun's walk keeps its step, expected gain and counts in low_step, high_gain,
  // fine_low_start and fine_high_base, which only the bisection uses otherwise
  logic [11:0] low_step;
  logic [11:0] high_gain;
  logic [10:0] middle;
  logic [ 4:0] band_low;
  logic [ 4:0] band_high;
  logic [ 4:0] band_middle;
  logic [ 4:0] found;
  logic [11:0] fine_low_start;
  logic [11:0] fine_high_base;
  logic [ 3:0] boundary;
  logic [ 3:0] boundary_last;
  logic [14:0] current_min;
  logic [14:0] current_max;
  logic        valid_low;
  logic        valid_high;
  logic        take_low;
  logic [10:0] span;
  logic        step_fine_end;
  logic        step_fine_fail;

  // rerun walk from the live word
  logic [ 3:0] seek_band;
  logic [ 9:0] seek_fine;
  logic [ 3:0] probe_band;
  logic signed [11:0] probe_fine;
  logic [ 3:0] answer_band;
  logic [ 9:0] answer_fine;
  logic [11:0] distance;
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

  function automatic logic [14:0] current(logic [3:0] band_value, logic [9:0] fine_value);
    return 15'(BASE) + 15'(band_value) * 15'(BAND_UNIT) + 15'(fine_value);
  endfunction

  // band holding a current above code 128
  function automatic logic [3:0] band_of(logic [15:0] value);
    band_of = 4'd0;
    for (int k = 1; k < 16; k++)
      if (value >= 16'(BASE + 128 + BAND_UNIT * k)) band_of = 4'(k);
  endfunction

  // clock gate
  // The search holds every register while the loop runs, so its clock stops there.
  assign active = begin_search || run || stop || command_start || measuring || measured || code_load;

  gated_clock gate (
      .clk,
      .enable(active),
      .gated (search_clk)
  );

  // div edges over the window
  // The counts are held at zero outside a measurement, so that the arithmetic on them
  // stands still in lock, where div_count and cycles run on.
  assign window_edges  = measuring ? div_count : '0;
  assign window_cycles = measuring ? cycles : '0;
  assign window_done   = window_cycles == 11'(SETTLE_CYCLES + SEARCH_WINDOW);
  assign restart       = !measuring || window_done;
  assign measure_count = window_edges - measure_start;
  assign reached       = measure_count >= goal;

  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      measure_start <= '0;
      measured      <= 1'b0;
    end else begin
      measured <= measuring && window_done;
      if (measuring && window_cycles == 11'(SETTLE_CYCLES)) measure_start <= window_edges;
    end
  end

  // The lowest and highest stored currents are those of N = 6 and N = 12. A missing word
  // leaves the range empty, and the search then fails on that word.
  assign current_min = word_valid[0] ? current(word_band[0], word_fine[0]) : '1;
  assign current_max = word_valid[N_MAX - N_MIN] ? current(word_band[N_MAX - N_MIN],
                                                           word_fine[N_MAX - N_MIN]) : '0;

  assign middle      = (low_step + high_gain) >> 1;
  assign band_middle = (band_low + band_high) >> 1;
  assign valid_low   = found != 5'd0 && fine_low_start <= 11'd1023;
  assign valid_high  = found != 5'd16 && fine_high_base != 11'd0;
  assign take_low    = valid_low && (!valid_high || fine_low_start - 11'd512 <= 11'd512 - fine_high_base);
  assign span        = fine_low_start - fine_high_base;
  assign step_fine_fail = low_step == 11'd1024 || low_step - 11'(STEP_FLOOR) > 11'(STEP_LIMIT);

  // rerun walk
  assign probe_count     = measure_count[12] ? 12'd4095 : measure_count[11:0];
  assign behind          = seek_up ? !reached : reached;
  assign remaining       = seek_up ? 12'(goal) - fine_high_base : fine_high_base - 12'(goal);
  assign gained          = seek_up ? probe_count - fine_low_start : fine_low_start - probe_count;
  assign close           = remaining <= 12'(SEEK_CLOSE);
  assign too_far         = low_step > 12'd1 && (close ? high_gain >> 1 > remaining
                                                       : high_gain > remaining);
  assign too_near        = close ? high_gain <= remaining : high_gain << 1 <= remaining;
  assign seek_span       = bracketed ? low_step >> 1 : low_step;
  assign probe_next      = seek_up ? $signed({2'b00, seek_fine}) + $signed(seek_span)
                                   : $signed({2'b00, seek_fine}) - $signed(seek_span);
  assign probe_step_up   = probe_band != 4'd15 && band_step_up_valid ? {1'b0, band_step_up}
                                                                      : 11'(BAND_UNIT);
  assign probe_step_down = probe_band != 4'd0 && band_step_down_valid ? {1'b0, band_step_down}
                                                                      : 11'(BAND_UNIT);

  // table writes and ratio
  assign word_store    = run && phase == FIND_DECIDE && (valid_low || valid_high);
  assign word_ratio    = search_n;
  assign word_band_new = take_low ? 4'(found - 5'd1) : 4'(found);
  assign word_fine_new = take_low ? fine_low_start[9:0] : fine_high_base[9:0];

  assign step_fine_end = run && phase == FIND_STEP_FINE && low_step == high_gain;
  assign step_store    = run && phase == FIND_DECIDE ? valid_low && valid_high
                                                     : step_fine_end && !step_fine_fail;
  assign step_index    = step_fine_end ? boundary : 4'(found - 5'd1);
  assign step_value    = step_fine_end ? 10'(low_step - 11'(STEP_FLOOR)) : 10'(span);

  // The probe is the code in force, because nothing loads it while the walk moves it.
  assign code_band = probe_band;
  assign code_fine = probe_fine[9:0];

  assign ratio_set = run && (phase == FIND_START || (phase == FIND_STEP_REFERENCE && !measuring));
  assign ratio     = phase == FIND_START ? search_n : N_MIN;
  assign done      = phase == FIND_END;

  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= FIND_START;
      search_n      <= N_MIN;
      code_load     <= 1'b0;
      failed        <= 1'b0;
      measuring     <= 1'b0;
      goal          <= '0;
      low_step      <= '0;
      high_gain     <= '0;
      band_low      <= '0;
      band_high     <= '0;
      found         <= '0;
      fine_low_start <= '0;
      fine_high_base <= '0;
      boundary      <= '0;
      boundary_last <= '0;
      seek_band     <= '0;
      seek_fine     <= '0;
      probe_band    <= '0;
      probe_fine    <= '0;
      answer_band   <= '0;
      answer_fine   <= '0;
      distance      <= '0;
      seek_up       <= 1'b0;
      seek_first    <= 1'b0;
      bracketed     <= 1'b0;
      sized         <= 1'b0;
      shrunk        <= 1'b0;
    end else begin
      code_load <= 1'b0;
      if (stop) measuring <= 1'b0;
      if (command_start || (begin_search && all)) failed <= 1'b0;

      if (begin_search) begin
        phase     <= FIND_START;
        search_n  <= all ? N_MIN : n_applied;
        if (all || live) begin
          probe_band <= live_band;
          probe_fine <= {2'b00, live_word};
        end else begin
          probe_band <= word_band[n_applied - N_MIN];
          probe_fine <= {2'b00, word_fine[n_applied - N_MIN]};
        end
      end else if (run) begin
        case (phase)
          FIND_START: begin
            goal       <= 13'(SEARCH_WINDOW);
            band_low   <= 5'd0;
            band_high  <= 5'd16;
            seek_first <= 1'b1;
            bracketed  <= 1'b0;
            distance   <= '0;
            if (all_run) phase <= FIND_BAND;
            else         phase <= FIND_SEEK;
          end

          // A rerun walks from the word in force towards the goal and never
          // bisects the whole range, so the ring stays near the asked frequency.
          // Each step is sized from the counts gained so far to stop short of the
          // goal, and only the last steps, within SEEK_CLOSE counts, cross it.
          FIND_SEEK: begin
            if (!measuring) begin
              code_load <= 1'b1;
              measuring <= 1'b1;
            end else if (measured) begin
              measuring <= 1'b0;
              phase     <= FIND_SIZE;
              shrunk    <= 1'b0;
              if (reached) begin
                answer_band <= probe_band;
                answer_fine <= probe_fine[9:0];
              end
              if (seek_first) begin
                seek_first  <= 1'b0;
                seek_up     <= !reached;
                seek_band   <= probe_band;
                seek_fine   <= probe_fine[9:0];
                fine_low_start <= probe_count;
                fine_high_base  <= probe_count;
                low_step   <= 12'(SEEK_FIRST);
                sized       <= 1'b1;
              end else if (bracketed || !behind) begin
                bracketed <= 1'b1;
                if (behind) begin
                  seek_band <= probe_band;
                  seek_fine <= probe_fine[9:0];
                  low_step <= low_step - (low_step >> 1);
                end else if (bracketed) begin
                  low_step <= low_step >> 1;
                end
              end else begin
                seek_band  <= probe_band;
                seek_fine  <= probe_fine[9:0];
                fine_high_base <= probe_count;
                distance   <= distance + low_step;
                if (gained[11] || gained < 12'(SEEK_GAIN)) begin
                  low_step <= low_step < 12'(SEEK_MAX / 2) ? low_step << 1 : 12'(SEEK_MAX);
                  sized     <= 1'b1;
                end else begin
                  low_step <= distance + low_step;
                  high_gain  <= gained;
                  sized     <= 1'b0;
                end
              end
            end
          end

          // step sized, or the bracket halved
          FIND_SIZE: begin
            if (bracketed) begin
              if (low_step <= 12'd1) begin
                probe_band <= answer_band;
                probe_fine <= {2'b00, answer_fine};
                phase      <= FIND_END;
              end else begin
                probe_band <= seek_band;
                probe_fine <= probe_next;
                phase      <= FIND_FIT;
              end
            end else if (!sized && (low_step > 12'(SEEK_MAX) || too_far)) begin
              low_step <= low_step >> 1;
              high_gain  <= high_gain >> 1;
              shrunk    <= 1'b1;
            end else if (!sized && !shrunk && low_step <= 12'(SEEK_MAX / 2) && too_near) begin
              low_step <= low_step << 1;
              high_gain  <= high_gain << 1;
            end else begin
              probe_band <= seek_band;
              probe_fine <= probe_next;
              phase      <= FIND_FIT;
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
            end else if (!bracketed && probe_band == seek_band && probe_fine[9:0] == seek_fine) begin
              failed <= 1'b1;
              phase  <= FIND_END;
            end else begin
              phase <= FIND_SEEK;
            end
          end

          // lowest band reaching the goal at code 512
          FIND_BAND: begin
            if (band_low == band_high) begin
              found <= band_low;
              if (band_low != 5'd0) begin
                low_step   <= 11'd513;
                high_gain  <= 11'd1024;
                phase <= FIND_LOW;
              end else begin
                fine_low_start <= 11'd1024;
                low_step      <= 11'd0;
                high_gain     <= 11'd512;
                phase    <= FIND_HIGH;
              end
            end else if (!measuring) begin
              probe_band <= 4'(band_middle);
              probe_fine <= 12'sd512;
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
            if (low_step == high_gain) begin
              if (phase == FIND_LOW) begin
                fine_low_start <= low_step;
                if (found != 5'd16) begin
                  low_step   <= 11'd0;
                  high_gain  <= 11'd512;
                  phase <= FIND_HIGH;
                end else begin
                  fine_high_base <= 11'd0;
                  phase     <= FIND_DECIDE;
                end
              end else if (phase == FIND_HIGH) begin
                fine_high_base <= low_step;
                phase     <= FIND_DECIDE;
              end else begin
                if (step_fine_fail) failed <= 1'b1;
                boundary <= boundary + 1'b1;
                phase    <= FIND_STEP_NEXT;
              end
            end else if (!measuring) begin
              if (phase == FIND_LOW)       probe_band <= 4'(found - 5'd1);
              else if (phase == FIND_HIGH) probe_band <= 4'(found);
              else                         probe_band <= boundary;
              probe_fine <= {2'b00, middle[9:0]};
              code_load <= 1'b1;
              measuring <= 1'b1;
            end else if (measured) begin
              measuring <= 1'b0;
              if (reached) high_gain <= middle;
              else         low_step  <= middle + 1'b1;
            end
          end

          FIND_DECIDE: begin
            if (!valid_low && !valid_high) failed <= 1'b1;
            if (valid_low && valid_high && span > 11'(STEP_LIMIT)) failed <= 1'b1;
            if (search_n == N_MAX) begin
              phase <= FIND_REACH;
            end else begin
              search_n <= search_n + 1'b1;
              phase    <= FIND_START;
            end
          end

          // boundaries within reach of drift
          FIND_REACH: begin
            boundary      <= band_of({1'b0, current_min} - 16'(current_min >> 2));
            boundary_last <= band_of({1'b0, current_max} + 16'(current_max >> 2) +
                                     16'(current_max >> 4) + 16'(current_max >> 6));
            phase         <= FIND_STEP_NEXT;
          end

          FIND_STEP_NEXT: begin
            if (boundary >= boundary_last || boundary == 4'd15) begin
              phase <= FIND_END;
            end else if (step_valid[boundary]) begin
              boundary <= boundary + 1'b1;
            end else begin
              phase <= FIND_STEP_REFERENCE;
            end
          end

          // equal counts in adjacent bands
          FIND_STEP_REFERENCE: begin
            if (!measuring) begin
              goal      <= '0;
              probe_band <= boundary + 1'b1;
              probe_fine <= 12'(STEP_FLOOR);
              code_load <= 1'b1;
              measuring <= 1'b1;
            end else if (measured) begin
              measuring <= 1'b0;
              goal      <= measure_count;
              low_step       <= 11'(STEP_FLOOR);
              high_gain      <= 11'd1024;
              phase     <= FIND_STEP_FINE;
            end
          end

          FIND_END: ;

          default: phase <= FIND_START;
        endcase
      end
    end
  end

endmodule
