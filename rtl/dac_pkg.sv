`timescale 1ps / 1ps

package dac_pkg;

  // DAC currents in fine LSB, one eighth of a 1.8 um cell of spice/dac.sp: 192 base cells
  // and 96 cells a band. tests/test_dac_law.py holds these to the netlist.
  localparam int BASE      = 1536;
  localparam int BAND_UNIT = 768;

endpackage
