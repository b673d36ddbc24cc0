`timescale 1ps / 1ps

module locked_activity;

  logic        clk_ref;
  logic        rst_n;
  logic        early;
  logic        up;
  logic        dn;
  logic        div;
  logic        pclk;
  logic        presetn;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [ 7:0] paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [14:0] band_t;
  logic [ 9:0] fine;
  logic [ 2:0] prop_sel;
  logic [ 3:0] n;
  logic        pfd_en;
  logic        hold;
  logic        holdb;
  logic [ 9:0] word;
  logic [ 3:0] band;
  logic        lock;
  logic        good;
  logic        lol;
  logic        ref_lost;
  logic        cal_fail;
  logic        busy;
  logic        clk_en;

  logic        record = 1'b0;

  fostile_logic dut (.*);

  always @(posedge record) begin
    $dumpfile("locked.vcd");
    $dumpvars(0, dut);
  end

endmodule
