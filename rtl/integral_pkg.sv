`timescale 1ps / 1ps

package integral_pkg;

  // accumulator fraction, in bits below a fine code
  localparam int FRACTION = 12;

  // The acquisition step is 512 times the tracking step, 6 codes a cycle at N = 12, so that
  // a scaled word's error, within 0.5 % of frequency or 40 to 60 codes, is removed within
  // 10 cycles of an N step.
  localparam int GEAR_SHIFT = 9;

  // gear change
  localparam int REVERSALS  = 6;
  localparam int RUN_LIMIT  = 32;

  // tracking step per ratio, in 2^-12 of a fine code: 4 N; with the measured proportional
  // transfer 5.33 N peaked up to 2.25 dB at ff
  function automatic logic [6:0] k_track(logic [3:0] ratio);
    case (ratio)
      4'd6:    return 7'd24;
      4'd7:    return 7'd28;
      4'd8:    return 7'd32;
      4'd9:    return 7'd36;
      4'd10:   return 7'd40;
      4'd11:   return 7'd44;
      default: return 7'd48;
    endcase
  endfunction

endpackage
