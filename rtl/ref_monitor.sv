`timescale 1ps / 1ps

module ref_monitor #(
    parameter int LOST_EDGES  = 32,
    parameter int CLEAR_TICKS = 8
) (
    input  logic div,
    input  logic set,
    input  logic tick,
    output logic lost
);

  logic       tick_meta;
  logic       tick_sync;
  logic       tick_seen;
  logic [5:0] silence;
  logic [3:0] ticks;
  logic       arrived;

  assign arrived = tick_sync != tick_seen;

  // The flag is set asynchronously, because hold stops div and a lost
  // reference has no clock of its own to set it with.
  always_ff @(posedge div or posedge set) begin
    if (set) begin
      tick_meta <= 1'b0;
      tick_sync <= 1'b0;
      tick_seen <= 1'b0;
      silence   <= '0;
      ticks     <= '0;
      lost      <= 1'b1;
    end else begin
      tick_meta <= tick;
      tick_sync <= tick_meta;
      tick_seen <= tick_sync;

      if (arrived) silence <= '0;
      else if (silence != 6'(LOST_EDGES)) silence <= silence + 1'b1;

      if (silence == 6'(LOST_EDGES)) begin
        lost  <= 1'b1;
        ticks <= '0;
      end else if (arrived && lost) begin
        if (ticks == 4'(CLEAR_TICKS - 1)) lost <= 1'b0;
        ticks <= ticks + 1'b1;
      end
    end
  end

endmodule
