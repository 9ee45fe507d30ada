// Delay trim walk
`timescale 1ps/1ps

module walk_tb;
  logic clk = 0, rx_clk250 = 0, rst = 1;
  always #4000 clk = ~clk;
  always #2013 rx_clk250 = ~rx_clk250;

  logic [3:0] target = 4'd8, delay, last;
  int failures = 0, steps = 0;

  iwashi_trim_walk walk (.rx_clk250(rx_clk250), .rst(rst), .target(target), .delay(delay));

  // Check every word: at most one LSB of change
  always @(posedge rx_clk250) begin
    #1;
    if (!rst) begin
      if (int'(delay) > int'(last) + 1 || int'(last) > int'(delay) + 1) begin
        $display("walk: delay jumped from %0d to %0d", last, delay);
        failures++;
      end
      if (delay != last) steps++;
    end
    last = delay;
  end

  initial begin
    #10000 rst = 0;
    for (int n = 0; n < 4; n++) begin
      @(posedge clk) target <= (n % 2 == 0) ? 4'd15 - 4'(n) : 4'(n);
      repeat (12) @(posedge clk);
      #1;
      $display("walk: target %0d, delay %0d", target, delay);
      if (delay != target) failures++;
    end
    $display("walk: %0d steps", steps);
    if (steps != 7 + 14 + 12 + 10) failures++;
    $display("walk: failures = %0d", failures);
    if (failures != 0) $fatal(1, "walk: failed");
    $finish;
  end
endmodule
