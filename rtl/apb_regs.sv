`timescale 1ps / 1ps

module apb_regs #(
    parameter int TIME_OUT = 255
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        request,
    output logic [ 8:0] payload,
    input  logic        request_ack,

    output logic        fetch,
    output logic [ 4:0] fetch_index,
    input  logic        fetch_ack,
    input  logic [17:0] entry_data,

    input  logic        lock,
    input  logic        good,
    input  logic        lol,
    input  logic        ref_lost,
    input  logic        cal_fail,
    input  logic        busy
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] CMD    = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] LIVE   = 8'h0c;
  localparam logic [7:0] STATE  = 8'h10;
  localparam logic [7:0] WORDS  = 8'h20;
  localparam logic [7:0] STEPS  = 8'h40;

  // settings below 3 leave the loop under 1.2 MHz or over 2 dB of peaking at some corner
  localparam logic [2:0] PROP_SEL_MIN = 3'd3;

  logic        rst_sync_n;
  logic [ 3:0] n;
  logic [ 2:0] prop_sel;
  logic        start;
  logic        search;
  logic        ack_sync;
  logic        in_flight;
  logic        in_flight_q;
  logic        pending;
  logic        fetched;
  logic [ 5:0] status;

  logic        access;
  logic        known;
  logic        writable;
  logic        bad_ratio;
  logic        bad_setting;
  logic        error;
  logic        setup;
  logic        entry_read;
  logic        in_fetch;
  logic        waiting;
  logic        launched;
  logic        arrived;
  logic        timed_out;
  logic [ 7:0] waited;
  logic [ 4:0] entry;
  logic [17:0] shown;
  logic [31:0] status_word;
  logic [31:0] live_word;
  logic [31:0] state_word;
  logic [31:0] stored_word;
  logic [31:0] step_word;

  reset_sync reset_sync (
      .clk  (pclk),
      .rst_n(presetn),
      .rst_sync_n
  );

  bit_sync ack_chain (
      .clk  (pclk),
      .rst_n(rst_sync_n),
      .d    (request_ack),
      .q    (ack_sync)
  );

  bit_sync fetch_chain (
      .clk  (pclk),
      .rst_n(rst_sync_n),
      .d    (fetch_ack),
      .q    (fetched)
  );

  bit_sync status_chain [5:0] (
      .clk  (pclk),
      .rst_n(rst_sync_n),
      .d    ({good, busy, cal_fail, ref_lost, lol, lock}),
      .q    (status)
  );

  // address decode
  assign access    = rst_sync_n && psel && penable;
  assign known     = paddr[1:0] == 2'b00 && (paddr <= STATE ||
                     (paddr >= WORDS && paddr < WORDS + 8'd28) ||
                     (paddr >= STEPS && paddr < STEPS + 8'd60));
  assign writable  = paddr == CTRL || paddr == CMD;
  assign bad_ratio = paddr == CTRL && (pwdata[3:0] < 4'd6 || pwdata[3:0] > 4'd12);
  assign bad_setting = paddr == CTRL && pwdata[6:4] < PROP_SEL_MIN;
  assign error     = !known || (pwrite && (!writable || bad_ratio || bad_setting));

  // LIVE, STATE, WORD and STEP are fetched from clk_ref while the transfer waits
  assign setup      = rst_sync_n && psel && !penable;
  assign entry_read = psel && !pwrite && known && paddr >= LIVE;
  assign in_fetch   = fetch != fetched;
  assign arrived    = launched && !in_fetch;

  assign pready  = !rst_sync_n || !entry_read || arrived || timed_out;
  assign pslverr = access && (error || (entry_read && timed_out && !arrived));

  // control registers and commands
  always_ff @(posedge pclk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      n        <= 4'd12;
      prop_sel <= 3'd3;
      start    <= 1'b0;
      search   <= 1'b0;
      request  <= 1'b0;
      payload  <= {2'b00, 3'd3, 4'd12};
    end else begin
      if (access && pwrite && !error && paddr == CTRL) begin
        n        <= pwdata[3:0];
        prop_sel <= pwdata[6:4];
      end

      // The payload only changes while no transfer is in flight, so it is
      // stable for the whole handshake even when clk_ref has stopped.
      if (!in_flight) begin
        if (payload != {search, start, prop_sel, n} || start || search) begin
          payload <= {search, start, prop_sel, n};
          request <= !request;
          start   <= 1'b0;
          search  <= 1'b0;
        end
      end

      if (access && pwrite && !error && paddr == CMD) begin
        if (pwdata[0]) start <= 1'b1;
        if (pwdata[1]) search <= 1'b1;
      end
    end
  end

  assign in_flight = request != ack_sync;

  // The controller clears good at the edge at which it takes a new N, and the flag and
  // the acknowledgement may cross a pclk cycle apart, so pending is held one cycle
  // longer. A good read with pending low therefore belongs to the N of CTRL.
  always_ff @(posedge pclk or negedge rst_sync_n) begin
    if (!rst_sync_n) in_flight_q <= 1'b0;
    else             in_flight_q <= in_flight;
  end

  assign pending = in_flight || in_flight_q || start || search || payload[6:0] != {prop_sel, n};

  // one entry fetched a read; a stopped clk_ref ends the wait with an error
  always_ff @(posedge pclk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      fetch       <= 1'b0;
      fetch_index <= '0;
      waiting     <= 1'b0;
      launched    <= 1'b0;
      timed_out   <= 1'b0;
      waited      <= '0;
    end else if (setup) begin
      waiting   <= entry_read;
      launched  <= 1'b0;
      timed_out <= 1'b0;
      waited    <= '0;
    end else if (waiting) begin
      if (!launched && !in_fetch) begin
        fetch       <= !fetch;
        fetch_index <= entry;
        launched    <= 1'b1;
      end
      if (!arrived) begin
        if (waited == 8'(TIME_OUT)) timed_out <= 1'b1;
        else                        waited    <= waited + 1'b1;
      end
      if (access && pready) waiting <= 1'b0;
    end
  end

  // read data
  always_comb begin
    entry = 5'd0;
    if (paddr == STATE) entry = 5'd1;
    else if (paddr >= WORDS && paddr < STEPS) entry = 5'd2 + 5'((paddr - WORDS) >> 2);
    else if (paddr >= STEPS) entry = 5'd9 + 5'((paddr - STEPS) >> 2);
  end

  assign shown = arrived ? entry_data : '0;

  always_comb begin
    prdata = '0;
    if (access && !pwrite && known) begin
      case (paddr)
        CTRL:    prdata = {25'd0, prop_sel, n};
        CMD:     prdata = '0;
        STATUS:  prdata = status_word;
        LIVE:    prdata = live_word;
        STATE:   prdata = state_word;
        default: prdata = paddr < STEPS ? stored_word : step_word;
      endcase
    end
  end

  assign status_word = {25'd0, status[5], pending, status[4:0]};
  assign live_word   = {4'd0, shown[17:14], 4'd0, shown[13:10], 6'd0, shown[9:0]};
  assign state_word  = {16'd0, shown[14:7], 1'b0, shown[6:0]};
  assign stored_word = {shown[14], 11'd0, shown[13:10], 6'd0, shown[9:0]};
  assign step_word   = {shown[10], 21'd0, shown[9:0]};

endmodule
