// Lock wait: a railed deskew loop and a lock that never comes
`timescale 1ps/1ps

module group_tb;
  localparam int LANES = 8;

  logic clk = 0, rx_clk125 = 0;
  logic [LANES-1:0] rx_clk250 = '0;
  always #4000 clk = ~clk;
  always #4000 rx_clk125 = ~rx_clk125;
  always #2000 rx_clk250 = ~rx_clk250;

  logic rst = 1, rail = 0, deskew_lock = 0;
  logic [7:0]  addr = 0;
  logic [31:0] wdata = 0, rdata;
  logic        write = 0, done;
  logic [LANES-1:0] ok, flag;

  iwashi_logic dut (
    .clk(clk), .rst(rst), .tx_clk250(1'b0), .rx_clk125(rx_clk125), .rx_clk250(rx_clk250),
    .dll_lock(1'b1), .deskew_lock(deskew_lock), .deskew_rail(rail),
    .tx_word(), .rx_word('0), .bst(), .vt(), .delay(), .trim(), .cal(), .sel(),
    .tx_data('0), .rx_data(), .rx_valid(),
    .reg_addr(addr), .reg_wdata(wdata), .reg_write(write), .reg_rdata(rdata),
    .train_done(done), .lane_ok(ok), .lane_flag(flag)
  );

  int failures = 0;

  task automatic write_reg(input logic [7:0] a, input logic [31:0] d);
    @(negedge clk);
    addr = a; wdata = d; write = 1;
    @(negedge clk);
    write = 0;
  endtask

  // Read a register, which answers a cycle after its address
  task automatic read_reg(input logic [7:0] a, output logic [31:0] d);
    @(negedge clk);
    addr = a;
    @(negedge clk);
    d = rdata;
  endtask

  // Read a register back after a write
  task automatic expect_reg(input string name, input logic [7:0] a, input logic [31:0] expected);
    logic [31:0] value;
    read_reg(a, value);
    if (value !== expected) begin
      $display("group: %s reads %h, not %h", name, value, expected);
      failures++;
    end
  endtask

  // Wait for train_done, then require every lane flagged with the reason
  task automatic expect_flagged(input string name, input int reason, input int limit_us);
    int cycles;
    logic [31:0] status;
    cycles = 0;
    while (!done && cycles < limit_us * 125) begin
      @(negedge clk);
      cycles++;
    end
    $display("group: %s: train_done %0d after %0d us, lane_ok %b, lane_flag %b", name, done, cycles / 125, ok, flag);
    if (!done || ok != '0 || flag != '1) failures++;
    for (int l = 0; l < LANES; l++) begin
      read_reg(8'h22 + 8'(4 * l), status);
      if (status[14:12] != 3'(reason)) begin
        $display("group: %s: lane %0d reason %0d", name, l, status[14:12]);
        failures++;
      end
    end
  endtask

  initial begin
    // The deskew loop rails while the lanes wait
    #20000 rst = 0;
    #100000 rail = 1;
    expect_flagged("deskew rail", 1, 10);

    // Read the ID, a group register just written and a lane's codes four cycles after their write
    expect_reg("ID", 8'h00, 32'h4957_0100);
    write_reg(8'h04, 32'd40);
    expect_reg("VT_START", 8'h04, 32'd40);
    write_reg(8'h2C, 32'h5307_2A05);
    repeat (2) @(negedge clk);
    expect_reg("lane 3 CODES", 8'h2C, 32'h5307_2A05);
    write_reg(8'h04, 32'd24);

    // The deskew loop never locks, under a short time-out
    rail = 0;
    write_reg(8'h06, 32'd5);
    write_reg(8'h01, 32'd3);
    repeat (4) @(negedge clk);
    if (done) begin
      $display("group: train_done stayed high after the restart");
      failures++;
    end
    expect_flagged("no deskew lock", 2, 20);

    $display("group: failures = %0d", failures);
    if (failures != 0) $fatal(1, "group: failed");
    $finish;
  end
endmodule
