// Transmit patterns and 2:1 to the word clock

// Run one PRBS7 for every lane, 32 bits a word.
// The generator starts a word ahead, because every lane block takes the word through a flip-flop of its own,
// so each lane still sees 0 after reset and then the words from PRBS_SEED on.
module iwashi_tx_prbs
  import iwashi_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  output logic [31:0] prbs_word
);
  localparam logic [38:0] FIRST = prbs7_next(PRBS_SEED);

  logic [6:0] history;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      {history, prbs_word} <= FIRST;
    end else begin
      {history, prbs_word} <= prbs7_next(history);
    end
endmodule

// Pick one lane's pattern, map it to levels and send it as two halves on tx_clk250
module iwashi_tx_lane
  import iwashi_pkg::*;
(
  input  logic        clk,
  input  logic        rst_clk,
  input  logic        tx_clk250,
  input  logic        rst_tx,
  input  logic [1:0]  pattern,
  input  logic [31:0] prbs_word,
  input  logic [31:0] tx_data,
  output logic [15:0] tx_word
);
  localparam logic [1:0] PATTERN_OFF   = 2'd0;
  localparam logic [1:0] PATTERN_USER  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS  = 2'd2;
  localparam logic [1:0] PATTERN_ALIGN = 2'd3;

  logic [31:0] level_word;
  logic        word_toggle;

  always_ff @(posedge clk or posedge rst_clk)
    if (rst_clk) begin
      level_word  <= '0;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= ~word_toggle;
      case (pattern)
        PATTERN_USER:  level_word <= gray_to_level(tx_data);
        PATTERN_PRBS:  level_word <= gray_to_level(stream_to_word(prbs_word));
        PATTERN_ALIGN: level_word <= gray_to_level(ALIGN_WORD);
        default:       level_word <= '0;
      endcase
    end

  // Find the first half of each clk cycle.
  // The toggle is read on tx_clk250's rising edge, so it shows a new word only 4 ns after level_word
  // changed, one edge too late to load it. The toggle repeats every two edges, so the edge that saw it
  // change marks the next load edge two edges ahead, and the select comes straight from a register.
  localparam int COPIES = 4;

  logic toggle_seen, toggle_previous;
  logic [COPIES-1:0] load_low;
  logic [15:0] high_half;

  always_ff @(posedge tx_clk250 or posedge rst_tx)
    if (rst_tx) begin
      toggle_seen     <= 1'b0;
      toggle_previous <= 1'b0;
    end else begin
      toggle_seen     <= word_toggle;
      toggle_previous <= toggle_seen;
    end

  // Copy the select for every four bits, kept apart in synthesis, so each copy drives eight flip-flops.
  // One copy drove 32 through a buffer, 2.5 ns of the 4 ns at the slow corner.
  (* keep *)
  always_ff @(posedge tx_clk250 or posedge rst_tx)
    if (rst_tx) load_low <= '0;
    else        load_low <= {COPIES{toggle_seen != toggle_previous}};

  always_ff @(posedge tx_clk250 or posedge rst_tx)
    if (rst_tx) begin
      high_half <= '0;
      tx_word   <= '0;
    end else begin
      for (int c = 0; c < COPIES; c++)
        if (load_low[c]) begin
          tx_word[4*c +: 4]   <= level_word[4*c +: 4];
          high_half[4*c +: 4] <= level_word[16 + 4*c +: 4];
        end else begin
          tx_word[4*c +: 4]   <= high_half[4*c +: 4];
        end
    end
endmodule
