`timescale 1ps / 1ps

module delta_sigma #(
    parameter int INTEGER  = 10,
    parameter int FRACTION = 12,
    parameter logic [INTEGER-1:0] RESET_CODE = '0
) (
    input  logic                           clk,
    input  logic                           rst_n,
    input  logic [INTEGER+FRACTION-1:0]    value,
    output logic [INTEGER-1:0]             code
);

  logic [FRACTION-1:0] residue;
  logic [FRACTION:0]   sum;
  logic [INTEGER-1:0]  whole;
  logic                carry;

  assign sum   = {1'b0, residue} + {1'b0, value[FRACTION-1:0]};
  assign carry = sum[FRACTION];
  assign whole = value[INTEGER+FRACTION-1:FRACTION];

  // error feedback of the fraction, carry dropped at full scale
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= RESET_CODE;
    end else begin
      residue <= sum[FRACTION-1:0];
      code    <= (carry && whole != '1) ? whole + 1'b1 : whole;
    end
  end

endmodule
