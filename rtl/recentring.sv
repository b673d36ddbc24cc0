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
    input  logic [ 9:0] step_up,
    input  logic        step_up_valid,
    input  logic [ 9:0] step_down,
    input  logic        step_down_valid,
    output logic [ 3:0] band,
    output logic [14:0] band_t,
    output logic        shift,
    output logic signed [11:0] offset
);

  localparam int MARGIN = 32;

  logic       shifted;
  logic       up;
  logic       down;
  logic       band_clk;

  function automatic logic [14:0] thermometer(logic [3:0] value);
    for (int i = 0; i < 15; i++) thermometer[i] = value > 4'(i);
  endfunction

  // thresholds on the undithered word
  assign up = enable && !load && !shifted && band != 4'd15 && step_up_valid &&
              {1'b0, word} > 11'd512 + 11'(step_up >> 1) + 11'(MARGIN);
  assign down = enable && !load && !shifted && band != 4'd0 && step_down_valid &&
                {1'b0, word} + 11'(step_down >> 1) + 11'(MARGIN) < 11'd512;
  assign shift  = up || down;
  assign offset = up ? -$signed({2'b00, step_up}) : $signed({2'b00, step_down});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shifted <= 1'b0;
    else        shifted <= shift;
  end

  // live band and its thermometer code
  // The band changes only at a load or a shift, so its clock stops in lock.
  gated_clock gate (
      .clk,
      .enable(load || up || down),
      .gated (band_clk)
  );

  always_ff @(posedge band_clk or negedge rst_n) begin
    if (!rst_n) begin
      band   <= START_BAND;
      band_t <= thermometer(START_BAND);
    end else begin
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
