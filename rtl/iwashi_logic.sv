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
  logic [6:0] prescale;
  logic tick_us;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      prescale <= '0;
      tick_us  <= 1'b0;
    end else begin
      tick_us  <= prescale == 7'd124;
      prescale <= (prescale == 7'd124) ? 7'd0 : prescale + 7'd1;
    end

  // Wait for the clock path, then train every lane
  logic [2:0]  group_state;
  logic [15:0] group_time;
  logic        lanes_clear, lanes_start, lanes_abort;
  logic [2:0]  abort_reason;
  logic [LANES-1:0] lane_done, lane_trained, lane_flagged;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      group_state  <= G_IDLE;
      group_time   <= '0;
      train_time   <= '0;
      lanes_clear  <= 1'b0;
      lanes_start  <= 1'b0;
      lanes_abort  <= 1'b0;
      abort_reason <= '0;
    end else begin
      lanes_clear <= 1'b0;
      lanes_start <= 1'b0;
      lanes_abort <= 1'b0;
      if (tick_us && group_time != 16'hFFFF) group_time <= group_time + 16'd1;
      if (tick_us && group_state != G_IDLE && group_state != G_DONE && train_time != 16'hFFFF)
        train_time <= train_time + 16'd1;

      if (restart) begin
        group_state <= G_LOCK;
        group_time  <= '0;
        train_time  <= '0;
        lanes_clear <= 1'b1;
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
            end else if (&lane_done) begin
              group_state <= G_DONE;
            end

          default: ;
        endcase
    end

  assign train_done = (group_state == G_DONE) && (&lane_done);

  // Transmit PRBS for every lane
  logic [31:0] prbs_word;

  iwashi_tx_prbs prbs (.clk(clk), .rst(rst_clk), .prbs_word(prbs_word));

  // Lanes
  logic [31:0] codes_word  [LANES];
  logic [31:0] trims_word  [LANES];
  logic [31:0] status_word [LANES];
  logic [31:0] window_word [LANES];
  logic [LANES-1:0] slip_seen;

  for (genvar l = 0; l < LANES; l++) begin : lane
    wire write_codes = reg_write && reg_addr == ADDR_LANE_BASE + 8'(4 * l);
    wire write_trims = reg_write && reg_addr == ADDR_LANE_BASE + 8'(4 * l + 1);

    iwashi_lane block (
      .clk(clk), .rst(rst), .tx_clk250(tx_clk250), .rx_clk125(rx_clk125), .rx_clk250(rx_clk250[l]),
      .clear(lanes_clear), .start(lanes_start), .abort(lanes_abort), .abort_reason(abort_reason),
      .tick_us(tick_us), .vt_start(vt_start),
      .timeout_cal(timeout_cal), .timeout_stream(timeout_stream), .timeout_eye(timeout_eye),
      .timeout_fine(timeout_fine), .timeout_align(timeout_align),
      .write_codes(write_codes), .write_trims(write_trims), .write_data(reg_wdata),
      .pattern(tx_pattern[2*l +: 2]), .prbs_word(prbs_word), .tx_data(tx_data[32*l +: 32]),
      .tx_word(tx_word[16*l +: 16]),
      .rx_word(rx_word[16*l +: 16]), .rx_data(rx_data[32*l +: 32]), .rx_valid(rx_valid[l]),
      .bst(bst[3*l +: 3]), .vt(vt[6*l +: 6]), .delay(delay[4*l +: 4]), .trim(trim[30*l +: 30]),
      .cal(cal[l]), .sel(sel[l]),
      .codes_word(codes_word[l]), .trims_word(trims_word[l]), .status_word(status_word[l]),
      .window_word(window_word[l]),
      .trained(lane_trained[l]), .flagged(lane_flagged[l]), .done(lane_done[l]), .slip(slip_seen[l])
    );
  end

  assign lane_ok   = lane_trained & ~lane_flagged;
  assign lane_flag = lane_flagged;

  // Read back
  always_comb begin
    reg_rdata = '0;
    if (lane_window)
      case (lane_word)
        2'd0: reg_rdata = codes_word[lane_index];
        2'd1: reg_rdata = trims_word[lane_index];
        2'd2: reg_rdata = status_word[lane_index] | {7'd0, slip_seen[lane_index], 24'd0};
        default: reg_rdata = window_word[lane_index];
      endcase
    else
      case (reg_addr)
        ADDR_ID:            reg_rdata = ID_VALUE;
        ADDR_CONTROL:       reg_rdata = {31'd0, auto_start};
        ADDR_STATUS:        reg_rdata = {8'd0, 8'(lane_flagged), 8'(lane_ok), 1'b0, group_state,
                                         deskew_railed, deskew_locked, dll_locked, train_done};
        ADDR_TX_PATTERN:    reg_rdata = 32'(tx_pattern);
        ADDR_VT_START:      reg_rdata = {26'd0, vt_start};
        ADDR_SETTLE:        reg_rdata = {16'd0, settle_us};
        ADDR_TIMEOUT_LOCK:  reg_rdata = {16'd0, timeout_lock};
        ADDR_TIMEOUT_CAL:   reg_rdata = {16'd0, timeout_cal};
        ADDR_TIMEOUT_EYE:   reg_rdata = {16'd0, timeout_eye};
        ADDR_TIMEOUT_FINE:  reg_rdata = {16'd0, timeout_fine};
        ADDR_TIMEOUT_ALIGN: reg_rdata = {16'd0, timeout_align};
        ADDR_TRAIN_TIME:    reg_rdata = {16'd0, train_time};
        ADDR_TIMEOUT_STREAM: reg_rdata = {16'd0, timeout_stream};
        default:            reg_rdata = '0;
      endcase
  end
endmodule
