// PRBS7 generator and checker
module prbs_tb;
  import iwashi_pkg::*;

  int failures = 0;

  task automatic expect_count(input string name, input int got, input int want);
    $display("prbs: %s errors = %0d (expected %0d)", name, got, want);
    if (got != want) failures++;
  endtask

  initial begin
    logic [6:0]  history, generator;
    logic [31:0] stream [4];
    logic [38:0] next;
    int count;

    // Generate four words and check them from the generator's own history
    generator = PRBS_SEED;
    for (int w = 0; w < 4; w++) begin
      next = prbs7_next(generator);
      generator = next[38:32];
      stream[w] = next[31:0];
    end
    history = PRBS_SEED;
    count = 0;
    for (int w = 0; w < 4; w++) begin
      count += popcount32(prbs7_errors(history, stream[w]));
      history = stream_history(stream[w]);
    end
    expect_count("clean PRBS", count, 0);

    // One flipped bit counts at itself and six and seven bits later
    history = stream_history(stream[0]);
    expect_count("one flipped bit", popcount32(prbs7_errors(history, stream[1] ^ 32'h0000_0100)), 3);

    // An idle transmitter: every bit of an all-zero word after an all-zero history
    expect_count("zeros after zeros", popcount32(prbs7_errors(7'd0, 32'd0)), 32);

    // Zeros after a one: the prediction fails at bit 5, and bits 6 to 31 end runs of seven zeros
    expect_count("zeros after a one", popcount32(prbs7_errors(7'b0000001, 32'd0)), 27);

    // Self-seeding from a late start
    history = 7'd0;
    count = popcount32(prbs7_errors(history, stream[2]));
    history = stream_history(stream[2]);
    expect_count("second word after a late start", popcount32(prbs7_errors(history, stream[3])), 0);

    // Each quarter stream checks clean on its own, and a flipped bit counts in its quarter alone
    for (int q = 0; q < 4; q++) begin
      logic [6:0] quarter;
      int flipped;
      count = 0;
      quarter = quarter_history(quarter_stream(stream[0], q));
      for (int w = 1; w < 4; w++) begin
        count += popcount8(prbs7_errors8(quarter, quarter_stream(stream[w], q)));
        quarter = quarter_history(quarter_stream(stream[w], q));
      end
      expect_count($sformatf("quarter %0d clean", q), count, 0);
      quarter = quarter_history(quarter_stream(stream[0], q));
      flipped = popcount8(prbs7_errors8(quarter, quarter_stream(stream[1] ^ 32'h0000_0004, q)));
      expect_count($sformatf("quarter %0d with stream bit 2 flipped", q), flipped, (q == 2) ? 3 : 0);
      expect_count($sformatf("quarter %0d of zeros", q), popcount8(prbs7_errors8(7'd0, 8'd0)), 8);
    end

    $display("prbs: failures = %0d", failures);
    if (failures != 0) $fatal(1, "prbs: failed");
    $finish;
  end
endmodule
