// Receive FIFO, barrel shift and alignment
`timescale 1ps/1ps

module rx_lane_tb;
  import iwashi_pkg::*;

  localparam int CASES = 4;

  logic rx_clk125 = 0;
  logic rst = 1;
  always #4000 rx_clk125 = ~rx_clk125;

  int failures = 0;
  int done_cases = 0;

  for (genvar c = 0; c < CASES; c++) begin : test_case
    localparam int PHASE_PS = 300 + 1000 * c;
    localparam int ROTATION = (5 * c + 3) % 16;

    logic rx_clk250 = 0;
    initial begin
      #(PHASE_PS);
      forever #2000 rx_clk250 = ~rx_clk250;
    end

    // Send the alignment word's levels, late by ROTATION symbols
    logic [31:0] level;
    logic [63:0] both;
    logic [15:0] rx_word = '0;
    logic [15:0] count_word = '0;
    logic half = 0;
    assign level = gray_to_level(ALIGN_WORD);
    assign both = {level, level} << (2 * ROTATION);

    always @(posedge rx_clk250) begin
      rx_word <= half ? both[63:48] : both[47:32];
      half <= ~half;
      count_word <= count_word + 16'd1;
    end

    // Check that the FIFO passes consecutive words in order
    logic [31:0] pair, last_pair;
    logic pair_valid, slip;
    int fifo_errors = 0, pairs = 0;
    int lead, lead_min = 99, lead_max = -99;

    iwashi_rx_fifo fifo (
      .wclk(rx_clk250), .wrst(rst), .wdata(count_word),
      .rclk(rx_clk125), .rrst(rst), .rdata(pair), .rvalid(pair_valid), .slip(slip)
    );

    // Words written and not yet read, just ahead of each read edge
    always @(posedge rx_clk125)
      if (pair_valid) begin
        lead = int'(4'(fifo.write_binary - fifo.read_binary));
        if (lead < lead_min) lead_min = lead;
        if (lead > lead_max) lead_max = lead;
        if (pair[31:16] != pair[15:0] + 16'd1) fifo_errors++;
        if (pairs > 0 && pair[15:0] != last_pair[31:16] + 16'd1) fifo_errors++;
        if (slip) fifo_errors++;
        last_pair <= pair;
        pairs++;
      end

    // Align, then walk the barrel shift through every code
    logic [3:0]  shift = '0;
    logic        request = 0, done, aligned, rx_valid;
    logic [3:0]  rotation;
    logic [11:0] errors;
    logic [31:0] rx_data;

    iwashi_rx_lane lane (
      .rx_clk250(rx_clk250), .rx_word(rx_word), .fifo_reset(rst),
      .rx_clk125(rx_clk125), .rst_rx125(rst),
      .shift_code(shift), .trained(1'b1), .meter_request(request), .meter_done(done),
      .errors(errors), .errors_a1(), .errors_a0(), .errors_b1(), .errors_b0(),
      .ones_a1(), .ones_a0(), .ones_b1(), .ones_b0(),
      .aligned(aligned), .rotation(rotation), .slip(), .rx_data(rx_data), .rx_valid(rx_valid)
    );

    initial begin
      logic [3:0] found;
      logic done_before;
      wait (!rst);
      repeat (20) @(posedge rx_clk125);
      done_before = done;
      request = ~request;
      wait (done != done_before);
      #1;
      found = rotation;
      $display("rx_lane: case %0d phase %0d ps rotation %0d: aligned %0d at %0d", c, PHASE_PS, ROTATION,
               aligned, found);
      if (!aligned) failures++;
      shift = found;
      done_before = done;
      request = ~request;
      wait (done != done_before);
      #1;
      if (!aligned || rotation != 4'd0) begin
        $display("rx_lane: case %0d not aligned after the shift", c);
        failures++;
      end
      for (int s = 0; s < 16; s++) begin
        shift = found + 4'(s);
        repeat (8) @(posedge rx_clk125);
        #1;
        if (rx_data != rotate_symbols(ALIGN_WORD, 4'(16 - s))) begin
          $display("rx_lane: case %0d shift %0d gives %h", c, s, rx_data);
          failures++;
        end
      end
      $display("rx_lane: case %0d FIFO pairs %0d, errors %0d, lead %0d to %0d words", c, pairs, fifo_errors,
               lead_min, lead_max);
      if (fifo_errors != 0 || pairs < 100 || lead_min < 2 || lead_max > 7) failures++;
      done_cases++;
    end
  end

  initial begin
    #20500 rst = 0;
    wait (done_cases == CASES);
    $display("rx_lane: failures = %0d", failures);
    if (failures != 0) $fatal(1, "rx_lane: failed");
    $finish;
  end
endmodule
