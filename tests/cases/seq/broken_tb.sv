// Bench that does not compile: the missing semicolon is the test.

module numbr_seq_tb;
    initial $display("seq: failures = 0")
endmodule
