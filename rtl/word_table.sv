`timescale 1ps / 1ps

module word_table (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        clear,
    input  logic        word_store,
    input  logic [ 3:0] word_ratio,
    input  logic [ 3:0] word_band_new,
    input  logic [ 9:0] word_fine_new,
    input  logic        step_store,
    input  logic [ 3:0] step_index,
    input  logic [ 9:0] step_value,

    input  logic        scale_begin,
    input  logic        scale_run,
    input  logic [ 3:0] n_applied,
    input  logic [ 3:0] n_request,
    input  logic [ 3:0] live_band,
    input  logic [ 9:0] live_word,
    output logic        scale_done,
    output logic [ 3:0] scale_to,
    output logic [ 3:0] scaled_band,
    output logic [ 9:0] scaled_fine,

    output logic [6:0][3:0] word_band,
    output logic [6:0][9:0] word_fine,
    output logic [6:0]      word_valid,
    output logic [14:0][9:0] step,
    output logic [14:0]      step_valid
);

  localparam int BASE = dac_pkg::BASE;
  localparam int BAND_UNIT = dac_pkg::BAND_UNIT;
  localparam int MARGIN = 32;
  localparam int DRIFT_CENTRE = drift_pkg::CENTRE;
  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_MAX = 4'd12;

  localparam logic [2:0] SCALE_WALK   = 3'd0;
  localparam logic [2:0] SCALE_WEIGH  = 3'd1;
  localparam logic [2:0] SCALE_DIVIDE = 3'd2;
  localparam logic [2:0] SCALE_FIT    = 3'd3;
  localparam logic [2:0] SCALE_LAUNCH = 3'd4;

  logic active;
  logic table_clk;

  // clock gate
  // The table and the scaling hold while the loop runs, so their clock stops there.
  assign active = clear || word_store || step_store || scale_begin || scale_run;

  gated_clock gate (
      .clk,
      .enable(active),
      .gated (table_clk)
  );

  // stored words and band steps
  always_ff @(posedge table_clk or negedge rst_n) begin
    if (!rst_n) begin
      word_band  <= '0;
      word_fine  <= '0;
      word_valid <= '0;
      step       <= '0;
      step_valid <= '0;
    end else begin
      if (clear) begin
        word_valid <= '0;
        step_valid <= '0;
      end
      if (word_store) begin
        word_band[word_ratio - N_MIN]  <= word_band_new;
        word_fine[word_ratio - N_MIN]  <= word_fine_new;
        word_valid[word_ratio - N_MIN] <= 1'b1;
      end
      if (step_store) begin
        step[step_index]       <= step_value;
        step_valid[step_index] <= 1'b1;
      end
    end
  end

  // The word of each N moves with temperature by its own share of the move at N = 12,
  // which the ring sets. The share is smaller in a slow ring, so it is taken at the stored
  // current of N = 12 as a line in that current. The lines come from model/drift_weights.py,
  // which writes drift_pkg.
  function automatic logic [10:0] drift_weight(logic [3:0] ratio, logic signed [15:0] slow);
    logic signed [28:0] product;
    product = 29'(drift_pkg::slope(ratio)) * 29'(slow);
    return 11'(drift_pkg::weight(ratio) + 12'(product >>> 16));
  endfunction

  function automatic logic [14:0] current(logic [3:0] band_value, logic [9:0] fine_value);
    return 15'(BASE) + 15'(band_value) * 15'(BAND_UNIT) + 15'(fine_value);
  endfunction

  // word scaling
  logic [ 2:0] phase;
  logic [ 3:0] weight_ratio;
  logic [10:0] weight;
  logic [ 3:0] band;
  logic signed [15:0] value;
  logic        negative;
  logic [25:0] dividend;
  logic [25:0] product;
  logic        overflow;
  logic [10:0] remainder;
  logic [10:0] divisor;
  logic [ 4:0] divide_count;
  logic [11:0] quotient;
  logic signed [15:0] delta;
  logic signed [15:0] slow_ring;
  logic [14:0] magnitude;
  logic [11:0] trial;
  logic [10:0] step_up;
  logic [10:0] step_down;
  logic [ 3:0] from_band;
  logic [ 9:0] from_fine;
  logic [ 3:0] to_band;
  logic [ 9:0] to_fine;

  assign from_band = word_band[n_applied - N_MIN];
  assign from_fine = word_fine[n_applied - N_MIN];
  assign to_band   = word_band[scale_to - N_MIN];
  assign to_fine   = word_fine[scale_to - N_MIN];

  // The walk and the fit share one band and one value register, because the walk
  // ends before the division and the fit starts after it.
  assign step_up   = step_valid[band] ? {1'b0, step[band]} : 11'(BAND_UNIT);
  assign step_down = step_valid[band - 1'b1] ? {1'b0, step[band - 1'b1]} : 11'(BAND_UNIT);
  assign slow_ring = $signed({1'b0, current(word_band[N_MAX - N_MIN], word_fine[N_MAX - N_MIN])}) -
                     16'(DRIFT_CENTRE);
  assign delta     = value - $signed({6'd0, from_fine});
  assign magnitude = delta < 0 ? 15'(-delta) : 15'(delta);
  assign trial     = {remainder, dividend[25]} - {1'b0, divisor};
  assign quotient  = overflow || dividend[15:12] != '0 ? 12'hfff : dividend[11:0];
  assign product   = {dividend[24:0], 1'b0} + (weight[4'd10 - 4'(divide_count)] ? 26'(magnitude) : '0);

  // One weight a cycle, the present N's at the end of the walk and the new N's after it,
  // so that a single multiplier serves both.
  assign weight_ratio = phase == SCALE_WALK ? n_applied : scale_to;
  assign weight       = drift_weight(weight_ratio, slow_ring);

  assign scale_done  = phase == SCALE_LAUNCH;
  assign scaled_band = band;
  assign scaled_fine = value < 0 ? 10'd0 : value > 16'sd1023 ? 10'd1023 : 10'(value);

  always_ff @(posedge table_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= SCALE_LAUNCH;
      scale_to     <= 4'd12;
      band         <= '0;
      value        <= '0;
      negative     <= 1'b0;
      dividend     <= '0;
      remainder    <= '0;
      divisor      <= '1;
      overflow     <= 1'b0;
      divide_count <= '0;
    end else if (scale_begin) begin
      phase    <= SCALE_WALK;
      scale_to <= n_request;
      band     <= live_band;
      value    <= $signed({6'd0, live_word});
    end else if (scale_run) begin
      case (phase)
        SCALE_WALK: begin
          if (band > from_band) begin
            value <= value + $signed({5'd0, step_down});
            band  <= band - 1'b1;
          end else if (band < from_band) begin
            value <= value - $signed({5'd0, step_up});
            band  <= band + 1'b1;
          end else begin
            negative     <= delta < 0;
            divisor      <= weight;
            dividend     <= '0;
            divide_count <= '0;
            phase        <= SCALE_WEIGH;
          end
        end

        // shift and add, the weight's top bit first
        SCALE_WEIGH: begin
          dividend     <= product;
          divide_count <= divide_count + 1'b1;
          if (divide_count == 5'd10) begin
            // The quotient stays below 2^16 while the new weight is under twice the
            // present one, so the division starts at bit 16. A larger one saturates.
            remainder    <= {1'b0, product[25:16]};
            overflow     <= product[25:16] >= divisor;
            dividend     <= {product[15:0], 10'd0};
            divide_count <= '0;
            phase        <= SCALE_DIVIDE;
          end
        end

        SCALE_DIVIDE: begin
          if (trial[11]) begin
            remainder <= {remainder[9:0], dividend[25]};
            dividend  <= {dividend[24:0], 1'b0};
          end else begin
            remainder <= trial[10:0];
            dividend  <= {dividend[24:0], 1'b1};
          end
          divide_count <= divide_count + 1'b1;
          if (divide_count == 5'd15) begin
            phase <= SCALE_FIT;
            band  <= to_band;
          end
        end

        SCALE_FIT: begin
          if (divide_count == 5'd16) begin
            value <= negative ? $signed({6'd0, to_fine}) - $signed({4'b0, quotient})
                              : $signed({6'd0, to_fine}) + $signed({4'b0, quotient});
            divide_count <= '0;
          end else if (band != 4'd15 && step_valid[band] &&
                       value > $signed(16'd512 + 16'(step_up >> 1) + 16'(MARGIN))) begin
            value <= value - $signed({5'd0, step_up});
            band  <= band + 1'b1;
          end else if (band != 4'd0 && step_valid[band - 1'b1] &&
                       value < $signed(16'd512 - 16'(step_down >> 1) - 16'(MARGIN))) begin
            value <= value + $signed({5'd0, step_down});
            band  <= band - 1'b1;
          end else begin
            phase <= SCALE_LAUNCH;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
