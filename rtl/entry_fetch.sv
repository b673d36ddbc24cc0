`timescale 1ps / 1ps

module entry_fetch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fetch,
    input  logic [ 4:0] index,
    output logic        fetch_ack,
    output logic [17:0] entry,

    input  logic [ 3:0] n_applied,
    input  logic [ 3:0] band,
    input  logic [ 9:0] word,
    input  logic [ 7:0] watchdog_count,
    input  logic [ 2:0] prop_sel,
    input  logic [ 3:0] state,
    input  logic [6:0][3:0] word_band,
    input  logic [6:0][9:0] word_fine,
    input  logic [6:0]      word_valid,
    input  logic [14:0][9:0] step,
    input  logic [14:0]      step_valid
);

  logic fetch_sync;
  logic capture_clk;

  bit_sync fetch_chain (
      .clk,
      .rst_n,
      .d(fetch),
      .q(fetch_sync)
  );

  gated_clock gate (
      .clk,
      .enable(fetch_sync != fetch_ack),
      .gated (capture_clk)
  );

  // The index is held at pclk from the toggle until the acknowledgement returns,
  // so it is stable when the synchronised toggle is seen here.
  always_ff @(posedge capture_clk or negedge rst_n) begin
    if (!rst_n) begin
      fetch_ack <= 1'b0;
      entry     <= '0;
    end else begin
      fetch_ack <= fetch_sync;
      if (index == 5'd0)
        entry <= {n_applied, band, word};
      else if (index == 5'd1)
        entry <= {3'd0, watchdog_count, prop_sel, state};
      else if (index < 5'd9)
        entry <= {3'd0, word_valid[index - 5'd2], word_band[index - 5'd2], word_fine[index - 5'd2]};
      else
        entry <= {7'd0, step_valid[index - 5'd9], step[index - 5'd9]};
    end
  end

endmodule
