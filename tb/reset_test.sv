`timescale 1ps / 1ps

module reset_test;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'bx;
  logic        early = 1'bx;
  logic [ 3:0] n_cfg = 'x;
  logic [ 3:0] band_cfg = 'x;
  logic [ 9:0] fine_cfg = 'x;
  logic [ 2:0] prop_sel_cfg = 'x;
  logic        hold_cfg = 1'bx;
  logic        en_cfg = 1'bx;

  logic [14:0] band_t;
  logic [ 9:0] fine;
  logic [ 2:0] prop_sel;
  logic [ 3:0] n;
  logic        pfd_en;
  logic        hold;
  logic        holdb;
  logic [ 9:0] word;
  logic        acquire;

  logic [47:0] outputs;
  logic [47:0] unknown = '0;
  int          checks = 0;
  bit          started = 1'b0;

  fostile_ctrl dut (.*);

  assign outputs = {band_t, fine, prop_sel, n, pfd_en, hold, holdb, word, acquire};

  task automatic check();
    for (int i = 0; i < 48; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    checks++;
  endtask

  always #10000 if (started) clk_ref = !clk_ref;

  // checks just before every clock edge
  always @(clk_ref) begin
    #9000 check();
  end

  initial begin
    #3000 rst_n = 1'b0;
    #2000 check();
    started = 1'b1;

    repeat (5) @(posedge clk_ref);
    #5000 check();
    rst_n = 1'b1;
    #1000 check();

    // legal inputs after release, with the internal release one edge later
    @(posedge clk_ref);
    #1000 check();
    early        = 1'b0;
    n_cfg        = 4'd12;
    band_cfg     = 4'd7;
    fine_cfg     = 10'd300;
    prop_sel_cfg = 3'd3;
    hold_cfg     = 1'b0;
    en_cfg       = 1'b1;
    repeat (40) @(negedge clk_ref) early = $urandom_range(1);

    $display("RESULT unknown_bits %0d checks %0d", $countones(unknown), checks);
    for (int i = 0; i < 48; i++) if (unknown[i]) $display("UNKNOWN bit %0d", i);
    $finish;
  end

endmodule
