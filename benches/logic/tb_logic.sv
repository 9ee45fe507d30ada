// Two dies around the lane model
`timescale 1ns / 1fs

module tb_logic #(
    parameter int LANES = 8,
    parameter int BLOCK = 4
) ();

  localparam int W = LANES * 16;

  // clock plan, set by plusargs
  real far_period = 8.0;
  real near_ppm = 0.0;
  real near_start = 1.3;
  real rx125_phase = 0.7;
  real trim_step = 0.010;
  real lane_phase[LANES];
  logic plan_ready = 1'b0;

  // die clocks
  logic far_clk = 1'b0, far_tx250 = 1'b0;
  logic near_clk = 1'b0, near_tx250 = 1'b0;
  logic rx_clk125 = 1'b0;
  logic [LANES-1:0] rx_clk250 = '0;

  // system side, driven from Python
  logic rst = 1'b1;
  logic dll_lock = 1'b0, deskew_lock = 1'b0, deskew_rail = 1'b0;
  logic [7:0] near_reg_addr = '0, far_reg_addr = '0;
  logic [31:0] near_reg_wdata = '0, far_reg_wdata = '0;
  logic near_reg_write = 1'b0, far_reg_write = 1'b0;
  logic [31:0] near_reg_rdata, far_reg_rdata;
  logic check_enable = 1'b0;

  // near die, the one under training
  logic [W-1:0] rx_word;
  logic [LANES*3-1:0] bst;
  logic [LANES*6-1:0] vt;
  logic [LANES*4-1:0] delay;
  logic [LANES*30-1:0] trim;
  logic [LANES-1:0] cal;
  logic [LANES-1:0] sel;
  logic [LANES*32-1:0] rx_data;
  logic [LANES-1:0] rx_valid;
  logic train_done;
  logic [LANES-1:0] lane_ok, lane_flag;
  logic [W-1:0] near_tx_word;

  iwashi_logic #(.LANES(LANES)) near (
      .clk(near_clk), .rst(rst), .tx_clk250(near_tx250),
      .rx_clk125(rx_clk125), .rx_clk250(rx_clk250),
      .dll_lock(dll_lock), .deskew_lock(deskew_lock), .deskew_rail(deskew_rail),
      .tx_word(near_tx_word), .rx_word(rx_word),
      .bst(bst), .vt(vt), .delay(delay), .trim(trim), .cal(cal),
`ifdef IWASHI_SEL
      .sel(sel),
`endif
      .tx_data('0), .rx_data(rx_data), .rx_valid(rx_valid),
      .reg_addr(near_reg_addr), .reg_wdata(near_reg_wdata), .reg_write(near_reg_write),
      .reg_rdata(near_reg_rdata),
      .train_done(train_done), .lane_ok(lane_ok), .lane_flag(lane_flag));

  // far die, transmit side in use; its receiver idles without clocks
  logic [W-1:0] far_tx_word;
  logic [LANES*32-1:0] far_tx_data;
  logic [LANES*3-1:0] far_bst;
  logic [LANES*6-1:0] far_vt;
  logic [LANES*4-1:0] far_delay;
  logic [LANES*30-1:0] far_trim;
  logic [LANES-1:0] far_cal, far_sel, far_rx_valid, far_lane_ok, far_lane_flag;
  logic [LANES*32-1:0] far_rx_data;
  logic far_train_done;

  iwashi_logic #(.LANES(LANES)) far (
      .clk(far_clk), .rst(rst), .tx_clk250(far_tx250),
      .rx_clk125(1'b0), .rx_clk250('0),
      .dll_lock(1'b0), .deskew_lock(1'b0), .deskew_rail(1'b0),
      .tx_word(far_tx_word), .rx_word('0),
      .bst(far_bst), .vt(far_vt), .delay(far_delay), .trim(far_trim), .cal(far_cal),
`ifdef IWASHI_SEL
      .sel(far_sel),
