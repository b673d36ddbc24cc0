`timescale 1ps / 1ps

module reset_test;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'bx;
  logic        early = 1'bx;
  logic        up = 1'bx;
  logic        dn = 1'bx;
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

  // whole controller with its register block
  logic        div = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'bx;
  logic        psel = 1'bx;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [ 7:0] paddr = 'x;
  logic [31:0] pwdata = 'x;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [14:0] whole_band_t;
  logic [ 9:0] whole_fine;
  logic [ 2:0] whole_prop_sel;
  logic [ 3:0] whole_n;
  logic        whole_pfd_en;
  logic        whole_hold;
  logic        whole_holdb;
  logic [ 9:0] whole_word;
  logic [ 3:0] whole_band;
  logic        lock;
  logic        good;
  logic        lol;
  logic        ref_lost;
  logic        cal_fail;
  logic        busy;
  logic        clk_en;
  bit          ring = 1'b0;

  fostile_logic #(
      .SEARCH_WINDOW(64),
      .BIAS_CYCLES  (16)
  ) whole (
      .clk_ref,
      .rst_n,
      .early,
      .up,
      .dn,
      .div,
      .pclk,
      .presetn,
      .psel,
      .penable,
      .pwrite,
      .paddr,
      .pwdata,
      .prdata,
      .pready,
      .pslverr,
      .band_t  (whole_band_t),
      .fine    (whole_fine),
      .prop_sel(whole_prop_sel),
      .n       (whole_n),
      .pfd_en  (whole_pfd_en),
      .hold    (whole_hold),
      .holdb   (whole_holdb),
      .word    (whole_word),
      .band    (whole_band),
      .lock,
      .good,
      .lol,
      .ref_lost,
      .cal_fail,
      .busy,
      .clk_en
  );

  logic [89:0] whole_outputs;
  logic [89:0] whole_unknown = '0;

  assign whole_outputs = {prdata, pready, pslverr, whole_band_t, whole_fine, whole_prop_sel,
                          whole_n, whole_pfd_en, whole_hold, whole_holdb, whole_word, whole_band,
                          lock, good, lol, ref_lost, cal_fail, busy, clk_en};

  task automatic check();
    for (int i = 0; i < 48; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    for (int i = 0; i < 90; i++) if ($isunknown(whole_outputs[i])) whole_unknown[i] = 1'b1;
    checks++;
  endtask

  always #10000 if (started) clk_ref = !clk_ref;
  always #15000 if (started) pclk = !pclk;

  // the ring runs while it is released, at 3 % over the reference
  always begin
    #9700;
    if (ring && whole_hold === 1'b0) div = !div;
  end

  task automatic apb(logic write, logic [7:0] address, logic [31:0] data);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // checks just before every clock edge
  always @(clk_ref) begin
    #9000 check();
  end

  initial begin
    #3000 rst_n = 1'b0;
    presetn = 1'b0;
    #2000 check();
    started = 1'b1;

    repeat (5) @(posedge clk_ref);
    #5000 check();
    rst_n = 1'b1;
    presetn = 1'b1;
    #1000 check();

    // legal inputs after release, with the internal release one edge later
    @(posedge clk_ref);
    #1000 check();
    early        = 1'b0;
    up           = 1'b0;
    dn           = 1'b0;
    n_cfg        = 4'd12;
    band_cfg     = 4'd7;
    fine_cfg     = 10'd300;
    prop_sel_cfg = 3'd3;
    hold_cfg     = 1'b0;
    en_cfg       = 1'b1;
    psel         = 1'b0;
    penable      = 1'b0;
    pwrite       = 1'b0;
    paddr        = 8'h00;
    pwdata       = 32'd0;
    ring         = 1'b1;
    repeat (40) @(negedge clk_ref) early = $urandom_range(1);

    // register reads and writes, a refused one among them
    apb(1'b0, 8'h08, 32'd0);
    apb(1'b1, 8'h00, 32'h0000_0036);
    apb(1'b1, 8'h00, 32'h0000_0033);
    apb(1'b0, 8'h0c, 32'd0);
    apb(1'b0, 8'h44, 32'd0);
    apb(1'b1, 8'h04, 32'h0000_0002);
    repeat (400) @(negedge clk_ref) early = $urandom_range(1);

    $display("RESULT unknown_bits %0d checks %0d", $countones(unknown) + $countones(whole_unknown),
             checks);
    for (int i = 0; i < 48; i++) if (unknown[i]) $display("UNKNOWN fostile_ctrl bit %0d", i);
    for (int i = 0; i < 90; i++) if (whole_unknown[i]) $display("UNKNOWN fostile_logic bit %0d", i);
    $finish;
  end

endmodule
