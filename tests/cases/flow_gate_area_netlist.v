module lane (clk, start, word, done);
 input clk;
 input start;
 input [0:0] word;
 output done;

 wire net1;
 wire net2;

 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(net2));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_1_clk (.A(clk),
    .X(net2));
 sky130_fd_sc_hd__buf_4 input1 (.A(start),
    .X(net1));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(start));
 sky130_fd_sc_hd__buf_4 input2 (.A(word[0]),
    .X(done));
endmodule
