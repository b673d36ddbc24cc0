`timescale 1ps / 1ps

module band_decoder (
    input  logic [ 3:0] band,
    output logic [14:0] thermometer
);

  always_comb begin
    for (int i = 0; i < 15; i++) thermometer[i] = band > 4'(i);
  end

endmodule
