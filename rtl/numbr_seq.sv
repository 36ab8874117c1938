// Boot-load sequencer of the Numbr eFuse read macro.

`timescale 1ns / 1ps    // for simulation only (Icarus, d_cosim); no delays below

`include "numbr_settle.svh"

module numbr_seq #(
    parameter int N_SETTLE = `NUMBR_N_SETTLE   // bias settle, cycles with every column off
) (
    input  logic        CLK,
    input  logic        PD,
    input  logic        SA_Q,
    input  logic [1:0]  MR,             // read mode: 01 margin-low, 10 margin-high, else normal
    output logic        HDR_N,
    output logic        EN,
    output logic [15:0] WL,
    output logic [3:0]  COL,
    output logic        SA_CLK,
    output logic [63:0] Q,
    output logic        READY,
    output logic        ML,             // margin-low switch, registered
    output logic        MH              // margin-high switch, registered
);

    // Falling-edge count (after the synchroniser) at which each step happens.
    localparam int C_ON     = 0;                 // header and bias on
    localparam int C_FIRST  = C_ON + N_SETTLE;   // address 0 applied
    localparam int C_LAST   = C_FIRST + 64;      // bit 63 captured, READY
    localparam int C_EN_OFF = C_LAST + 1;        // bias off
    localparam int C_HDR_OFF = C_LAST + 2;       // header off
    localparam int C_END    = C_HDR_OFF + 1;     // counter holds here
    localparam int CW       = $clog2(C_END + 1);

    logic          s1, s2;       // PD release synchroniser
    logic [CW-1:0] cnt;          // falling edges since s2 rose, saturating at C_END
    logic          hdr_on;       // header on (HDR_N = ~hdr_on)
    logic          en_r;         // bias enable
    logic          strb;         // strobe enable: a bit is being read this cycle
    logic [CW-1:0] bit_k;        // address that the next edge applies
    logic          gate_open;    // the next falling edge reaches the gated flops
    logic          gclk;         // CLK for every flop but the synchroniser
    logic          ctl_step;     // the next gated edge changes a control flop
    logic          cclk;         // gclk for the mode, header, bias, strobe and READY flops
    logic          row_step;     // the next gated edge changes WL
    logic          wclk;         // gclk for the word-line flops
    logic [7:0]    qclk;         // gclk for each word of Q (rows 2w and 2w + 1)

    assign bit_k = cnt - CW'(C_FIRST);

    // PD clears every flop, clock or not. Only s1 sees the release, so a release near a
    // clock edge can upset nothing but the synchroniser.
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
        end
    end

    // CLOCK GATE
    // The cell latches GATE while CLK is low, so an enable launched on a falling edge
    // decides whether the next falling edge passes: the gated flops see every edge from
    // the one that ends the synchroniser (MR taken) through the header-off step. The cell
    // has no reset. Every enable stays in the D logic below, so an edge that passes while
    // its latch is unknown (power-up) or still open (PD inside a high phase) changes nothing.
    assign gate_open = s1 && cnt != CW'(C_END);

    numbr_clock_gate u_gate (.CLK, .GATE(gate_open), .GCLK(gclk));

    // CONTROL, WORD-LINE AND SHADOW-REGISTER GATES
    // Power only: the control flops change a few times a load, the word lines once in four
    // bits, and Q takes one bit a cycle, so these flops see only the edges that can change
    // them. Each gate takes gclk, so it latches an enable launched on the previous falling
    // edge, like u_gate. The enables stay in the D logic, and every edge dropped here is one
    // at which D equals Q.
    assign ctl_step = (s1 && !s2) || (s2 && (cnt == CW'(C_ON) || cnt == CW'(C_FIRST) ||
                                             cnt == CW'(C_LAST) || cnt == CW'(C_EN_OFF) ||
                                             cnt == CW'(C_HDR_OFF)));
    assign row_step = s2 && ((cnt >= CW'(C_FIRST) && cnt < CW'(C_LAST) && bit_k[1:0] == 2'd0)
                             || cnt == CW'(C_LAST));

    numbr_clock_gate u_cgate  (.CLK(gclk), .GATE(ctl_step),        .GCLK(cclk));
    numbr_clock_gate u_wgate  (.CLK(gclk), .GATE(row_step),        .GCLK(wclk));
    numbr_clock_gate u_qgate0 (.CLK(gclk), .GATE(WL[0]  | WL[1]),  .GCLK(qclk[0]));
    numbr_clock_gate u_qgate1 (.CLK(gclk), .GATE(WL[2]  | WL[3]),  .GCLK(qclk[1]));
    numbr_clock_gate u_qgate2 (.CLK(gclk), .GATE(WL[4]  | WL[5]),  .GCLK(qclk[2]));
    numbr_clock_gate u_qgate3 (.CLK(gclk), .GATE(WL[6]  | WL[7]),  .GCLK(qclk[3]));
    numbr_clock_gate u_qgate4 (.CLK(gclk), .GATE(WL[8]  | WL[9]),  .GCLK(qclk[4]));
    numbr_clock_gate u_qgate5 (.CLK(gclk), .GATE(WL[10] | WL[11]), .GCLK(qclk[5]));
    numbr_clock_gate u_qgate6 (.CLK(gclk), .GATE(WL[12] | WL[13]), .GCLK(qclk[6]));
    numbr_clock_gate u_qgate7 (.CLK(gclk), .GATE(WL[14] | WL[15]), .GCLK(qclk[7]));

    // COUNTER AND COLUMNS, every gated edge
    always_ff @(negedge gclk or posedge PD) begin
        if (PD) begin
            cnt <= '0;
            COL <= '0;
        end else if (s2 && cnt != CW'(C_END)) begin
            cnt <= cnt + 1'b1;

            // Apply the next column, or turn every column off.
            if (cnt >= CW'(C_FIRST) && cnt < CW'(C_LAST))
                COL <= 4'(1) << bit_k[1:0];
            else
                COL <= '0;
        end
    end

    // MODE, HEADER, BIAS, STROBE AND READY
    always_ff @(negedge cclk or posedge PD) begin
        if (PD) begin
            hdr_on <= 1'b0;
            en_r   <= 1'b0;
            strb   <= 1'b0;
            READY  <= 1'b0;
            ML     <= 1'b0;
            MH     <= 1'b0;
        end else begin
            // mode of this load, taken once as the synchroniser ends
            if (s1 && !s2) begin
                ML <= (MR == 2'b01);
                MH <= (MR == 2'b10);
            end
            if (s2 && cnt != CW'(C_END)) begin
                if (cnt == CW'(C_ON)) begin
                    hdr_on <= 1'b1;
                    en_r   <= 1'b1;
                end
                if (cnt == CW'(C_EN_OFF))
                    en_r <= 1'b0;
                if (cnt == CW'(C_HDR_OFF))
                    hdr_on <= 1'b0;
                strb <= cnt >= CW'(C_FIRST) && cnt < CW'(C_LAST);
                if (cnt == CW'(C_LAST))
                    READY <= 1'b1;
            end
        end
    end

    // WORD LINES
    always_ff @(negedge wclk or posedge PD) begin
        if (PD)
            WL <= '0;
        else if (s2 && cnt != CW'(C_END)) begin
            if (cnt >= CW'(C_FIRST) && cnt < CW'(C_LAST))
                WL <= 16'(1) << bit_k[5:2];
            else
                WL <= '0;
        end
    end

    // SHADOW REGISTER
    // Capture the bit whose row and column are applied now.
    for (genvar w = 0; w < 8; w++) begin : g_word
        always_ff @(negedge qclk[w] or posedge PD) begin
            if (PD)
                Q[8 * w +: 8] <= '0;
            else if (s2 && cnt != CW'(C_END)) begin
                for (int i = 8 * w; i < 8 * w + 8; i++)
                    if (WL[i / 4] && COL[i % 4])
                        Q[i] <= SA_Q;
            end
        end
    end

    assign HDR_N  = ~hdr_on;
    assign EN     = en_r;
    // strb changes on the falling edge only, so the gated strobe cannot glitch. The gated
    // clock feeds the AND, and strb's flop sits one gate further down the same tree, so strb
    // changes after gclk has fallen at the AND: on CLK the AND sat on a tree of its own, and
    // strb could change before CLK fell there.
    assign SA_CLK = gclk & strb;

endmodule
