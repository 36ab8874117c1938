// Bit decisions of the model over a list of path resistances, at the parameters of model_params.svh.

`timescale 1ns / 1ps

module model_yield_tb;

    `include "model_params.svh"

    localparam int N_MAX = 1024;        // cases a run

    `include "model_harness.svh"

    real r [0:N_MAX-1];
    int  blown [0:N_MAX-1];
    int  n = 0, fd, got, first;

    initial begin
        fd = $fopen("yield_cases.txt", "r");
        if (fd == 0) begin $display("model_yield: no yield_cases.txt"); $fatal(1); end
        while (n < N_MAX && !$feof(fd)) begin
            got = $fscanf(fd, "%f %d\n", r[n], blown[n]);
            if (got == 2) n++;
            else if (got != -1) begin $display("model_yield: line %0d unread", n + 1); $fatal(1); end
        end
        $fclose(fd);
        if (n == 0) begin $display("model_yield: no cases"); $fatal(1); end

        // 64 cases a load
        for (first = 0; first < n; first += 64) begin
            for (int i = 0; i < 64; i++)
                dut.rpath[i] = (first + i < n) ? r[first + i] : 500.0;
            wake("model_yield");
            for (int i = 0; i < 64 && first + i < n; i++)
                $display("case %.6g %0d %b", r[first + i], blown[first + i], Q[i]);
        end
        $display("rth_equation_ohm = %.2f", dut.r_th);
        $finish;
    end

endmodule
