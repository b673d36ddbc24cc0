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
  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_RESET = 4'd12;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] RUN = 4'd5;
  localparam logic [3:0] SCALE = 4'd6;
  localparam logic [1:0] FROM_SEARCH = 2'd1;
  localparam logic [1:0] FROM_SCALE = 2'd2;
  localparam logic [1:0] FROM_WORD = 2'd3;

  logic        rst_sync_n;
  logic        decision;
  logic        long_pulse;
  logic        lost_sync;
  logic [12:0] div_count;
  logic [ 2:0] tick_count;
  logic [10:0] cycles;

  logic [ 3:0] state;
  logic [ 3:0] n_request;
  logic [ 3:0] n_target;
  logic [ 3:0] n_applied;
  logic [ 1:0] code_source;
  logic [ 3:0] code_band;
  logic [ 9:0] code_fine;
  logic        sequencer_load;
  logic        code_load;
  logic        ratio_load;
  logic        load;
  logic        hold_q;
  logic        pfd_request;
  logic        pfd_q;
  logic        run;
  logic        acquire;
  logic        command_start;
  logic        watchdog;
  logic [ 7:0] watchdog_count;
  logic        retune;
  logic        unsettled;
  logic [FRACTION+9:0] accumulator_next;

  logic [6:0][3:0]  word_band;
  logic [6:0][9:0]  word_fine;
  logic [6:0]       word_valid;
  logic [14:0][9:0] step;
  logic [14:0]      step_valid;
  logic [ 9:0]      band_step_up;
  logic             band_step_up_valid;
  logic [ 9:0]      band_step_down;
  logic             band_step_down_valid;

  logic        search_begin;
  logic        search_all;
  logic        search_all_run;
  logic        search_live;
  logic        search_run;
  logic        search_stop;
  logic        search_restart;
  logic        search_done;
  logic        search_failed;
  logic        search_ratio_set;
  logic [ 3:0] search_ratio;
  logic [ 3:0] search_band;
  logic [ 9:0] search_fine;
  logic        search_load;
  logic        word_store;
  logic [ 3:0] word_ratio;
  logic [ 3:0] word_band_new;
  logic [ 9:0] word_fine_new;
  logic        step_store;
  logic [ 3:0] step_index;
  logic [ 9:0] step_value;

  logic        scale_begin;
  logic        scale_run;
  logic        scale_done;
  logic [ 3:0] scale_to;
  logic [ 3:0] scaled_band;
  logic [ 9:0] scaled_fine;

  logic        shift;
  logic signed [11:0] offset;
  logic        lock_q;
  logic        rerun;

  logic        request;
  logic [ 8:0] payload;
  logic        request_sync;
  logic        request_ack;
  logic        fetch;
  logic [ 4:0] fetch_index;
  logic        fetch_ack;
  logic [17:0] entry_data;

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

  div_counter #(
      .WIDTH(13)
  ) div_counter (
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
  assign hold   = hold_q;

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

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) n_applied <= N_RESET;
    else             n_applied <= n;
  end

  assign ratio_load = n != n_applied;
  assign code_load  = sequencer_load || search_load;
  assign load       = code_load || ratio_load;
  assign run        = pfd_q && !hold_q && !lost_sync;
  assign unsettled  = !run || state != RUN || ratio_load || code_load || n_request != n_applied ||
                      retune;

  // code in force at a load
  always_comb begin
    case (code_source)
      FROM_SEARCH: {code_band, code_fine} = {search_band, search_fine};
      FROM_SCALE:  {code_band, code_fine} = {scaled_band, scaled_fine};
      FROM_WORD:   {code_band, code_fine} = {word_band[n_target - N_MIN], word_fine[n_target - N_MIN]};
      default:     {code_band, code_fine} = {START_BAND, START_FINE};
    endcase
  end

  // Search, bias wait and lock windows take turns on one cycle count.
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n)                                       cycles <= '0;
    else if (command_start || watchdog)                    cycles <= '0;
    else if (state == BIAS)                                cycles <= cycles + 1'b1;
    else if (state == SEARCH && !search_restart)           cycles <= cycles + 1'b1;
    else if (state == RUN && !unsettled)                   cycles <= cycles + 1'b1;
    else                                                   cycles <= '0;
  end

  sequencer #(
      .BIAS_CYCLES    (BIAS_CYCLES),
      .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
  ) sequencer (
      .clk               (clk_ref),
      .rst_n             (rst_sync_n),
      .lost_sync,
      .div_count,
      .cycles,
      .request_sync,
      .payload,
      .request_ack,
      .retune,
      .n_applied,
      .ratio_load,
      .word_request_valid(word_valid[n_request - N_MIN]),
      .word_applied_valid(word_valid[n_applied - N_MIN]),
      .rerun,
      .search_done,
      .search_failed,
      .search_begin,
      .search_all,
      .search_all_run,
      .search_live,
      .search_run,
      .search_stop,
      .search_ratio_set,
      .search_ratio,
      .scale_begin,
      .scale_run,
      .scale_done,
      .scale_to,
      .state,
      .n_request,
      .n_target,
      .prop_sel,
      .code_source,
      .code_load         (sequencer_load),
      .command_start,
      .hold              (hold_q),
      .holdb,
      .pfd_request,
      .busy,
      .watchdog,
      .watchdog_count
  );

  band_search #(
      .SEARCH_WINDOW(SEARCH_WINDOW),
      .SETTLE_CYCLES(SETTLE_CYCLES)
  ) band_search (
      .clk          (clk_ref),
      .rst_n        (rst_sync_n),
      .begin_search (search_begin),
      .all          (search_all),
      .all_run      (search_all_run),
      .live         (search_live),
      .run          (search_run),
      .stop         (search_stop),
      .command_start,
      .n_applied,
      .live_band    (band),
      .live_word    (word),
      .div_count,
      .cycles,
      .restart      (search_restart),
      .word_band,
      .word_fine,
      .word_valid,
      .step_valid,
      .band_step_up,
      .band_step_up_valid,
      .band_step_down,
      .band_step_down_valid,
      .word_store,
      .word_ratio,
      .word_band_new,
      .word_fine_new,
      .step_store,
      .step_index,
      .step_value,
      .code_band    (search_band),
      .code_fine    (search_fine),
      .code_load    (search_load),
      .ratio_set    (search_ratio_set),
      .ratio        (search_ratio),
      .failed       (search_failed),
      .done         (search_done)
  );

  assign cal_fail = search_failed;

  word_table word_table (
      .clk          (clk_ref),
      .rst_n        (rst_sync_n),
      .clear        (search_begin && search_all),
      .word_store,
      .word_ratio,
      .word_band_new,
      .word_fine_new,
      .step_store,
      .step_index,
      .step_value,
      .scale_begin,
      .scale_run,
      .n_applied,
      .n_request,
      .live_band    (band),
      .live_word    (word),
      .search_run,
      .probe_band   (search_band),
      .scale_done,
      .scale_to,
      .scaled_band,
      .scaled_fine,
      .word_band,
      .word_fine,
      .word_valid,
      .step,
      .step_valid,
      .band_step_up,
      .band_step_up_valid,
      .band_step_down,
      .band_step_down_valid
  );

  recentring #(
      .START_BAND(START_BAND)
  ) recentring (
      .clk       (clk_ref),
      .rst_n     (rst_sync_n),
      .enable    (state == RUN && run),
      .load,
      .code_band,
      .word,
      .step_up        (band_step_up),
      .step_up_valid  (band_step_up_valid),
      .step_down      (band_step_down),
      .step_down_valid(band_step_down_valid),
      .band,
      .band_t,
      .shift,
      .offset
  );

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

  lock_detect #(
      .LOCK_WINDOW   (LOCK_WINDOW),
      .LOCK_REVERSALS(LOCK_REVERSALS),
      .LOCK_WINDOWS  (LOCK_WINDOWS),
      .LOSS_WINDOWS  (LOSS_WINDOWS),
      .LOSS_RUN      (LOSS_RUN)
  ) lock_detect (
      .clk          (clk_ref),
      .rst_n        (rst_sync_n),
      .decision,
      .acquire,
      .div_count,
      .cycles,
      .restart      (unsettled),
      .unsettled,
      .clear_bad    (state != RUN || ratio_load || code_load),
      .drop_lock    ((state != RUN && state != SCALE) || lost_sync || hold_q),
      .command_start,
      .ref_lost,
      .lock         (lock_q),
      .lol,
      .rerun,
      .good,
      .clk_en
  );

  // register block and its crossings
  bit_sync request_chain (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .d    (request),
      .q    (request_sync)
  );

  entry_fetch entry_fetch (
      .clk      (clk_ref),
      .rst_n    (rst_sync_n),
      .fetch,
      .index    (fetch_index),
      .fetch_ack,
      .entry    (entry_data),
      .n_applied,
      .band,
      .word,
      .watchdog_count,
      .prop_sel,
      .state,
      .word_band,
      .word_fine,
      .word_valid,
      .step,
      .step_valid
  );

  apb_regs apb_regs (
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
      .fetch,
      .fetch_index,
      .fetch_ack,
      .entry_data,
      .lock,
      .good,
      .lol,
      .ref_lost,
      .cal_fail,
      .busy
  );

endmodule
