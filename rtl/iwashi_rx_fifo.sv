// Receive word FIFO, lane clock to common clock

module iwashi_rx_fifo
  import iwashi_pkg::*;
(
  input  logic        wclk,
  input  logic        wrst,
  input  logic [15:0] wdata,
  input  logic        rclk,
  input  logic        rrst,
  output logic [31:0] rdata,
  output logic        rvalid,
  output logic        slip
);
  logic [15:0] memory [8];
  logic [3:0]  write_gray;
  logic [3:0]  write_binary;

  // Write one 16-bit word on every lane clock edge
  assign write_binary = gray_to_binary4(write_gray);

  always_ff @(posedge wclk)
    if (!wrst) memory[write_binary[2:0]] <= wdata;

  always_ff @(posedge wclk or posedge wrst)
    if (wrst) write_gray <= 4'd0;
    else      write_gray <= binary_to_gray4(write_binary + 4'd1);

  // Bring the write pointer over in Gray code
  logic [3:0] write_meta, write_seen_gray;
  logic [3:0] read_binary, level;

  always_ff @(posedge rclk or posedge rrst)
    if (rrst) {write_seen_gray, write_meta} <= '0;
    else      {write_seen_gray, write_meta} <= {write_meta, write_gray};

  assign level = gray_to_binary4(write_seen_gray) - read_binary;

  // Start on the first word seen, then read a pair every cycle.
  // The write pointer arrives two common-clock cycles late, so the first read already finds four or more
  // words. The lane clock and the common clock share the forwarded clock's frequency, so the read side keeps
  // that lead, five or six words of the eight, and needs no empty test after the start.
  always_ff @(posedge rclk or posedge rrst)
    if (rrst) begin
      read_binary <= 4'd0;
      rdata       <= '0;
      rvalid      <= 1'b0;
      slip        <= 1'b0;
    end else if (rvalid || level >= 4'd1) begin
      rdata       <= {memory[read_binary[2:0] + 3'd1], memory[read_binary[2:0]]};
      rvalid      <= 1'b1;
      read_binary <= read_binary + 4'd2;
      if (rvalid && level > 4'd8) slip <= 1'b1;
    end
endmodule
