`timescale 1ps / 1ps

module fostile_ctrl #(
    parameter logic [3:0] BAND_RESET = 4'd0,
    parameter logic [9:0] FINE_RESET = 10'd512,
    // a run started in lock: the reset word's fraction, the tracking gear, no load on the
    // first edge
    parameter logic [integral_pkg::FRACTION-1:0] FRACTION_RESET = '0,
    parameter bit START_TRACKING = 1'b0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        up,
    input  logic        dn,
    input  logic [ 3:0] n_cfg,
    input  logic [ 3:0] band_cfg,
    input  logic [ 9:0] fine_cfg,
    input  logic [ 2:0] prop_sel_cfg,
    input  logic        hold_cfg,
    input  logic        en_cfg,
    output logic [14:0] band_t,
    output logic [ 9:0] fine,
    output logic [ 2:0] prop_sel,
    output logic [ 3:0] n,
    output logic        pfd_en,
    output logic        hold,
    output logic        holdb,
    output logic [ 9:0] word,
    output logic        acquire
);

  localparam int FRACTION = integral_pkg::FRACTION;
  localparam logic [3:0] N_MIN = 4'd6;
  localparam logic [3:0] N_MAX = 4'd12;
  localparam logic [3:0] N_RESET = 4'd12;
  localparam logic [2:0] PROP_SEL_RESET = 3'd3;
  localparam logic [15:0] BAND_ONE_HOT = 16'd1 << BAND_RESET;
  localparam logic [14:0] BAND_T_RESET = 15'(BAND_ONE_HOT - 16'd1);

  logic        rst_sync_n;
  logic        decision;
  logic        long_pulse;
  logic [ 3:0] n_clamped;
  logic [ 3:0] n_applied;
  logic        first;
  logic        load;
  logic        run;
  logic [ 6:0] k_track;
  logic [14:0] band_preset;
  logic [FRACTION+9:0] accumulator_next;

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

  // ratio, launched on the falling edge
  always_comb begin
    if (n_cfg < N_MIN)      n_clamped = N_MIN;
    else if (n_cfg > N_MAX) n_clamped = N_MAX;
    else                    n_clamped = n_cfg;
  end

  // The divider takes the ratio in the last VCO cycles before its period
  // boundary, which lies within a few hundred ps of the rising edge in lock;
  // launching on the falling edge keeps it 10 ns clear of that boundary.
  always_ff @(negedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) n <= N_RESET;
    else             n <= n_clamped;
  end

  // presets on the first edge after reset and after a ratio change
  assign load = (first && !START_TRACKING) || (n != n_applied);

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      first     <= 1'b1;
      n_applied <= N_RESET;
    end else begin
      first     <= 1'b0;
      n_applied <= n;
    end
  end

  band_decoder band_decoder (
      .band       (band_cfg),
      .thermometer(band_preset)
  );

  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) band_t <= BAND_T_RESET;
    else if (load)   band_t <= band_preset;
  end

  // static controls
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      prop_sel <= PROP_SEL_RESET;
      hold     <= 1'b1;
      holdb    <= 1'b0;
    end else begin
      prop_sel <= prop_sel_cfg;
      hold     <= hold_cfg;
      holdb    <= !hold_cfg;
    end
  end

  // The PFD is enabled mid-period. Enabled just after a ref edge, it would take
  // the next div edge as leading and pulse DN for the rest of the period.
  always_ff @(negedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) pfd_en <= 1'b0;
    else             pfd_en <= en_cfg;
  end

  assign k_track = integral_pkg::k_track(n_applied);

  // integrate only while the detector sees a running ring
  assign run = pfd_en && !hold;

  integral_path #(
      .INTEGER       (10),
      .RESET_CODE    (FINE_RESET),
      .RESET_FRACTION(FRACTION_RESET),
      .START_TRACKING(START_TRACKING)
  ) integral_path (
      .clk             (clk_ref),
      .rst_n           (rst_sync_n),
      .load,
      .preset          (fine_cfg),
      .run,
      .shift           (1'b0),
      .offset          ('0),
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
      .RESET_CODE(FINE_RESET)
  ) delta_sigma (
      .clk  (clk_ref),
      .rst_n(rst_sync_n),
      .value(accumulator_next),
      .code (fine)
  );

endmodule
