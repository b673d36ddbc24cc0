`timescale 1ps / 1ps

module monitor_test;

  logic        clk_ref = 1'b0;
  logic        div = 1'b0;
  logic        rst_n = 1'b0;
  logic        rst_sync_n;
  logic        hold = 1'b1;
  logic        reference = 1'b1;
  logic        ring = 1'b1;
  logic [15:0] count;
  logic [ 2:0] ticks = '0;
  logic        lost;
  int          div_half = 6667;

  int checks = 0;
  int failures = 0;

  reset_sync reset_sync (
      .clk(clk_ref),
      .rst_n,
      .rst_sync_n
  );

  div_counter counter (
      .div,
      .rst_n,
      .clk       (clk_ref),
      .rst_sync_n,
      .count
  );

  ref_monitor monitor (
      .div,
      .set (!rst_n || hold),
      .tick(ticks[2]),
      .lost
  );

  always #10000 if (reference) clk_ref = !clk_ref;

  always begin
    #(div_half);
    if (ring) div = !div;
  end

  always @(posedge clk_ref) ticks <= ticks + 1'b1;

  task automatic expect_true(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // div edges counted over a window of reference cycles
  task automatic window(int cycles, int expected);
    logic [15:0] start;
    int          seen;
    @(posedge clk_ref);
    #1000 start = count;
    repeat (cycles) @(posedge clk_ref);
    #1000;
    seen = int'(16'(count - start));
    expect_true(seen >= expected - 1 && seen <= expected + 1,
                $sformatf("%0d div edges in %0d cycles, expected %0d", seen, cycles, expected));
  endtask

  initial begin
    #25000 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    expect_true(lost === 1'b1, "lost while held");

    // ratios above and below one, in both orders
    hold = 1'b0;
    window(1000, 1500);
    div_half = 20000;
    window(1000, 500);
    div_half = 8000;
    window(1024, 1280);

    // flag clears after eight ticks of the reference, not before
    hold = 1'b1;
    #1000 expect_true(lost === 1'b1, "hold sets the flag without div");
    @(posedge clk_ref);
    #3000 hold = 1'b0;
    repeat (24) @(posedge clk_ref);
    expect_true(lost === 1'b1, "flag cleared within 24 reference edges");
    repeat (16) @(posedge clk_ref);
    #1000 expect_true(lost === 1'b0, "flag not cleared after 40 reference edges");

    // reference stops, div runs on
    reference = 1'b0;
    #(16 * 2 * 8000);
    expect_true(lost === 1'b0, "flag set after 16 div edges");
    #(24 * 2 * 8000);
    expect_true(lost === 1'b1, "flag not set after 40 div edges without reference");
    reference = 1'b1;
    repeat (40) @(posedge clk_ref);
    #1000 expect_true(lost === 1'b0, "flag not cleared after the reference returned");

    // ring stops under the counter
    ring = 1'b0;
    repeat (4) @(posedge clk_ref);
    window(200, 0);

    // reset sets the flag at once
    rst_n = 1'b0;
    #100 expect_true(lost === 1'b1, "reset does not set the flag");

    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
