`timescale 1ps / 1ps

module lock_detect #(
    parameter int LOCK_WINDOW    = 256,
    parameter int LOCK_REVERSALS = 8,
    parameter int LOCK_WINDOWS   = 2,
    parameter int LOSS_WINDOWS   = 4,
    parameter int LOSS_RUN       = 4096,
    parameter int GOOD_WINDOW    = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        acquire,
    input  logic [12:0] div_count,
    input  logic [10:0] cycles,
    input  logic        restart,
    input  logic        unsettled,
    input  logic        clear_bad,
    input  logic        drop_lock,
    input  logic        command_start,
    input  logic        ref_lost,
    output logic        lock,
    output logic        lol,
    output logic        rerun,
    output logic        good,
    output logic        clk_en
);

  logic [ 7:0] window_timer;
  logic [ 3:0] reversals;
  logic        previous;
  logic        primed;
  logic [12:0] streak;
  logic        long_run;
  logic [ 9:0] window_start;
  logic [ 9:0] window_edges;
  logic        slip;
  logic [ 1:0] good_windows;
  logic [ 2:0] bad_windows;
  logic        reversal;
  logic        window_end;
  logic        bad_window;
  logic        drifted;

  // The lock window and the good window run on the shared cycle count, which
  // restarts whenever the loop is unsettled.
  assign window_timer = cycles[7:0];

  // Window counts are kept modulo 1024 and 64, above any count a ring within the DAC's
  // range can give in 256 and 16 cycles.
  assign window_edges = div_count[9:0] - window_start;
  assign slip = window_edges > 10'(LOCK_WINDOW + 1) || window_edges < 10'(LOCK_WINDOW - 1);
  assign reversal   = primed && decision != previous;
  assign window_end = window_timer == 8'(LOCK_WINDOW - 1);
  assign bad_window = window_end && (slip || long_run);

  // the count so far already off by more than one, as a slip leaves it
  assign drifted = window_edges > 10'(window_timer) + 10'd2 || window_edges < 10'(window_timer);

  // lock and loss of lock from the bang-bang decisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reversals    <= '0;
      previous     <= 1'b0;
      primed       <= 1'b0;
      streak       <= '0;
      long_run     <= 1'b0;
      window_start <= '0;
      good_windows <= '0;
      bad_windows  <= '0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      rerun        <= 1'b0;
    end else if (restart) begin
      reversals    <= '0;
      primed       <= 1'b0;
      streak       <= '0;
      long_run     <= 1'b0;
      window_start <= div_count[9:0];
      good_windows <= '0;
      rerun        <= 1'b0;
      if (clear_bad) bad_windows <= '0;
      // A clean N step keeps lock, because the scaled word starts within about 2 MHz and
      // any slip after it is still seen by the windows below.
      if (drop_lock) lock <= 1'b0;
      if (command_start) lol <= 1'b0;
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

      if (window_end) begin
        window_start <= div_count[9:0];
        reversals    <= '0;
        long_run     <= 1'b0;
        if (bad_window) begin
          good_windows <= '0;
          lock         <= 1'b0;
          if (lock) lol <= 1'b1;
          if (bad_windows == 3'(LOSS_WINDOWS - 1)) begin
            lol         <= 1'b1;
            rerun       <= 1'b1;
            bad_windows <= '0;
          end else begin
            bad_windows <= bad_windows + 1'b1;
          end
        end else begin
          bad_windows <= '0;
          if (!acquire && reversals >= 4'(LOCK_REVERSALS)) begin
            if (good_windows == 2'(LOCK_WINDOWS - 1)) begin
              lock <= 1'b1;
              lol  <= 1'b0;
            end else begin
              good_windows <= good_windows + 1'b1;
            end
          end
        end
      end
    end
  end

  // frequency good from short windows at the asked ratio
  logic        good_q;
  logic        good_next;
  logic [ 5:0] good_start;
  logic [ 5:0] good_edges;
  logic        good_slip;
  logic        good_end;
  logic        gate_clear_n;

  assign good_edges = div_count[5:0] - good_start;
  assign good_slip  = good_edges > 6'(GOOD_WINDOW + 1) || good_edges < 6'(GOOD_WINDOW - 1);
  assign good_end   = cycles[3:0] == 4'(GOOD_WINDOW - 1);

  always_comb begin
    good_next = good_q;
    if (unsettled || bad_window || drifted || (good_end && good_slip)) good_next = 1'b0;
    else if (good_end && !acquire) good_next = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_q     <= 1'b0;
      good_start <= '0;
    end else begin
      good_q <= good_next;
      if (unsettled || good_end) good_start <= div_count[5:0];
    end
  end

  assign good = good_q && !ref_lost;

  // The gate enable is cleared by the monitor directly, because clk_ref has stopped
  // when the reference is lost. It is set again only after a good window at a running
  // reference, long after the monitor has released it.
  assign gate_clear_n = rst_n && !ref_lost;

  always_ff @(posedge clk or negedge gate_clear_n) begin
    if (!gate_clear_n) clk_en <= 1'b0;
    else               clk_en <= good_next;
  end

endmodule
