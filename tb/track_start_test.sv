`timescale 1ps / 1ps

// fostile_ctrl started in lock and from its default reset, clocked with the detector idle,
// then running with early high
module track_start_test;

  localparam logic [9:0] WORD = 10'd522;
  localparam logic [11:0] FRACTION = 12'd3904;
  localparam int PERIOD = 20000;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b0;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic en = 1'b0;
  logic hold = 1'b1;

  fostile_ctrl #(.BAND_RESET(4'd7), .FINE_RESET(WORD), .FRACTION_RESET(FRACTION),
                 .START_TRACKING(1'b1)) locked (
      .clk_ref, .rst_n, .early, .up, .dn, .n_cfg(4'd12), .band_cfg(4'd7), .fine_cfg(10'd512),
      .prop_sel_cfg(3'd3), .hold_cfg(hold), .en_cfg(en),
      .band_t(), .fine(), .prop_sel(), .n(), .pfd_en(), .hold(), .holdb(), .word(), .acquire());

  fostile_ctrl #(.BAND_RESET(4'd7), .FINE_RESET(WORD)) plain (
      .clk_ref, .rst_n, .early, .up, .dn, .n_cfg(4'd12), .band_cfg(4'd7), .fine_cfg(10'd512),
      .prop_sel_cfg(3'd3), .hold_cfg(hold), .en_cfg(en),
      .band_t(), .fine(), .prop_sel(), .n(), .pfd_en(), .hold(), .holdb(), .word(), .acquire());

  always #(PERIOD / 2) clk_ref = !clk_ref;

  string fields = "";
  task automatic add(string name, int value);
    fields = {fields, $sformatf(" %s %0d", name, value)};
  endtask

  int idle_acquire_locked = 0;
  int idle_acquire_plain = 0;

  initial begin
    #(3 * PERIOD) rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk_ref) #1;
      idle_acquire_locked += locked.acquire;
      idle_acquire_plain += plain.acquire;
    end
    add("idle_acquire_locked", idle_acquire_locked);
    add("idle_acquire_plain", idle_acquire_plain);
    add("idle_word_locked", locked.word);
    add("idle_fraction_locked", locked.integral_path.accumulator[11:0]);
    add("idle_word_plain", plain.word);
    add("idle_fraction_plain", plain.integral_path.accumulator[11:0]);

    hold = 1'b0;
    en = 1'b1;
    early = 1'b1;
    repeat (12) @(posedge clk_ref);
    #1;
    add("run_acquire_locked", locked.acquire);
    add("run_acquire_plain", plain.acquire);
    add("run_accumulator_locked", locked.integral_path.accumulator);
    add("run_accumulator_plain", plain.integral_path.accumulator);
    add("k_track", locked.k_track);
    $display("RESULT%s", fields);
    $finish;
  end

endmodule
