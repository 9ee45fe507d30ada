// Lane block: transmit slice, receive, training and trim walk of one lane

module iwashi_lane (
  input  logic        clk,
  input  logic        rst,
  input  logic        tx_clk250,
  input  logic        rx_clk125,
  input  logic        rx_clk250,

  // Group control
  input  logic        clear,
  input  logic        start,
  input  logic        abort,
  input  logic [2:0]  abort_reason,
  input  logic        tick_us,
  input  logic [5:0]  vt_start,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_stream,
  input  logic [15:0] timeout_eye,
  input  logic [15:0] timeout_fine,
  input  logic [15:0] timeout_align,

  // Register writes
  input  logic        write_codes,
  input  logic        write_trims,
  input  logic [31:0] write_data,

  // Transmit
  input  logic [1:0]  pattern,
  input  logic [31:0] prbs_word,
  input  logic [31:0] tx_data,
  output logic [15:0] tx_word,

  // Receive
  input  logic [15:0] rx_word,
  output logic [31:0] rx_data,
  output logic        rx_valid,

  // Lane codes
  output logic [2:0]  bst,
  output logic [5:0]  vt,
  output logic [3:0]  delay,
  output logic [29:0] trim,
  output logic        cal,
  output logic        sel,

  // Status
  output logic [31:0] codes_word,
  output logic [31:0] trims_word,
  output logic [31:0] status_word,
  output logic [31:0] window_word,
  output logic        trained,
  output logic        flagged,
  output logic        done,
  output logic        slip
);
  // Release the lane's resets on its own clocks
  logic rst_clk, rst_tx, rst_rx125;

  iwashi_reset_sync clk_reset   (.clk(clk),       .rst_in(rst), .rst_out(rst_clk));
  iwashi_reset_sync tx_reset    (.clk(tx_clk250), .rst_in(rst), .rst_out(rst_tx));
  iwashi_reset_sync rx125_reset (.clk(rx_clk125), .rst_in(rst), .rst_out(rst_rx125));

  // Take every input from the group through a flip-flop.
  // The group launches each of them from a flip-flop too, so no path crosses the block's edge with logic on
  // both sides, and each input reaches the lane's logic from a flip-flop of its own.
  logic        clear_seen, start_seen, abort_seen, tick_seen, write_codes_seen, write_trims_seen;
  logic [2:0]  reason_seen;
  logic [5:0]  vt_start_seen;
  logic [15:0] timeout_cal_seen, timeout_stream_seen, timeout_eye_seen, timeout_fine_seen, timeout_align_seen;
  logic [31:0] write_data_seen, prbs_seen;
  logic [1:0]  pattern_seen;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      clear_seen          <= 1'b0;
      start_seen          <= 1'b0;
      abort_seen          <= 1'b0;
      reason_seen         <= '0;
      tick_seen           <= 1'b0;
      vt_start_seen       <= '0;
      timeout_cal_seen    <= '0;
      timeout_stream_seen <= '0;
      timeout_eye_seen    <= '0;
      timeout_fine_seen   <= '0;
      timeout_align_seen  <= '0;
      write_codes_seen    <= 1'b0;
      write_trims_seen    <= 1'b0;
      write_data_seen     <= '0;
      pattern_seen        <= '0;
      prbs_seen           <= '0;
    end else begin
      clear_seen          <= clear;
      start_seen          <= start;
      abort_seen          <= abort;
      reason_seen         <= abort_reason;
      tick_seen           <= tick_us;
      vt_start_seen       <= vt_start;
      timeout_cal_seen    <= timeout_cal;
      timeout_stream_seen <= timeout_stream;
      timeout_eye_seen    <= timeout_eye;
      timeout_fine_seen   <= timeout_fine;
      timeout_align_seen  <= timeout_align;
      write_codes_seen    <= write_codes;
      write_trims_seen    <= write_trims;
      write_data_seen     <= write_data;
      pattern_seen        <= pattern;
      prbs_seen           <= prbs_word;
    end

  // Transmit
  iwashi_tx_lane transmit (
    .clk(clk), .rst_clk(rst_clk), .tx_clk250(tx_clk250), .rst_tx(rst_tx),
    .pattern(pattern_seen), .prbs_word(prbs_seen), .tx_data(tx_data), .tx_word(tx_word)
  );

  // Train
  logic        meter_request, meter_done, meter_aligned, fifo_reset, fifo_slip;
  logic [11:0] meter_errors;
  logic [9:0]  errors_a1, errors_a0, errors_b1, errors_b0;
  logic [9:0]  ones_a1, ones_a0, ones_b1, ones_b0;
  logic [3:0]  meter_rotation, shift, delay_target;

  iwashi_train_lane train (
    .clk(clk), .rst(rst_clk),
    .clear(clear_seen), .start(start_seen), .abort(abort_seen), .abort_reason(reason_seen),
    .tick_us(tick_seen), .vt_start(vt_start_seen),
    .timeout_cal(timeout_cal_seen), .timeout_stream(timeout_stream_seen), .timeout_eye(timeout_eye_seen),
    .timeout_fine(timeout_fine_seen), .timeout_align(timeout_align_seen),
    .write_codes(write_codes_seen), .write_trims(write_trims_seen), .write_data(write_data_seen),
    .meter_request(meter_request), .meter_done(meter_done), .meter_errors(meter_errors),
    .meter_errors_a1(errors_a1), .meter_errors_a0(errors_a0), .meter_errors_b1(errors_b1),
    .meter_errors_b0(errors_b0), .meter_ones_a1(ones_a1), .meter_ones_a0(ones_a0), .meter_ones_b1(ones_b1),
    .meter_ones_b0(ones_b0), .meter_aligned(meter_aligned), .meter_rotation(meter_rotation),
    .bst(bst), .vt(vt), .delay(delay_target), .trim(trim), .cal(cal), .sel(sel), .shift(shift),
    .fifo_reset(fifo_reset),
    .codes_word(codes_word), .trims_word(trims_word), .status_word(status_word), .window_word(window_word),
    .trained(trained), .flagged(flagged), .done(done)
  );

  // Walk the delay trim
  iwashi_trim_walk walk (.rx_clk250(rx_clk250), .rst(rst), .target(delay_target), .delay(delay));

  // Receive
  iwashi_rx_lane receive (
    .rx_clk250(rx_clk250), .rx_word(rx_word), .fifo_reset(rst | fifo_reset),
    .rx_clk125(rx_clk125), .rst_rx125(rst_rx125),
    .shift_code(shift), .trained(trained),
    .meter_request(meter_request), .meter_done(meter_done), .errors(meter_errors),
    .errors_a1(errors_a1), .errors_a0(errors_a0), .errors_b1(errors_b1), .errors_b0(errors_b0),
    .ones_a1(ones_a1), .ones_a0(ones_a0), .ones_b1(ones_b1), .ones_b0(ones_b0),
    .aligned(meter_aligned), .rotation(meter_rotation), .slip(fifo_slip),
    .rx_data(rx_data), .rx_valid(rx_valid)
  );

  iwashi_sync_bit slip_sync (.clk(clk), .rst(rst_clk), .d(fifo_slip), .q(slip));
endmodule
