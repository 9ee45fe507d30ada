// Unknown outputs after reset
`timescale 1ps/1ps

module reset_tb;
  localparam int LANES = 8;

  logic clk = 0, tx_clk250 = 0, rx_clk125 = 0;
  logic [LANES-1:0] rx_clk250 = '0;
  logic rst = 1;

  // Run every clock, the receive clocks off the local ones in phase and frequency
  always #4000 clk = ~clk;
  always #2000 tx_clk250 = ~tx_clk250;
  always #4003 rx_clk125 = ~rx_clk125;
  for (genvar l = 0; l < LANES; l++) begin : lane_clock
    initial begin
      #(311 * l + 150);
      forever #2001 rx_clk250[l] = ~rx_clk250[l];
    end
  end

  logic [LANES*16-1:0] tx_word;
  logic [LANES*3-1:0]  bst;
  logic [LANES*6-1:0]  vt;
  logic [LANES*4-1:0]  delay;
  logic [LANES*30-1:0] trim;
  logic [LANES-1:0]    cal, sel, rx_valid, lane_ok, lane_flag;
  logic [LANES*32-1:0] rx_data;
  logic [31:0]         reg_rdata;
  logic                train_done;
  logic [7:0]          reg_addr = 0;

  iwashi_logic dut (
    .clk(clk), .rst(rst), .tx_clk250(tx_clk250), .rx_clk125(rx_clk125), .rx_clk250(rx_clk250),
    .dll_lock(1'b0), .deskew_lock(1'b0), .deskew_rail(1'b0),
    .tx_word(tx_word), .rx_word({LANES{16'h1B4E}}),
    .bst(bst), .vt(vt), .delay(delay), .trim(trim), .cal(cal), .sel(sel),
    .tx_data({LANES{32'h0F3C_A596}}), .rx_data(rx_data), .rx_valid(rx_valid),
    .reg_addr(reg_addr), .reg_wdata(32'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
    .train_done(train_done), .lane_ok(lane_ok), .lane_flag(lane_flag)
  );

  localparam int OUTPUT_BITS = $bits(tx_word) + $bits(bst) + $bits(vt) + $bits(delay) + $bits(trim) + $bits(cal)
                               + $bits(sel) + $bits(rx_data) + $bits(rx_valid) + $bits(reg_rdata) + $bits(train_done)
                               + $bits(lane_ok) + $bits(lane_flag);
  wire [OUTPUT_BITS-1:0] outputs = {tx_word, bst, vt, delay, trim, cal, sel, rx_data, rx_valid,
                                    reg_rdata, train_done, lane_ok, lane_flag};

  // Mark every output bit that is ever x or z, from 100 ns into reset to the end, and every bit looked at
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic [OUTPUT_BITS-1:0] examined = '0;
  int checks = 0;
  int unknown_count = 0;
  int checked_count = 0;

  task automatic check_outputs;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      examined[i] = 1'b1;
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
    checks++;
  endtask

  initial begin
    $display("reset: reset held with every clock running");
    #100000;
    repeat (100) begin
      @(negedge clk);
      check_outputs();
    end

    // Release reset away from every clock edge, then read every register address in turn
    #1234 rst = 0;
    $display("reset: released at %0t ns", $time / 1000);
    repeat (600) begin
      @(negedge clk);
      check_outputs();
      reg_addr <= reg_addr + 8'd1;
    end

    for (int i = 0; i < OUTPUT_BITS; i++) begin
      unknown_count += unknown[i];
      checked_count += examined[i];
    end
    $display("reset: %0d checks of %0d output bits", checks, checked_count);
    if (unknown_count != 0)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (unknown[i]) $display("reset: output bit %0d unknown", i);
    $display("unknown_outputs = %0d", unknown_count);
    $display("outputs_checked = %0d", checked_count);
    $finish;
  end
endmodule
