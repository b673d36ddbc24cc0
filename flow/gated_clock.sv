`timescale 1ps / 1ps

module gated_clock (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  OPENROAD_CLKGATE gate (
      .CK (clk),
      .E  (enable),
      .GCK(gated)
  );

endmodule
