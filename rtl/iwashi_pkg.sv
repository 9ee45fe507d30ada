// Lane logic constants and word functions

package iwashi_pkg;

  // Alignment word in Gray bits, symbols 0 to 15 = 0 1 2 3 3 2 1 0 0 0 3 3 1 2 2 1.
  // Its two halves differ, so no symbol rotation of it equals the word itself.
  localparam logic [31:0] ALIGN_WORD = 32'h69F0_1BE4;

  localparam logic [6:0] PRBS_SEED = 7'h7F;

  // Map Gray bits (g1, g0) to the level index (b1, b0) symbol by symbol
  function automatic logic [31:0] gray_to_level(input logic [31:0] g);
    logic [31:0] b;
    for (int k = 0; k < 16; k++) begin
      b[2*k+1] = g[2*k+1];
      b[2*k]   = g[2*k+1] ^ g[2*k];
    end
    return b;
  endfunction

  // Map the level index back to Gray bits
  function automatic logic [31:0] level_to_gray(input logic [31:0] b);
    logic [31:0] g;
    for (int k = 0; k < 16; k++) begin
      g[2*k+1] = b[2*k+1];
      g[2*k]   = b[2*k+1] ^ b[2*k];
    end
    return g;
  endfunction

  // Put a word's bits in line order: g1 of symbol k is stream bit 2k, g0 is bit 2k+1
  function automatic logic [31:0] word_to_stream(input logic [31:0] w);
    logic [31:0] s;
    for (int k = 0; k < 16; k++) begin
      s[2*k]   = w[2*k+1];
      s[2*k+1] = w[2*k];
    end
    return s;
  endfunction

  // Pack line-order bits into a word, the inverse of word_to_stream
  function automatic logic [31:0] stream_to_word(input logic [31:0] s);
    return word_to_stream(s);
  endfunction

  // Next 32 bits of PRBS7 (x^7 + x^6 + 1); history bit i is the bit sent i+1 bits ago
  function automatic logic [38:0] prbs7_next(input logic [6:0] history);
    logic [6:0]  h;
    logic [31:0] s;
    logic        bit_new;
    h = history;
    for (int i = 0; i < 32; i++) begin
      bit_new = h[5] ^ h[6];
      s[i] = bit_new;
      h = {h[5:0], bit_new};
    end
    return {h, s};
  endfunction

  // Check 32 stream bits against PRBS7, and flag every seventh successive zero
  function automatic logic [31:0] prbs7_errors(input logic [6:0] history, input logic [31:0] s);
    logic [6:0]  h;
    logic [31:0] e;
    h = history;
    for (int i = 0; i < 32; i++) begin
      e[i] = (s[i] != (h[5] ^ h[6])) || (h[5:0] == 6'd0 && !s[i]);
      h = {h[5:0], s[i]};
    end
    return e;
  endfunction

  // Check one of the four quarter streams, 8 bits a word.
  // Taking every fourth bit of an m-sequence gives the same sequence shifted, so each quarter obeys the
  // PRBS7 recurrence on its own and never holds seven zeros.
  function automatic logic [7:0] prbs7_errors8(input logic [6:0] history, input logic [7:0] s);
    logic [6:0] h;
    logic [7:0] e;
    h = history;
    for (int i = 0; i < 8; i++) begin
      e[i] = (s[i] != (h[5] ^ h[6])) || (h[5:0] == 6'd0 && !s[i]);
      h = {h[5:0], s[i]};
    end
    return e;
  endfunction

  // Quarter stream q of a word: stream bits q, q + 4, q + 8 and so on
  function automatic logic [7:0] quarter_stream(input logic [31:0] s, input int q);
    logic [7:0] b;
    for (int m = 0; m < 8; m++) b[m] = s[4*m + q];
    return b;
  endfunction

  function automatic logic [6:0] quarter_history(input logic [7:0] b);
    logic [6:0] h;
    for (int i = 0; i < 7; i++) h[i] = b[7-i];
    return h;
  endfunction

  // Last seven stream bits of a word as a history
  function automatic logic [6:0] stream_history(input logic [31:0] s);
    logic [6:0] h;
    for (int i = 0; i < 7; i++) h[i] = s[31-i];
    return h;
  endfunction

  // Rotate a word later by r symbols: symbol k takes symbol k - r
  function automatic logic [31:0] rotate_symbols(input logic [31:0] w, input logic [3:0] r);
    logic [63:0] both;
    both = {w, w} << (2 * r);
    return both[63:32];
  endfunction

  function automatic logic [5:0] popcount32(input logic [31:0] v);
    logic [5:0] n;
    n = '0;
    for (int i = 0; i < 32; i++) n = n + v[i];
    return n;
  endfunction

  function automatic logic [3:0] popcount8(input logic [7:0] v);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + v[i];
    return n;
  endfunction

  function automatic logic [3:0] binary_to_gray4(input logic [3:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [3:0] gray_to_binary4(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

endpackage
