`timescale 1ps / 1ps

// The loop's phase decision: the bang-bang detector's, or the PFD's sign while its pulses
// are long. Half a reference period after the reference edge the PFD is idle in lock.
// UP still high there means div lags by more than half a period, DN high that div leads
// the next reference edge by more than half; there the bang-bang decision has wrapped.
module phase_decision (
    input  logic clk,
    input  logic rst_n,
    input  logic early,
    input  logic up,
    input  logic dn,
    output logic decision,
    output logic long_pulse
);

  logic       early_sync;
  logic [1:0] sampled;
  logic [1:0] held;
  logic [1:0] pulse;

  bit_sync early_chain (
      .clk,
      .rst_n,
      .d(early),
      .q(early_sync)
  );

  // PFD state at the falling edge, then two rising edges: the age of early_sync
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= {up, dn};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held  <= '0;
      pulse <= '0;
    end else begin
      held  <= sampled;
      pulse <= held;
    end
  end

  // both high is the reset overlap of an edge at the sampling point
  assign long_pulse = pulse[1] ^ pulse[0];
  assign decision   = long_pulse ? pulse[0] : early_sync;

endmodule
