`timescale 1ps / 1ps

module gain_test;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        up = 1'b0;
  logic        dn = 1'b0;
  logic [ 3:0] n_cfg = 4'd12;
  logic [ 3:0] band_cfg = 4'd0;
  logic [ 9:0] fine_cfg = 10'd512;
  logic [ 2:0] prop_sel_cfg = 3'd3;
  logic        hold_cfg = 1'b0;
  logic        en_cfg = 1'b1;

  logic [14:0] band_t;
  logic [ 9:0] fine;
  logic [ 2:0] prop_sel;
  logic [ 3:0] n;
  logic        pfd_en;
  logic        hold;
  logic        holdb;
  logic [ 9:0] word;
  logic        acquire;

  int checks = 0;
  int failures = 0;

  fostile_ctrl dut (.*);

  // reversals of the synchronised decision since the last load, seen between edges
  int     reversals = 0;
  int     settled_reversals = -1;
  bit     settled_midpoint = 1'b0;
  bit     primed = 1'b0;
  logic   last_decision;
  logic   last_acquire = 1'b1;
  longint turn = 0;
  longint previous_turn = 0;
  longint pending_midpoint = -1;

  always @(negedge clk_ref) begin
    if (last_acquire === 1'b1 && acquire === 1'b0) begin
      settled_reversals = reversals;
      settled_midpoint  = acc() == pending_midpoint;
    end
    last_acquire = acquire;
    if (dut.load) begin
      reversals = 0;
      primed = 1'b0;
    end else if (!primed) begin
      last_decision = dut.decision;
      primed = 1'b1;
    end else if (dut.decision !== last_decision) begin
      reversals++;
      pending_midpoint = (acc() + turn) / 2;
      previous_turn = turn;
      turn = acc();
      last_decision = dut.decision;
    end
  end

  always #10000 clk_ref = !clk_ref;

  function automatic int k_track(int ratio);
    case (ratio)
      6: return 24;
      7: return 28;
      8: return 32;
      9: return 36;
      10: return 40;
      11: return 44;
      default: return 48;
    endcase
  endfunction

  // 6 codes a cycle at N = 12
  function automatic longint acquisition_step(int ratio);
    return 512 * k_track(ratio);
  endfunction

  function automatic longint acc();
    return longint'(dut.integral_path.accumulator);
  endfunction

  task automatic expect_true(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // inputs change 5 ns after the falling edge, samples 1 ns after the rising edge
  task automatic cycle();
    @(posedge clk_ref);
    #1000;
  endtask

  task automatic apply(logic value);
    @(negedge clk_ref);
    #5000 early = value;
  endtask

  task automatic restart(int ratio, int band, int code);
    @(negedge clk_ref);
    rst_n    = 1'b0;
    n_cfg    = 4'(ratio);
    band_cfg = 4'(band);
    fine_cfg = 10'(code);
    settled_reversals = -1;
    settled_midpoint  = 1'b0;
    repeat (3) cycle();
    rst_n = 1'b1;
    repeat (5) cycle();
  endtask

  // steps of each gear, both signs
  task automatic step_sizes(int ratio);
    longint origin;
    restart(ratio, 4, 512);
    early = 1'b1;
    repeat (4) cycle();
    expect_true(acquire === 1'b1, "acquisition gear after reset");
    origin = acc();
    cycle();
    expect_true(origin - acc() == acquisition_step(ratio),
                $sformatf("acquisition step down at N=%0d: %0d", ratio, origin - acc()));
    apply(1'b0);
    repeat (4) cycle();
    origin = acc();
    cycle();
    expect_true(acc() - origin == acquisition_step(ratio),
                $sformatf("acquisition step up at N=%0d: %0d", ratio, acc() - origin));

    // six reversals with runs of four switch the gear
    for (int i = 0; i < 60 && acquire === 1'b1; i++) begin
      if (i % 4 == 0) apply(!early);
      cycle();
    end
    @(negedge clk_ref);
    #1000 expect_true(settled_reversals == 6,
                $sformatf("gear switch on the sixth reversal at N=%0d: %0d", ratio, settled_reversals));
    expect_true(settled_midpoint, $sformatf("tracking starts at the swing midpoint at N=%0d", ratio));

    apply(1'b1);
    repeat (4) cycle();
    origin = acc();
    cycle();
    expect_true(origin - acc() == k_track(ratio),
                $sformatf("tracking step down at N=%0d: %0d", ratio, origin - acc()));
    apply(1'b0);
    repeat (4) cycle();
    origin = acc();
    cycle();
    expect_true(acc() - origin == k_track(ratio),
                $sformatf("tracking step up at N=%0d: %0d", ratio, acc() - origin));
  endtask

  initial begin
    for (int ratio = 6; ratio <= 12; ratio++) step_sizes(ratio);

    // long runs keep the acquisition gear
    restart(9, 4, 512);
    for (int i = 0; i < 12; i++) begin
      apply(i % 2);
      repeat (39) cycle();
    end
    expect_true(acquire === 1'b1, "runs of 40 keep the acquisition gear");

    // a ratio change reloads the preset and returns to acquisition
    restart(12, 4, 512);
    for (int i = 0; i < 12; i++) begin
      apply(i % 2);
      repeat (3) cycle();
    end
    expect_true(acquire === 1'b0, "tracking origin the ratio change");
    @(negedge clk_ref);
    #5000 n_cfg = 4'd6;
    fine_cfg = 10'd200;
    band_cfg = 4'd9;
    @(posedge clk_ref);
    #1000 expect_true(n === 4'd12, "ratio held through the rising edge");
    @(negedge clk_ref);
    #1000 expect_true(n === 4'd6, "ratio launched on the falling edge");
    expect_true(word !== 10'd200, "preset not loaded origin the rising edge");
    cycle();
    expect_true(acquire === 1'b1 && word === 10'd200 && band_t === 15'h01ff,
                "preset and acquisition gear at the ratio change");

    // clamped ratio
    @(negedge clk_ref);
    #5000 n_cfg = 4'd15;
    repeat (2) cycle();
    expect_true(n === 4'd12, "ratio above range clamps to 12");
    @(negedge clk_ref);
    #5000 n_cfg = 4'd2;
    repeat (2) cycle();
    expect_true(n === 4'd6, "ratio below range clamps to 6");

    // saturation at both ends
    restart(12, 4, 1023);
    early = 1'b0;
    repeat (20) cycle();
    expect_true(word === 10'd1023 && fine === 10'd1023 && acc() == 64'h3f_ffff,
                "saturation at full scale");
    restart(12, 4, 0);
    early = 1'b1;
    repeat (20) cycle();
    expect_true(word === 10'd0 && fine === 10'd0 && acc() == 0, "saturation at zero");

    // dithered mean over one fraction period, accumulator frozen by hold
    restart(12, 4, 300);
    for (int i = 0; i < 12; i++) begin
      apply(i % 2);
      repeat (3) cycle();
    end
    apply(1'b0);
    repeat (7) cycle();
    @(negedge clk_ref);
    hold_cfg = 1'b1;
    repeat (4) cycle();
    begin
      longint frozen;
      longint total;
      frozen = acc();
      total  = 0;
      expect_true(frozen % 4096 != 0, "frozen word has a fraction");
      for (int i = 0; i < 4096; i++) begin
        cycle();
        total += fine;
      end
      expect_true(acc() == frozen, "accumulator holds while hold is asserted");
      expect_true(total - frozen <= 4096 && frozen - total <= 4096,
                  $sformatf("dithered mean %0d against %0d", total, frozen));
    end
    @(negedge clk_ref);
    hold_cfg = 1'b0;

    // thermometer band
    for (int band = 0; band < 16; band++) begin
      restart(12, band, 512);
      expect_true(band_t === 15'((1 << band) - 1), $sformatf("band %0d thermometer", band));
    end

    // static controls
    @(negedge clk_ref);
    prop_sel_cfg = 3'd5;
    hold_cfg = 1'b1;
    en_cfg = 1'b0;
    repeat (2) cycle();
    expect_true(prop_sel === 3'd5 && hold === 1'b1 && holdb === 1'b0 && pfd_en === 1'b0,
                "static controls, hold asserted");
    @(negedge clk_ref);
    hold_cfg = 1'b0;
    en_cfg = 1'b1;
    repeat (2) cycle();
    expect_true(hold === 1'b0 && holdb === 1'b1 && pfd_en === 1'b1, "static controls, released");

    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
