// Lane logic for a group of lanes

module iwashi_logic #(
  parameter int LANES = 8
) (
  input  logic                clk,
  input  logic                rst,
  input  logic                tx_clk250,
  input  logic                rx_clk125,
  input  logic [LANES-1:0]    rx_clk250,
  input  logic                dll_lock,
  input  logic                deskew_lock,
  input  logic                deskew_rail,

  output logic [LANES*16-1:0] tx_word,
  input  logic [LANES*16-1:0] rx_word,

  output logic [LANES*3-1:0]  bst,
  output logic [LANES*6-1:0]  vt,
  output logic [LANES*4-1:0]  delay,
  output logic [LANES*30-1:0] trim,
  output logic [LANES-1:0]    cal,
  output logic [LANES-1:0]    sel,

  input  logic [LANES*32-1:0] tx_data,
  output logic [LANES*32-1:0] rx_data,
  output logic [LANES-1:0]    rx_valid,

  input  logic [7:0]          reg_addr,
  input  logic [31:0]         reg_wdata,
  input  logic                reg_write,
  output logic [31:0]         reg_rdata,

  output logic                train_done,
  output logic [LANES-1:0]    lane_ok,
  output logic [LANES-1:0]    lane_flag
);
  // Register addresses
  localparam logic [7:0] ADDR_ID            = 8'h00;
  localparam logic [7:0] ADDR_CONTROL       = 8'h01;
  localparam logic [7:0] ADDR_STATUS        = 8'h02;
  localparam logic [7:0] ADDR_TX_PATTERN    = 8'h03;
  localparam logic [7:0] ADDR_VT_START      = 8'h04;
  localparam logic [7:0] ADDR_SETTLE        = 8'h05;
  localparam logic [7:0] ADDR_TIMEOUT_LOCK  = 8'h06;
  localparam logic [7:0] ADDR_TIMEOUT_CAL   = 8'h07;
  localparam logic [7:0] ADDR_TIMEOUT_EYE   = 8'h08;
  localparam logic [7:0] ADDR_TIMEOUT_FINE  = 8'h09;
  localparam logic [7:0] ADDR_TIMEOUT_ALIGN = 8'h0A;
  localparam logic [7:0] ADDR_TRAIN_TIME    = 8'h0B;
  localparam logic [7:0] ADDR_TIMEOUT_STREAM = 8'h0C;
  localparam logic [7:0] ADDR_LANE_BASE     = 8'h20;    // four words a lane

  localparam logic [31:0] ID_VALUE = 32'h4957_0100;

  // Group states
  localparam logic [2:0] G_IDLE   = 3'd0;
  localparam logic [2:0] G_LOCK   = 3'd1;
  localparam logic [2:0] G_SETTLE = 3'd2;
  localparam logic [2:0] G_RUN    = 3'd3;
  localparam logic [2:0] G_DONE   = 3'd4;

  localparam logic [2:0] REASON_RAIL = 3'd1;
  localparam logic [2:0] REASON_LOCK = 3'd2;

  // Cycles from a restart until every lane's cleared done flag is back in the group: the clear's flip-flop,
  // the lane's input flip-flop, its done flag and the group's flip-flop that takes it
  localparam logic [1:0] CLEAR_TRIP = 2'd3;

  // Release the group's resets on their own clocks.
  // Every lane block releases its own resets on the same edges, so that each reset net drives one lane's
  // flip-flops rather than the whole group.
  logic rst_clk;

  iwashi_reset_sync clk_reset (.clk(clk), .rst_in(rst), .rst_out(rst_clk));

  // Synchronise the clock-path status
  logic dll_locked, deskew_locked, deskew_railed;

  iwashi_sync_bit dll_sync  (.clk(clk), .rst(rst_clk), .d(dll_lock),    .q(dll_locked));
  iwashi_sync_bit lock_sync (.clk(clk), .rst(rst_clk), .d(deskew_lock), .q(deskew_locked));
  iwashi_sync_bit rail_sync (.clk(clk), .rst(rst_clk), .d(deskew_rail), .q(deskew_railed));

  // Registers
  logic        auto_start, restart;
  logic [LANES*2-1:0] tx_pattern;
  logic [5:0]  vt_start;
  logic [15:0] settle_us, timeout_lock, timeout_cal, timeout_stream, timeout_eye, timeout_fine, timeout_align;
  logic [15:0] train_time;

  wire lane_window = reg_addr >= ADDR_LANE_BASE && reg_addr < ADDR_LANE_BASE + 8'(4 * LANES);
  wire [7:0] lane_offset = reg_addr - ADDR_LANE_BASE;
  wire [4:0] lane_index = lane_offset[6:2];
  wire [1:0] lane_word = lane_offset[1:0];

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      auto_start    <= 1'b1;
      restart       <= 1'b0;
      tx_pattern    <= '0;
      vt_start      <= 6'd24;
      settle_us     <= 16'd2;
      timeout_lock  <= 16'd50;
      timeout_cal   <= 16'd40;
      timeout_stream <= 16'd100;
      timeout_eye   <= 16'd200;
      timeout_fine  <= 16'd40;
      timeout_align <= 16'd100;
    end else begin
      restart <= 1'b0;
      if (reg_write)
        case (reg_addr)
          ADDR_CONTROL: begin
            auto_start <= reg_wdata[0];
            restart    <= reg_wdata[1];
          end
          ADDR_TX_PATTERN:    tx_pattern    <= reg_wdata[LANES*2-1:0];
          ADDR_VT_START:      vt_start      <= reg_wdata[5:0];
          ADDR_SETTLE:        settle_us     <= reg_wdata[15:0];
          ADDR_TIMEOUT_LOCK:  timeout_lock  <= reg_wdata[15:0];
          ADDR_TIMEOUT_CAL:   timeout_cal   <= reg_wdata[15:0];
          ADDR_TIMEOUT_EYE:   timeout_eye   <= reg_wdata[15:0];
          ADDR_TIMEOUT_FINE:  timeout_fine  <= reg_wdata[15:0];
          ADDR_TIMEOUT_ALIGN: timeout_align <= reg_wdata[15:0];
          ADDR_TIMEOUT_STREAM: timeout_stream <= reg_wdata[15:0];
          default: ;
        endcase
    end

  // Count microseconds
  // The lanes' tick leaves a cycle early, so that after each lane block's input flip-flop it falls on the
  // group's own tick.
  logic [6:0] prescale;
  logic tick_us, tick_lanes;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      prescale   <= '0;
      tick_us    <= 1'b0;
      tick_lanes <= 1'b0;
    end else begin
      tick_us    <= prescale == 7'd124;
      tick_lanes <= prescale == 7'd123;
      prescale   <= (prescale == 7'd124) ? 7'd0 : prescale + 7'd1;
    end

  // Wait for the clock path, then train every lane
  logic [2:0]  group_state;
  logic [15:0] group_time;
  logic        lanes_clear, lanes_start, lanes_abort;
  logic [2:0]  abort_reason;
  wire  [LANES-1:0] lane_done, lane_trained, lane_flagged;
  logic [1:0]  clear_wait;
  wire         lanes_done = &lane_done && clear_wait == 2'd0;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      group_state  <= G_IDLE;
      group_time   <= '0;
      train_time   <= '0;
      lanes_clear  <= 1'b0;
      lanes_start  <= 1'b0;
      lanes_abort  <= 1'b0;
      abort_reason <= '0;
      clear_wait   <= '0;
    end else begin
      lanes_clear <= 1'b0;
      lanes_start <= 1'b0;
      lanes_abort <= 1'b0;
      if (clear_wait != 2'd0) clear_wait <= clear_wait - 2'd1;
      if (tick_us && group_time != 16'hFFFF) group_time <= group_time + 16'd1;
      if (tick_us && group_state != G_IDLE && group_state != G_DONE && train_time != 16'hFFFF)
        train_time <= train_time + 16'd1;

      if (restart) begin
        group_state <= G_LOCK;
        group_time  <= '0;
        train_time  <= '0;
        lanes_clear <= 1'b1;
        clear_wait  <= CLEAR_TRIP;
      end else
        case (group_state)
          G_IDLE:
            if (auto_start) begin
              group_state <= G_LOCK;
              group_time  <= '0;
            end

          G_LOCK:
            if (deskew_railed) begin
              lanes_abort  <= 1'b1;
              abort_reason <= REASON_RAIL;
              group_state  <= G_DONE;
            end else if (dll_locked && deskew_locked) begin
              group_state <= G_SETTLE;
              group_time  <= '0;
            end else if (group_time >= timeout_lock) begin
              lanes_abort  <= 1'b1;
              abort_reason <= REASON_LOCK;
              group_state  <= G_DONE;
            end

          // Let the duty-cycle corrector settle after lock
          G_SETTLE:
            if (deskew_railed) begin
              lanes_abort  <= 1'b1;
              abort_reason <= REASON_RAIL;
              group_state  <= G_DONE;
            end else if (group_time >= settle_us) begin
              lanes_start <= 1'b1;
              group_state <= G_RUN;
            end

          G_RUN:
            if (deskew_railed) begin
              lanes_abort  <= 1'b1;
              abort_reason <= REASON_RAIL;
              group_state  <= G_DONE;
            end else if (lanes_done) begin
              group_state <= G_DONE;
            end

          default: ;
        endcase
    end

  assign train_done = (group_state == G_DONE) && lanes_done;

  // Transmit PRBS for every lane
  logic [31:0] prbs_word;

  iwashi_tx_prbs prbs (.clk(clk), .rst(rst_clk), .prbs_word(prbs_word));

  // Register the writes to the lanes
  logic [LANES-1:0] write_codes, write_trims;
  logic [31:0] write_data;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      write_codes <= '0;
      write_trims <= '0;
      write_data  <= '0;
    end else begin
      for (int l = 0; l < LANES; l++) begin
        write_codes[l] <= reg_write && reg_addr == ADDR_LANE_BASE + 8'(4 * l);
        write_trims[l] <= reg_write && reg_addr == ADDR_LANE_BASE + 8'(4 * l + 1);
      end
      write_data <= reg_wdata;
    end

  // Lanes
  wire  [31:0] codes_word  [LANES];
  wire  [31:0] trims_word  [LANES];
  wire  [31:0] status_word [LANES];
  wire  [31:0] window_word [LANES];
  wire  [LANES-1:0] slip_seen;

  for (genvar l = 0; l < LANES; l++) begin : lane
    logic [31:0] codes, trims, status, window;
    logic        trained, flagged, done, slip;

    iwashi_lane block (
      .clk(clk), .rst(rst), .tx_clk250(tx_clk250), .rx_clk125(rx_clk125), .rx_clk250(rx_clk250[l]),
      .clear(lanes_clear), .start(lanes_start), .abort(lanes_abort), .abort_reason(abort_reason),
      .tick_us(tick_lanes), .vt_start(vt_start),
      .timeout_cal(timeout_cal), .timeout_stream(timeout_stream), .timeout_eye(timeout_eye),
      .timeout_fine(timeout_fine), .timeout_align(timeout_align),
      .write_codes(write_codes[l]), .write_trims(write_trims[l]), .write_data(write_data),
      .pattern(tx_pattern[2*l +: 2]), .prbs_word(prbs_word), .tx_data(tx_data[32*l +: 32]),
      .tx_word(tx_word[16*l +: 16]),
      .rx_word(rx_word[16*l +: 16]), .rx_data(rx_data[32*l +: 32]), .rx_valid(rx_valid[l]),
      .bst(bst[3*l +: 3]), .vt(vt[6*l +: 6]), .delay(delay[4*l +: 4]), .trim(trim[30*l +: 30]),
      .cal(cal[l]), .sel(sel[l]),
      .codes_word(codes), .trims_word(trims), .status_word(status), .window_word(window),
      .trained(trained), .flagged(flagged), .done(done), .slip(slip)
    );

    // Take the lane's status through a flip-flop
    logic [31:0] codes_held, trims_held, status_held, window_held;
    logic        trained_held, flagged_held, done_held, slip_held;

    always_ff @(posedge clk or posedge rst_clk)
      if (rst_clk) begin
        codes_held   <= '0;
        trims_held   <= '0;
        status_held  <= '0;
        window_held  <= '0;
        trained_held <= 1'b0;
        flagged_held <= 1'b0;
        done_held    <= 1'b0;
        slip_held    <= 1'b0;
      end else begin
        codes_held   <= codes;
        trims_held   <= trims;
        status_held  <= status;
        window_held  <= window;
        trained_held <= trained;
        flagged_held <= flagged;
        done_held    <= done;
        slip_held    <= slip;
      end

    assign codes_word[l]   = codes_held;
    assign trims_word[l]   = trims_held;
    assign status_word[l]  = status_held;
    assign window_word[l]  = window_held;
    assign lane_trained[l] = trained_held;
    assign lane_flagged[l] = flagged_held;
    assign lane_done[l]    = done_held;
    assign slip_seen[l]    = slip_held;
  end

  assign lane_ok   = lane_trained & ~lane_flagged;
  assign lane_flag = lane_flagged;

  // Read back a cycle after the address
  logic [31:0] read_word;

  always_comb begin
    read_word = '0;
    if (lane_window)
      case (lane_word)
        2'd0: read_word = codes_word[lane_index];
        2'd1: read_word = trims_word[lane_index];
        2'd2: read_word = status_word[lane_index] | {7'd0, slip_seen[lane_index], 24'd0};
        default: read_word = window_word[lane_index];
      endcase
    else
      case (reg_addr)
        ADDR_ID:            read_word = ID_VALUE;
        ADDR_CONTROL:       read_word = {31'd0, auto_start};
        ADDR_STATUS:        read_word = {8'd0, 8'(lane_flagged), 8'(lane_ok), 1'b0, group_state,
                                         deskew_railed, deskew_locked, dll_locked, train_done};
        ADDR_TX_PATTERN:    read_word = 32'(tx_pattern);
        ADDR_VT_START:      read_word = {26'd0, vt_start};
        ADDR_SETTLE:        read_word = {16'd0, settle_us};
        ADDR_TIMEOUT_LOCK:  read_word = {16'd0, timeout_lock};
        ADDR_TIMEOUT_CAL:   read_word = {16'd0, timeout_cal};
        ADDR_TIMEOUT_EYE:   read_word = {16'd0, timeout_eye};
        ADDR_TIMEOUT_FINE:  read_word = {16'd0, timeout_fine};
        ADDR_TIMEOUT_ALIGN: read_word = {16'd0, timeout_align};
        ADDR_TRAIN_TIME:    read_word = {16'd0, train_time};
        ADDR_TIMEOUT_STREAM: read_word = {16'd0, timeout_stream};
        default:            read_word = '0;
      endcase
  end

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) reg_rdata <= '0;
    else         reg_rdata <= read_word;
endmodule
