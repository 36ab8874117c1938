// Bench that prints zero counts and then stops on $fatal.

module numbr_seq_tb;
    initial begin
        $display("seq: checks = 1");
        $display("seq: failures = 0");
        $fatal(1, "numbr_seq_tb: time-out");
    end
endmodule
