`timescale 1ps / 1ps

module recentring #(
    parameter logic [3:0] START_BAND = 4'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [ 3:0] code_band,
    input  logic [ 9:0] word,
    input  logic [14:0][9:0] step,
    input  logic [14:0]      step_valid,
    output logic [ 3:0] band,
    output logic [14:0] band_t,
    output logic        shift,
    output logic signed [11:0] offset
);

  localparam int MARGIN = 32;

  logic       shifted;
  logic       up;
  logic       down;
  logic [9:0] step_up;
  logic [9:0] step_down;

  function automatic logic [14:0] thermometer(logic [3:0] value);
    for (int i = 0; i < 15; i++) thermometer[i] = value > 4'(i);
  endfunction

  // thresholds on the undithered word
  assign step_up   = step[band == 4'd15 ? 4'd14 : band];
  assign step_down = step[band == 4'd0 ? 4'd0 : band - 1'b1];

  assign up = enable && !load && !shifted && band != 4'd15 &&
              step_valid[band == 4'd15 ? 4'd14 : band] &&
              {1'b0, word} > 11'd512 + 11'(step_up >> 1) + 11'(MARGIN);
  assign down = enable && !load && !shifted && band != 4'd0 &&
                step_valid[band == 4'd0 ? 4'd0 : band - 1'b1] &&
                {1'b0, word} + 11'(step_down >> 1) + 11'(MARGIN) < 11'd512;
  assign shift  = up || down;
  assign offset = up ? -$signed({2'b00, step_up}) : $signed({2'b00, step_down});

  // live band and its thermometer code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifted <= 1'b0;
      band    <= START_BAND;
      band_t  <= thermometer(START_BAND);
    end else begin
      shifted <= shift;
      if (load) begin
        band   <= code_band;
        band_t <= thermometer(code_band);
      end else if (up) begin
        band   <= band + 1'b1;
        band_t <= thermometer(band + 1'b1);
      end else if (down) begin
        band   <= band - 1'b1;
        band_t <= thermometer(band - 1'b1);
      end
    end
  end

endmodule
