// Training smoke test on a behavioural lane
`timescale 1ps/1ps

module train_tb;
  localparam int LANES = 8;

  // Far die clocks, forwarded with the data
  logic far_clk = 0, far_tx250 = 0;
  always #4000 far_clk = ~far_clk;
  always #2000 far_tx250 = ~far_tx250;

  // Near die's own clock, 200 ppm off the far die's
  logic near_clk = 0;
  always #4001 near_clk = ~near_clk;

  logic rx_clk125;
  logic [LANES-1:0] rx_clk250;
  always @(far_clk) rx_clk125 <= #700 far_clk;

  logic rst = 1;
  logic [LANES*16-1:0] far_tx_word, near_rx_word;
  logic [LANES*4-1:0]  near_delay;
  logic [LANES*3-1:0]  near_bst;
  logic [LANES*6-1:0]  near_vt;
  logic [LANES*30-1:0] near_trim;
  logic [LANES-1:0]    near_cal, near_sel, near_rx_valid, near_ok, near_flag;
  logic [LANES*32-1:0] far_tx_data, near_rx_data;
  logic                near_done;

  logic [7:0]  far_addr = 0, near_addr = 0;
  logic [31:0] far_wdata = 0, near_wdata = 0, far_rdata, near_rdata;
  logic        far_write = 0, near_write = 0;

  iwashi_logic far (
    .clk(far_clk), .rst(rst), .tx_clk250(far_tx250), .rx_clk125(far_clk), .rx_clk250({LANES{far_tx250}}),
    .dll_lock(1'b0), .deskew_lock(1'b0), .deskew_rail(1'b0),
    .tx_word(far_tx_word), .rx_word('0), .bst(), .vt(), .delay(), .trim(), .cal(), .sel(),
    .tx_data(far_tx_data), .rx_data(), .rx_valid(),
    .reg_addr(far_addr), .reg_wdata(far_wdata), .reg_write(far_write), .reg_rdata(far_rdata),
    .train_done(), .lane_ok(), .lane_flag()
  );

  iwashi_logic near (
    .clk(near_clk), .rst(rst), .tx_clk250(1'b0), .rx_clk125(rx_clk125), .rx_clk250(rx_clk250),
    .dll_lock(1'b1), .deskew_lock(1'b1), .deskew_rail(1'b0),
    .tx_word(), .rx_word(near_rx_word), .bst(near_bst), .vt(near_vt), .delay(near_delay),
    .trim(near_trim), .cal(near_cal), .sel(near_sel),
    .tx_data('0), .rx_data(near_rx_data), .rx_valid(near_rx_valid),
    .reg_addr(near_addr), .reg_wdata(near_wdata), .reg_write(near_write), .reg_rdata(near_rdata),
    .train_done(near_done), .lane_ok(near_ok), .lane_flag(near_flag)
  );

  // Slicer offsets of each lane
  function automatic real offset_mv(input int l, input int i);
    // Give lane 3 a zero slicer far off centre, within the trim range
    if (l == 3 && i == 1) return 35.0;

    // Put lane 5's phase B zero slicer past its trim range and its eye
    if (l == 5 && i == 4) return 120.0;
    return ((l * 7 + i * 13) % 31 - 15) * 1.3;
  endfunction

  function automatic real trim_mv(input int code);
    return (code - 16) * 2.6;
  endfunction

  // Behavioural lanes
  for (genvar l = 0; l < LANES; l++) begin : lane
    real offset [6];
    int  rotation;
    logic [31:0] history;
    logic [31:0] noise_state;
    logic [15:0] word_out;

    initial begin
      for (int i = 0; i < 6; i++) offset[i] = offset_mv(l, i);
      rotation = (l * 5 + 3) % 16;
      history = 0;
      noise_state = 32'hACE1 + l;
      word_out = 0;
    end

    always @(far_tx250) rx_clk250[l] <= #(900 + 137 * l) far_tx250;

    function automatic real level_mv(input logic [1:0] b);
      return (2.0 * b - 3.0) * 250.0 / 3.0;
    endfunction

    always @(posedge rx_clk250[l]) begin
      logic [63:0] joined;
      logic [15:0] out;
      real gain, isi, v, noise, vt_mv;
      int b, d, base, position;
      logic t2, t1, t0;
      joined = {16'd0, far_tx_word[16*l +: 16], history};
      history = {far_tx_word[16*l +: 16], history[31:16]};
      b = near_bst[3*l +: 3];
      d = near_delay[4*l +: 4];
      vt_mv = near_vt[6*l +: 6] * 6.3;
      gain = 1.0 - 0.09 * ((d > 7) ? d - 7 : 7 - d);
      isi = 0.05 * ((b > 5) ? b - 5 : 5 - b);
      for (int k = 0; k < 8; k++) begin
        position = 16 + k - rotation;
        noise_state = noise_state * 1103515245 + 12345;
        noise = ($itor(noise_state[23:16]) - 127.5) / 127.5 * 6.0;
        if (near_cal[l])
          v = noise;
        else
          v = gain * level_mv(joined[2*position +: 2]) - isi * level_mv(joined[2*position - 2 +: 2]) + noise;
        base = (k % 2 == 0) ? 0 : 3;
        t2 = v > vt_mv + offset[base] + trim_mv(near_trim[30*l + 5*base +: 5]);
        t1 = v > offset[base + 1] + trim_mv(near_trim[30*l + 5*(base+1) +: 5]);
        t0 = v > -vt_mv + offset[base + 2] + trim_mv(near_trim[30*l + 5*(base+2) +: 5]);
        out[2*k+1] = near_sel[l] ? t2 : t1;
        out[2*k]   = near_sel[l] ? t0 : (t2 | (t0 & ~t1));
      end
      word_out <= out;
    end
    assign near_rx_word[16*l +: 16] = word_out;
  end

  // Report each lane's progress
  for (genvar l = 0; l < LANES; l++) begin : progress
    always @(near.lane[l].block.train.state)
      if (near.lane[l].block.train.state < 5'd17 && (l == 0 || near.lane[l].block.train.state >= 5'd13))
        $display("%0t ns lane %0d state %0d bst %0d vt %0d delay %0d trims %h clean %0d", $time / 1000, l,
                 near.lane[l].block.train.state, near_bst[3*l +: 3], near_vt[6*l +: 6], near_delay[4*l +: 4],
                 near_trim[30*l +: 30], near.lane[l].block.train.clean);
  end

  task automatic far_reg(input logic [7:0] a, input logic [31:0] d);
    @(negedge far_clk);
    far_addr = a; far_wdata = d; far_write = 1;
    @(negedge far_clk);
    far_write = 0;
  endtask

  task automatic near_reg(input logic [7:0] a, input logic [31:0] d);
    @(negedge near_clk);
    near_addr = a; near_wdata = d; near_write = 1;
    @(negedge near_clk);
    near_write = 0;
  endtask

  // Read a register, which answers a cycle after its address
  task automatic near_read(input logic [7:0] a, output logic [31:0] d);
    @(negedge near_clk);
    near_addr = a;
    @(negedge near_clk);
    d = near_rdata;
  endtask

  // Play the coordinator
  logic [15:0] pattern;
  logic [31:0] status;
  int polls;
  int failures = 0;
  initial begin
    far_tx_data = '0;
    #20000 rst = 0;
    far_reg(8'h01, 32'h0);
    near_reg(8'h08, 32'd100);

    // Lane 7's far transmitter never starts, so it must wait and then be flagged
    pattern = {2'd0, {(LANES - 1){2'd2}}};
    far_reg(8'h03, {16'd0, pattern});
    polls = 0;
    while (!near_done && polls < 40000) begin
      @(negedge near_clk);
      for (int l = 0; l < LANES; l++) begin
        near_read(8'h22 + 8'(4 * l), status);
        if (l != LANES - 1 && status[10:8] == 3'd6) pattern[2*l +: 2] = 2'd3;
        if (status[5]) pattern[2*l +: 2] = 2'd1;
      end
      far_reg(8'h03, {16'd0, pattern});
      polls++;
    end
    $display("train_done = %0d at %0.1f us", near_done, $realtime / 1.0e6);

    // Switch every trained lane to user words
    for (int l = 0; l < LANES; l++) if (near_ok[l]) pattern[2*l +: 2] = 2'd1;
    pattern[11:10] = 2'd1;
    far_reg(8'h03, {16'd0, pattern});
    for (int l = 0; l < LANES; l++) begin
      logic [31:0] codes, trims, status, window;
      near_read(8'h20 + 8'(4 * l), codes);
      near_read(8'h21 + 8'(4 * l), trims);
      near_read(8'h22 + 8'(4 * l), status);
      near_read(8'h23 + 8'(4 * l), window);
      $display("lane %0d: codes %h trims %h status %h window %h ok %b flag %b",
               l, codes, trims, status, window, near_ok[l], near_flag[l]);
    end
    // Hold each of three user words for a while and compare what arrives
    for (int n = 0; n < 3; n++) begin
      logic [LANES*32-1:0] sent;
      for (int l = 0; l < LANES; l++) sent[32*l +: 32] = $urandom;
      @(posedge far_clk) far_tx_data <= sent;
      repeat (40) @(posedge rx_clk125);
      for (int l = 0; l < LANES - 1; l++)
        if (l != 5 && (near_rx_data[32*l +: 32] !== sent[32*l +: 32] || !near_rx_valid[l])) begin
          $display("lane %0d: user word %h arrived as %h, valid %b", l, sent[32*l +: 32],
                   near_rx_data[32*l +: 32], near_rx_valid[l]);
          failures++;
        end
    end
    for (int l = 0; l < LANES - 1; l++) if (l != 5 && !near_ok[l]) failures++;

    // Check that every slicer within range was trimmed to within 1.5 steps of its offset
    for (int l = 0; l < LANES; l++)
      for (int i = 0; i < 6; i++) begin
        real residual;
        residual = offset_mv(l, i) + trim_mv(near_trim[30*l + 5*i +: 5]);
        if (!(l == 5 && i == 4) && (residual > 3.9 || residual < -3.9)) begin
          $display("lane %0d slicer %0d: %0.1f mV left after trim code %0d", l, i, residual,
                   near_trim[30*l + 5*i +: 5]);
          failures++;
        end
      end
    near_read(8'h22 + 8'(4 * 5), status);
    $display("lane 5 with a zero slicer beyond range: ok %b flag %b reason %0d loop %0d range flags %b",
             near_ok[5], near_flag[5], status[14:12], status[10:8], status[21:16]);
    if (near_ok[5] || !near_flag[5] || status[14:12] != 3'd3 || status[20] != 1'b1 || near_rx_valid[5])
      failures++;
    near_read(8'h22 + 8'(4 * (LANES - 1)), status);
    $display("lane %0d with an idle transmitter: ok %b flag %b reason %0d loop %0d", LANES - 1,
             near_ok[LANES - 1], near_flag[LANES - 1], status[14:12], status[10:8]);
    if (near_ok[LANES - 1] || !near_flag[LANES - 1] || status[14:12] != 3'd4 || status[10:8] != 3'd2
        || near_rx_valid[LANES - 1])
      failures++;
    $display("train: failures = %0d", failures);
    $finish;
  end
endmodule