`endif
      .tx_data(far_tx_data), .rx_data(far_rx_data), .rx_valid(far_rx_valid),
      .reg_addr(far_reg_addr), .reg_wdata(far_reg_wdata), .reg_write(far_reg_write),
      .reg_rdata(far_reg_rdata),
      .train_done(far_train_done), .lane_ok(far_lane_ok), .lane_flag(far_lane_flag));

  // read the clock plan
  initial begin
    string name;
    real phase;
    void'($value$plusargs("far_period=%f", far_period));
    void'($value$plusargs("near_ppm=%f", near_ppm));
    void'($value$plusargs("near_start=%f", near_start));
    void'($value$plusargs("rx125_phase=%f", rx125_phase));
    void'($value$plusargs("trim_step=%f", trim_step));
    for (int l = 0; l < LANES; l++) begin
      phase = 0.5 + 0.37 * l;
      name = $sformatf("phase%0d=%%f", l);
      void'($value$plusargs(name, phase));
      lane_phase[l] = phase;
    end
    plan_ready = 1'b1;
  end

  // far die's clocks, 250 MHz rising with 125 MHz
  initial begin
    wait (plan_ready);
    #(far_period / 8.0);
    forever begin
      far_clk = 1'b1; far_tx250 = 1'b1;
      #(far_period / 4.0) far_tx250 = 1'b0;
      #(far_period / 4.0) far_clk = 1'b0; far_tx250 = 1'b1;
      #(far_period / 4.0) far_tx250 = 1'b0;
      #(far_period / 4.0);
    end
  end

  // near die's local clocks, offset in frequency by near_ppm
  initial begin
    real period;
    wait (plan_ready);
    #(near_start);
    period = far_period / (1.0 + 1e-6 * near_ppm);
    forever begin
      near_clk = 1'b1; near_tx250 = 1'b1;
      #(period / 4.0) near_tx250 = 1'b0;
      #(period / 4.0) near_clk = 1'b0; near_tx250 = 1'b1;
      #(period / 4.0) near_tx250 = 1'b0;
      #(period / 4.0);
    end
  end

  // common receive clock, divided from the forwarded clock ahead of the trims
  initial begin
    wait (plan_ready);
    #(far_period / 8.0 + rx125_phase);
    forever begin
      rx_clk125 = 1'b1;
      #(far_period / 2.0) rx_clk125 = 1'b0;
      #(far_period / 2.0);
    end
  end

  // far transmit words, collected in blocks for the model
  logic [BLOCK*W-1:0] tx_block, tx_collect;
  int unsigned tx_block_seq = 0;
  int tx_count = 0;

  always @(posedge far_tx250) begin
    tx_collect[tx_count*W+:W] = far_tx_word;
    if (tx_count == BLOCK - 1) begin
      tx_block <= tx_collect;
      tx_block_seq <= tx_block_seq + 1;
      tx_count = 0;
    end else begin
      tx_count = tx_count + 1;
    end
  end

  // receive blocks written by the model, played out on each lane's word clock
  logic [BLOCK*W-1:0] rx_block = '0;
  int unsigned rx_block_seq = 0;

  for (genvar l = 0; l < LANES; l++) begin : lane
    logic [BLOCK*16-1:0] words = '0;
    int unsigned seen = 0;
    int index = 0;
    int code = 8;
    logic [15:0] word = '0;

    // word clock, moved by the delay trim one code at a time
    initial begin
      real shift;
      int now;
      wait (plan_ready);
      #(far_period / 8.0 + lane_phase[l]);
      forever begin
        rx_clk250[l] = 1'b1;
        #(far_period / 4.0) rx_clk250[l] = 1'b0;
        now = delay[l*4+:4];
        shift = trim_step * (now - code);
        code = now;
        #(far_period / 4.0 + shift);
      end
    end

    // count any block not played exactly once, word for word
    int unsigned glitches = 0;

    always @(posedge rx_clk250[l]) begin
      if (rx_block_seq != seen) begin
        if (seen != 0 && index != BLOCK) glitches = glitches + 1;
        seen = rx_block_seq;
        for (int k = 0; k < BLOCK; k++) words[k*16+:16] = rx_block[k*W+l*16+:16];
        index = 0;
      end
      if (index < BLOCK) begin
        word <= words[index*16+:16];
        index = index + 1;
      end else if (seen != 0) begin
        glitches = glitches + 1;
      end
    end

    assign rx_word[l*16+:16] = word;
  end

  // user words on the far die, xorshift32 a lane
  function automatic logic [31:0] xorshift(input logic [31:0] x);
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction

  for (genvar l = 0; l < LANES; l++) begin : user
    logic [31:0] state = 32'h9e37_79b9 ^ (32'h0101_0101 * (l + 1));
    logic [31:0] previous = '0;
    logic [31:0] first = '0;
    logic have_previous = 1'b0;
    int unsigned checked = 0;
    int unsigned errors = 0;
    int unsigned dropped = 0;

    // step the transmit word every far clock
    always @(posedge far_clk) state <= xorshift(state);
    assign far_tx_data[l*32+:32] = state;

    // check each received word against the successor of the one before
    always @(posedge rx_clk125) begin
      if (!check_enable) begin
        have_previous <= 1'b0;
      end else if (rx_valid[l]) begin
        if (!have_previous) first <= rx_data[l*32+:32];
        else if (rx_data[l*32+:32] != xorshift(previous) || rx_data[l*32+:32] == 0) errors <= errors + 1;
        if (have_previous) checked <= checked + 1;
        previous <= rx_data[l*32+:32];
        have_previous <= 1'b1;
      end else if (have_previous) begin
        dropped <= dropped + 1;
      end
    end
  end

endmodule
