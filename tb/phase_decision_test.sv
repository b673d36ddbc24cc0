`timescale 1ps / 1ps

// fostile_ctrl in its tracking gear, then a fixed stream of bang-bang decisions and PFD
// states at the falling edge: random decisions, long UP and DN runs, reset overlaps
module phase_decision_test;

  localparam int PERIOD = 20000;
  localparam logic [9:0] WORD = 10'd522;
  localparam int WARMUP = 12;
  localparam int EDGES = 400;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b1;
  logic up = 1'b0;
  logic dn = 1'b0;
  logic en = 1'b0;
  logic hold = 1'b1;

  fostile_ctrl #(.BAND_RESET(4'd7), .FINE_RESET(WORD), .START_TRACKING(1'b1)) dut (
      .clk_ref, .rst_n, .early, .up, .dn, .n_cfg(4'd12), .band_cfg(4'd7), .fine_cfg(10'd512),
      .prop_sel_cfg(3'd3), .hold_cfg(hold), .en_cfg(en),
      .band_t(), .fine(), .prop_sel(), .n(), .pfd_en(), .hold(), .holdb(), .word(),
      .acquire());

  always #(PERIOD / 2) clk_ref = !clk_ref;

  string fields = "";
  task automatic add(string name, int value);
    fields = {fields, $sformatf(" %s %0d", name, value)};
  endtask

  logic [15:0] lfsr = 16'hace1;
  int mode = 0;

  function automatic logic [15:0] advance(logic [15:0] value);
    return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
  endfunction

  initial begin
    #(3 * PERIOD) rst_n = 1'b1;
    hold = 1'b0;
    en = 1'b1;
    repeat (WARMUP) @(posedge clk_ref);
    #1;
    add("start_accumulator", dut.integral_path.accumulator);
    add("start_acquire", dut.acquire);

    for (int k = 0; k < EDGES; k++) begin
      // inputs a quarter period ahead of the falling edge that samples up and dn
      #(PERIOD / 4);
      lfsr = advance(lfsr);
      if (k % 16 == 0) mode = lfsr[2:0];
      case (mode)
        1: {early, up, dn} = {lfsr[5], 2'b10};
        2: {early, up, dn} = {lfsr[5], 2'b01};
        3: {early, up, dn} = {lfsr[5], lfsr[7:6] == 2'b11 ? 2'b11 : 2'b00};
        4: {early, up, dn} = {k[0], 2'b00};
        5: {early, up, dn} = {k[1], 2'b00};
        default: {early, up, dn} = {lfsr[5], 2'b00};
      endcase
      add($sformatf("in%0d", k), {29'd0, dn, up, early});
      @(posedge clk_ref);
      #1;
      add($sformatf("accumulator%0d", k), dut.integral_path.accumulator);
      add($sformatf("acquire%0d", k), dut.acquire);
    end
    $display("RESULT%s", fields);
    $finish;
  end

endmodule
