`timescale 1ps / 1ps

// enable latched while clk is low, so the gated clock has no runt pulse
module gated_clock (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated = clk && enable_latched;

endmodule
