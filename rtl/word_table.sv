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
    input  logic        search_run,
    input  logic [ 3:0] probe_band,
    output logic        scale_done,
    output logic [ 3:0] scale_to,
    output logic [ 3:0] scaled_band,
    output logic [ 9:0] scaled_fine,

    output logic [6:0][3:0] word_band,
    output logic [6:0][9:0] word_fine,
    output logic [6:0]      word_valid,
    output logic [14:0][9:0] step,
    output logic [14:0]      step_valid,
    output logic [ 9:0] band_step_up,
    output logic        band_step_up_valid,
    output logic [ 9:0] band_step_down,
    output logic        band_step_down_valid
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
  function automatic logic [2:0] drift_digit(logic signed [15:0] slow, logic [2:0] index);
    logic [16:0] window;
    window = {slow, 1'b0};
    return window[2 * index +: 3];
  endfunction

  // The product of slope and current is built one radix-4 digit of the current a cycle,
  // lowest first. Each step keeps floor(partial product / 4^k), so that after eight steps
  // the sum is the product shifted down by 16 bits, exactly.
  function automatic logic signed [11:0] drift_step(logic signed [11:0] sum, logic [3:0] ratio,
                                                    logic [2:0] digit);
    logic signed [12:0] slope;
    logic signed [13:0] term;
    logic signed [13:0] total;
    slope = drift_pkg::slope(ratio);
    case (digit)
      3'b001, 3'b010: term = $signed({slope[12], slope});
      3'b011:         term = $signed({slope, 1'b0});
      3'b100:         term = -$signed({slope, 1'b0});
      3'b101, 3'b110: term = -$signed({slope[12], slope});
      default:        term = '0;
    endcase
    total = $signed({{2{sum[11]}}, sum}) + term;
    return 12'(total >>> 2);
  endfunction

  function automatic logic [10:0] drift_total(logic [3:0] ratio, logic signed [11:0] sum);
    return 11'(drift_pkg::weight(ratio) + sum);
  endfunction

  function automatic logic [10:0] drift_weight(logic [3:0] ratio, logic signed [15:0] slow);
    logic signed [11:0] sum;
    sum = '0;
    for (int k = 0; k < 8; k++) sum = drift_step(sum, ratio, drift_digit(slow, 3'(k)));
    return drift_total(ratio, sum);
  endfunction

  function automatic logic [14:0] current(logic [3:0] band_value, logic [9:0] fine_value);
    return 15'(BASE) + 15'(band_value) * 15'(BAND_UNIT) + 15'(fine_value);
  endfunction

  // word scaling
  logic [ 2:0] phase;
  logic [ 2:0] slow_digit;
  logic signed [11:0] sum_from;
  logic signed [11:0] sum_to;
  logic [10:0] weight_from;
  logic [10:0] weight_to;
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
  logic [ 3:0] step_band;

  // steps of the band in force
  // The scaling, the search's probe and the recentring each look up the steps next to one
  // band, and never at once, so they share one read of the table.
  assign step_band            = scale_run ? band : search_run ? probe_band : live_band;
  assign band_step_up         = step[step_band == 4'd15 ? 4'd14 : step_band];
  assign band_step_up_valid   = step_valid[step_band == 4'd15 ? 4'd14 : step_band];
  assign band_step_down       = step[step_band == 4'd0 ? 4'd0 : step_band - 1'b1];
  assign band_step_down_valid = step_valid[step_band == 4'd0 ? 4'd0 : step_band - 1'b1];

  assign from_band = word_band[n_applied - N_MIN];
  assign from_fine = word_fine[n_applied - N_MIN];
  assign to_band   = word_band[scale_to - N_MIN];
  assign to_fine   = word_fine[scale_to - N_MIN];

  // The walk and the fit share one band and one value register, because the walk
  // ends before the division and the fit starts after it.
  assign step_up   = band_step_up_valid ? {1'b0, band_step_up} : 11'(BAND_UNIT);
  assign step_down = band_step_down_valid ? {1'b0, band_step_down} : 11'(BAND_UNIT);
  assign slow_ring = $signed({1'b0, current(word_band[N_MAX - N_MIN], word_fine[N_MAX - N_MIN])}) -
                     16'(DRIFT_CENTRE);
  assign delta     = value - $signed({6'd0, from_fine});
  assign magnitude = delta < 0 ? 15'(-delta) : 15'(delta);
  assign trial     = {remainder, dividend[25]} - {1'b0, divisor};
  assign quotient  = overflow || dividend[15:12] != '0 ? 12'hfff : dividend[11:0];
  assign product   = {dividend[24:0], 1'b0} + (remainder[4'd10 - 4'(divide_count)] ? 26'(magnitude) : '0);

  // Both weights are built during the walk, in the dividend, which the walk leaves unused.
  assign slow_digit  = drift_digit(slow_ring, divide_count[2:0]);
  assign sum_from    = $signed(dividend[23:12]);
  assign sum_to      = $signed(dividend[11:0]);
  assign weight_from = drift_total(n_applied, sum_from);
  assign weight_to   = drift_total(scale_to, sum_to);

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
      phase        <= SCALE_WALK;
      scale_to     <= n_request;
      band         <= live_band;
      value        <= $signed({6'd0, live_word});
      dividend     <= '0;
      divide_count <= '0;
    end else if (scale_run) begin
      case (phase)
        // The walk ends once it has reached the band and both weights are built. The new
        // N's weight then waits in the remainder, which the division needs only after it.
        SCALE_WALK: begin
          if (band > from_band) begin
            value <= value + $signed({5'd0, step_down});
            band  <= band - 1'b1;
          end else if (band < from_band) begin
            value <= value - $signed({5'd0, step_up});
            band  <= band + 1'b1;
          end else if (divide_count == 5'd8) begin
            negative     <= delta < 0;
            divisor      <= weight_from;
            remainder    <= weight_to;
            dividend     <= '0;
            divide_count <= '0;
            phase        <= SCALE_WEIGH;
          end
          if (divide_count != 5'd8) begin
            dividend     <= {2'b00, drift_step(sum_from, n_applied, slow_digit),
                                    drift_step(sum_to, scale_to, slow_digit)};
            divide_count <= divide_count + 1'b1;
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
          end else if (band != 4'd15 && band_step_up_valid &&
                       value > $signed(16'd512 + 16'(step_up >> 1) + 16'(MARGIN))) begin
            value <= value - $signed({5'd0, step_up});
            band  <= band + 1'b1;
          end else if (band != 4'd0 && band_step_down_valid &&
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
