`timescale 1ps / 1ps

module sequencer #(
    parameter int         BIAS_CYCLES     = 512,
    parameter int         WATCHDOG_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        lost_sync,
    input  logic [12:0] div_count,
    input  logic [10:0] cycles,

    input  logic        request_sync,
    input  logic [ 8:0] payload,
    output logic        request_ack,
    output logic        retune,

    input  logic [ 3:0] n_applied,
    input  logic        ratio_load,
    input  logic        word_request_valid,
    input  logic        word_applied_valid,
    input  logic        rerun,

    input  logic        search_done,
    input  logic        search_failed,
    output logic        search_begin,
    output logic        search_all,
    output logic        search_all_run,
    output logic        search_live,
    output logic        search_run,
    output logic        search_stop,
    input  logic        search_ratio_set,
    input  logic [ 3:0] search_ratio,

    output logic        scale_begin,
    output logic        scale_run,
    input  logic        scale_done,
    input  logic [ 3:0] scale_to,

    output logic [ 3:0] state,
    output logic [ 3:0] n_request,
    output logic [ 3:0] n_target,
    output logic [ 2:0] prop_sel,
    output logic [ 1:0] code_source,
    output logic        code_load,
    output logic        command_start,
    output logic        hold,
    output logic        holdb,
    output logic        pfd_request,
    output logic        busy,
    output logic        watchdog,
    output logic [ 7:0] watchdog_count
);

  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_RESET = 4'd12;
  localparam logic [2:0] PROP_SEL_RESET = 3'd3;

  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] RELEASE = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] CLOSE   = 4'd4;
  localparam logic [3:0] RUN     = 4'd5;
  localparam logic [3:0] SCALE   = 4'd6;
  localparam logic [3:0] FAIL    = 4'd7;

  localparam logic [1:0] FROM_START  = 2'd0;
  localparam logic [1:0] FROM_SEARCH = 2'd1;
  localparam logic [1:0] FROM_SCALE  = 2'd2;
  localparam logic [1:0] FROM_WORD   = 2'd3;

  logic       command_search;
  logic       calibrated;
  logic       recover;
  logic [2:0] div_seen;
  logic [6:0] silent;
  logic       interrupted;
  logic       scale_ready;

  assign interrupted = command_start || watchdog;

  // search and scaling steps
  assign search_run  = state == SEARCH && !lost_sync && !interrupted;
  assign search_stop = interrupted || (state == SEARCH && lost_sync);
  assign scale_run   = state == SCALE && !interrupted;

  assign scale_ready = n_request != n_applied && word_request_valid && word_applied_valid &&
                       !ratio_load && !lost_sync;

  always_comb begin
    search_begin = 1'b0;
    search_all   = 1'b1;
    search_live  = 1'b0;
    scale_begin  = 1'b0;
    if (!interrupted) begin
      if (state == RELEASE && !lost_sync) begin
        search_begin = 1'b1;
        search_all   = !recover;
      end else if (state == RUN && command_search) begin
        search_begin = 1'b1;
      end else if (state == RUN && rerun) begin
        search_begin = 1'b1;
        search_all   = 1'b0;
        search_live  = 1'b1;
      end else if (state == RUN && scale_ready) begin
        scale_begin = 1'b1;
      end
    end
  end

  // kind of the search under way
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            search_all_run <= 1'b1;
    else if (search_begin) search_all_run <= search_all;
  end

  // a new N or a command taken from the register block
  assign retune = request_sync != request_ack &&
                  (payload[3:0] != n_request || payload[8:7] != 2'b00);

  // watchdog on div edges while the ring is released
  assign watchdog = !hold && silent == 7'(WATCHDOG_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_seen <= '0;
      silent   <= '0;
    end else begin
      div_seen <= div_count[2:0];
      if (hold || div_count[2:0] != div_seen) silent <= '0;
      else if (!watchdog) silent <= silent + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= BIAS;
      n_request      <= N_RESET;
      n_target       <= N_RESET;
      prop_sel       <= PROP_SEL_RESET;
      code_source    <= FROM_START;
      code_load      <= 1'b0;
      hold           <= 1'b1;
      holdb          <= 1'b0;
      pfd_request    <= 1'b0;
      busy           <= 1'b1;
      calibrated     <= 1'b0;
      recover        <= 1'b0;
      watchdog_count <= '0;
      request_ack    <= 1'b0;
      command_start  <= 1'b0;
      command_search <= 1'b0;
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

      if (search_begin) begin
        code_source <= FROM_SEARCH;
        busy        <= 1'b1;
        pfd_request <= 1'b0;
        if (search_all) command_search <= 1'b0;
      end
      if (search_ratio_set) n_target <= search_ratio;

      if (command_start) begin
        command_start  <= 1'b0;
        command_search <= 1'b0;
        state          <= BIAS;
        hold           <= 1'b1;
        holdb          <= 1'b0;
        pfd_request    <= 1'b0;
        busy           <= 1'b1;
        calibrated     <= 1'b0;
        recover        <= 1'b0;
        code_source    <= FROM_START;
        code_load      <= 1'b1;
      end else if (watchdog) begin
        state       <= BIAS;
        hold        <= 1'b1;
        holdb       <= 1'b0;
        pfd_request <= 1'b0;
        busy        <= 1'b1;
        recover     <= calibrated;
        code_source <= FROM_START;
        code_load   <= 1'b1;
        if (watchdog_count != '1) watchdog_count <= watchdog_count + 1'b1;
      end else begin
        case (state)
          BIAS: begin
            if (cycles == 11'(BIAS_CYCLES - 1)) begin
              state <= RELEASE;
              hold  <= 1'b0;
              holdb <= 1'b1;
            end
          end

          // ring and reference seen
          RELEASE: begin
            if (search_begin) state <= SEARCH;
          end

          SEARCH: begin
            if (lost_sync) begin
              state   <= RELEASE;
              recover <= !search_all_run;
            end else if (search_done) begin
              if (search_failed) begin
                state       <= FAIL;
                busy        <= 1'b0;
                pfd_request <= 1'b0;
              end else begin
                state <= CLOSE;
                if (search_all_run) begin
                  calibrated  <= 1'b1;
                  n_target    <= n_request;
                  code_source <= FROM_WORD;
                end
              end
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
            if (search_begin) begin
              state <= SEARCH;
            end else begin
              pfd_request <= !lost_sync;
              if (scale_begin) begin
                state       <= SCALE;
                code_source <= FROM_SCALE;
              end
            end
          end

          SCALE: begin
            if (scale_done) begin
              n_target <= scale_to;
              state    <= RUN;
            end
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

endmodule
