// One load of the sequencer netlist for its power report, every fuse intact as in the load bench.

`timescale 1ns / 1ps

module numbr_seq_load_tb;

    logic        CLK = 1'b0, PD = 1'b1, SA_Q = 1'b0;
    logic [1:0]  MR = 2'b00;
    wire         HDR_N, EN, SA_CLK, READY, ML, MH;
    wire  [15:0] WL;
    wire  [3:0]  COL;
    wire  [63:0] Q;

    numbr_seq dut (.CLK, .PD, .SA_Q, .MR, .HDR_N, .EN, .WL, .COL, .SA_CLK, .Q, .READY, .ML, .MH);

    // CLK as in benches/load.sp: low to 48 ns, then high 52 ns and low 48 ns
    initial begin
        #48 CLK = 1'b1;
        forever begin
            #52 CLK = 1'b0;
            #48 CLK = 1'b1;
        end
    end

    int failures = 0;
    int mode = 0;
    realtime t_release, t_ready;

    // read mode of the load, +mr=N as the deck's parameter mr
    initial begin
        void'($value$plusargs("mr=%d", mode));
        MR = mode[1:0];
    end

    // PD falls just after the falling edge at 200 ns, as in the load bench; the dump spans
    // PD falling to READY rising, the window of the bench's mean.
    initial begin
        #200.5 PD = 1'b0;
        t_release = $realtime;
        $dumpfile(`LOAD_VCD);
        $dumpvars(2, dut);
        fork : wait_ready
            wait (READY === 1'b1);
            #10000;
        join_any
        disable wait_ready;
        t_ready = $realtime;
        $dumpall;
        $dumpflush;

        if (!(READY === 1'b1 && Q === 64'h0 && EN === 1'b1 && HDR_N === 1'b0)) begin
            failures++;
            $display("load: FAIL %t: READY=%b HDR_N=%b EN=%b Q=%h", $realtime, READY, HDR_N, EN, Q);
        end
        $display("load: dumped %.1f ns from %.1f ns, MR %b", t_ready - t_release, t_release, MR);
        $display("load: failures = %0d", failures);
        $finish;
    end

endmodule
