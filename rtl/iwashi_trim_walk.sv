// Delay trim walk in the lane's word clock

module iwashi_trim_walk (
  input  logic       rx_clk250,
  input  logic       rst,
  input  logic [3:0] target,   // clk domain, held
  output logic [3:0] delay
);
  logic rst_lane;
  logic [3:0] target_seen;

  iwashi_reset_sync reset_sync (.clk(rx_clk250), .rst_in(rst), .rst_out(rst_lane));
  iwashi_sync_code #(.WIDTH(4), .INIT(4'd8)) target_sync (
    .clk(rx_clk250), .rst(rst_lane), .d(target), .q(target_seen)
  );

  // Step one LSB a word so that no clock edge is cut short
  always_ff @(posedge rx_clk250 or posedge rst_lane)
    if (rst_lane)                   delay <= 4'd8;
    else if (delay < target_seen)   delay <= delay + 4'd1;
    else if (delay > target_seen)   delay <= delay - 4'd1;
endmodule
