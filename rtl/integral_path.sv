`timescale 1ps / 1ps

module integral_path #(
    parameter int INTEGER     = 10,
    parameter int FRACTION    = integral_pkg::FRACTION,
    parameter int GEAR_SHIFT  = integral_pkg::GEAR_SHIFT,
    parameter int RUN_LIMIT   = integral_pkg::RUN_LIMIT,
    parameter int REVERSALS   = integral_pkg::REVERSALS,
    parameter logic [INTEGER-1:0] RESET_CODE = '0,
    // presets of a run started in lock: fraction, and the tracking gear kept while idle
    parameter logic [FRACTION-1:0] RESET_FRACTION = '0,
    parameter bit START_TRACKING = 1'b0
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        load,
    input  logic [INTEGER-1:0]          preset,
    input  logic                        run,
    input  logic                        shift,
    input  logic signed [INTEGER+1:0]   offset,
    input  logic                        early,
    input  logic                        long_pulse,
    input  logic [6:0]                  k_track,
    output logic [INTEGER-1:0]          word,
    output logic [INTEGER+FRACTION-1:0] accumulator_next,
    output logic                        acquire
);

  localparam int WIDTH = INTEGER + FRACTION;
  localparam logic [WIDTH-1:0] FULL = '1;

  logic [WIDTH-1:0]        accumulator;
  logic [WIDTH-1:0]        turn_word;
  logic                    previous;
  logic                    primed;
  logic [$clog2(RUN_LIMIT)-1:0] streak;
  logic [2:0]              reversals;

  logic [WIDTH-1:0]        step;
  logic [WIDTH:0]          raised;
  logic [WIDTH-1:0]        lowered;
  logic [WIDTH-1:0]        stepped;
  logic [WIDTH-1:0]        centre;
  logic                    reversal;
  logic                    settle;
  logic [WIDTH-1:0]        moved;
  logic [WIDTH-1:0]        turn_moved;

  // step for the gear; long PFD pulses step in the acquisition gear
  assign step = (acquire || long_pulse) ? WIDTH'(k_track) << GEAR_SHIFT : WIDTH'(k_track);

  // saturating step, down when the divider is early
  assign raised  = {1'b0, accumulator} + {1'b0, step};
  assign lowered = (accumulator < step) ? '0 : accumulator - step;
  assign stepped = early ? lowered : raised[WIDTH] ? FULL : raised[WIDTH-1:0];

  // gear change
  assign reversal = run && primed && !long_pulse && (early != previous);
  assign settle   = acquire && reversal && (reversals == 3'(REVERSALS - 1));
  assign centre   = WIDTH'(({1'b0, accumulator} + {1'b0, turn_word}) >> 1);

  // band step, fraction kept
  assign moved      = accumulator + {offset[INTEGER-1:0], FRACTION'(0)};
  assign turn_moved = turn_word + {offset[INTEGER-1:0], FRACTION'(0)};

  // the tracking gear starts from the middle of the last acquisition swing
  always_comb begin
    if (load)        accumulator_next = {preset, FRACTION'(0)};
    else if (shift)  accumulator_next = moved;
    else if (!run)   accumulator_next = accumulator;
    else if (settle) accumulator_next = centre;
    else             accumulator_next = stepped;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) accumulator <= {RESET_CODE, RESET_FRACTION};
    else        accumulator <= accumulator_next;
  end

  assign word = accumulator[WIDTH-1:FRACTION];

  // reversals counted while no run of equal decisions reaches the limit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acquire   <= !START_TRACKING;
      previous  <= 1'b0;
      primed    <= 1'b0;
      streak    <= '0;
      reversals <= '0;
      turn_word <= '0;
    end else if (load || !run) begin
      acquire   <= load || !START_TRACKING;
      primed    <= 1'b0;
      streak    <= '0;
      reversals <= '0;
    end else if (shift) begin
      turn_word <= turn_moved;
    end else if (long_pulse) begin
      // back to acquisition while the PFD's pulses are long
      acquire   <= 1'b1;
      primed    <= 1'b0;
      streak    <= '0;
      reversals <= '0;
    end else begin
      previous <= early;
      primed   <= 1'b1;
      if (settle) acquire <= 1'b0;
      if (reversal) begin
        streak    <= '0;
        turn_word <= accumulator;
        if (reversals != '1) reversals <= reversals + 1'b1;
      end else if (streak == '1) begin
        reversals <= '0;
      end else begin
        streak <= streak + 1'b1;
      end
    end
  end

endmodule
