`timescale 1ps / 1ps

module div_counter #(
    parameter int GRAY  = 6,
    parameter int WIDTH = 16
) (
    input  logic             div,
    input  logic             rst_n,
    input  logic             clk,
    input  logic             rst_sync_n,
    output logic [WIDTH-1:0] count
);

  logic             div_rst_n;
  logic [GRAY-1:0]  binary;
  logic [GRAY-1:0]  binary_next;
  logic [GRAY-1:0]  gray;
  logic [GRAY-1:0]  gray_meta;
  logic [GRAY-1:0]  gray_sync;
  logic [GRAY-1:0]  seen;
  logic [GRAY-1:0]  decoded;
  logic [GRAY-1:0]  delta;

  reset_sync div_reset (
      .clk       (div),
      .rst_n,
      .rst_sync_n(div_rst_n)
  );

  // gray counter at div
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // sampled at clk, one bit at most in flight
  function automatic logic [GRAY-1:0] binary_of(logic [GRAY-1:0] code);
    binary_of[GRAY-1] = code[GRAY-1];
    for (int i = GRAY - 2; i >= 0; i--) binary_of[i] = binary_of[i+1] ^ code[i];
  endfunction

  assign decoded = binary_of(gray_sync);

  assign delta = decoded - seen;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      seen      <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      seen      <= decoded;
      count     <= count + WIDTH'(delta);
    end
  end

endmodule
