// Threshold of the model by bisection on one site, at the parameters of model_params.svh.

`timescale 1ns / 1ps

module model_threshold_tb;

    `include "model_params.svh"

    localparam int  SITE    = 1;        // as the transistor bench
    localparam real R_LO    = 1000.0;   // bracket of the transistor bench
    localparam real R_HI    = 4000.0;
    localparam real R_STEP  = 1.0e-4;   // stop at 0.01 %

    logic        CLK = 1'b0, PD = 1'b1;
    real         VREF = 0.2;
    logic [63:0] Q;
    logic        READY;

    numbr_model #(
        .K(P_K), .R_REF(P_R_REF), .I_B(P_I_B), .I_BR(P_I_BR),
        .VOS_M(P_VOS_M), .VOS_R(P_VOS_R), .VOS_C(P_VOS_C), .Z_SN(P_Z_SN),
        .T_WAKE_NS(P_T_WAKE_NS), .I_LOAD(P_I_LOAD), .I_PD(P_I_PD)
    ) dut (.CLK, .PD, .VREF, .Q, .READY);

    // 10 MHz, low 48 ns
    always begin
        #52 CLK = 1'b0;
        #48 CLK = 1'b1;
    end

    // one load: bit SITE, every other bit must read intact
    task automatic load(input real r, output logic bit_q);
        for (int i = 0; i < 64; i++) dut.rpath[i] = 500.0;
        dut.rpath[SITE] = r;
        PD = 1'b1;
        #200 PD = 1'b0;
        fork : wait_ready
            wait (READY === 1'b1);
            begin
                #10000 $display("model_threshold: no READY");
                $fatal(1);
            end
        join_any
        disable wait_ready;
        if ((Q & ~(64'(1) << SITE)) !== 64'b0) begin
            $display("model_threshold: other bits %h", Q);
            $fatal(1);
        end
        bit_q = Q[SITE];
    endtask

    real lo = R_LO, hi = R_HI, mid;
    logic b;
    initial begin
        load(lo, b);
        if (b !== 1'b0) begin $display("model_threshold: %g reads %b", lo, b); $fatal(1); end
        load(hi, b);
        if (b !== 1'b1) begin $display("model_threshold: %g reads %b", hi, b); $fatal(1); end
        while (hi / lo - 1.0 > R_STEP) begin
            mid = $sqrt(lo * hi);
            load(mid, b);
            if (b === 1'b1) hi = mid;
            else if (b === 1'b0) lo = mid;
            else begin $display("model_threshold: %g reads %b", mid, b); $fatal(1); end
        end
        $display("rth_model_ohm = %.2f", $sqrt(lo * hi));
        $display("rth_equation_ohm = %.2f", dut.r_th);
        $finish;
    end

endmodule
