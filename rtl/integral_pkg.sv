`timescale 1ps / 1ps

package integral_pkg;

  // accumulator fraction, in bits below a fine code
  localparam int FRACTION = 12;

  // The acquisition step is 512 times the tracking step, 8 codes a cycle at N = 12, so that
  // the worst error of a scaled word, about 8 % of frequency or 600 codes, is removed within
  // 2.5 us of an N step.
  localparam int GEAR_SHIFT = 9;

  // gear change
  localparam int REVERSALS  = 6;
  localparam int RUN_LIMIT  = 32;

  // tracking step per ratio, in 2^-12 of a fine code
  function automatic logic [6:0] k_track(logic [3:0] ratio);
    case (ratio)
      4'd6:    return 7'd32;
      4'd7:    return 7'd37;
      4'd8:    return 7'd43;
      4'd9:    return 7'd48;
      4'd10:   return 7'd53;
      4'd11:   return 7'd59;
      default: return 7'd64;
    endcase
  endfunction

endpackage
