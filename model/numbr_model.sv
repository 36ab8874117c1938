// Real-number model of Numbr: the sequencer's own RTL around the read path's equations.

`timescale 1ns / 1ps

module numbr_model #(
    // threshold: each from its block alone
    parameter real K      = 4.0,       // mirror ratio OUT:REF
    parameter real R_REF  = 8.0e3,     // reference rppd (ohm), normal mode
    parameter real R_REF_L = 5.33e3,   // R_REF || R_ML, margin-low
    parameter real R_REF_H = 16.0e3,   // R_REF + R_MH, margin-high
    parameter real I_B    = 30.0e-6,   // read bleed, 4 units (A)
    parameter real I_BR   = 7.5e-6,    // replica bleed, 1 unit (A)
    parameter real VOS_M  = 0.0,       // read clamp offset (V)
    parameter real VOS_R  = 0.0,       // replica clamp offset (V)
    parameter real VOS_C  = 0.0,       // comparator offset, SN - PG (V)
    parameter real Z_SN   = 11.7e3,    // impedance of SN (ohm)
    // timing
    parameter real T_WAKE_NS = 207.0,  // bias settle after the header: slowest of settle.sp, 206.2 ns
    parameter real T_ADDR_NS = 48.0,   // address to strobe: 13 ns gap + 35 ns settle
    parameter real T_CMP_NS  = 3.0,    // strobe to SA_Q
    // analog supply current
    parameter real I_LOAD = 273.1e-6,  // header on (A): the load bench's VDD at tt
    parameter real I_PD   = 177.7e-9   // header off (A): the pd bench at ff_hot
) (
    input  logic        CLK,
    input  logic        PD,
    input  real         VREF,
    input  logic [1:0]  MR,
    output logic [63:0] Q,
    output logic        READY
);

    real rpath [0:63];   // fuse + select + mux (ohm), set by the bench

    // sequencer
    logic        hdr_n, en, sa_clk, sa_q, ml, mh;
    logic [15:0] wl;
    logic [3:0]  col;

    numbr_seq u_seq (
        .CLK, .PD, .SA_Q(sa_q), .MR, .HDR_N(hdr_n), .EN(en), .WL(wl), .COL(col),
        .SA_CLK(sa_clk), .Q, .READY, .ML(ml), .MH(mh)
    );

    // threshold
    real r_ref, i_rep, i_sn, i_cmp, r_th;
    assign r_ref = mh ? R_REF_H : (ml ? R_REF_L : R_REF); // reference network of the mode
    assign i_rep = (VREF + VOS_R) / r_ref + I_BR;        // replica: reference plus its bleed
    assign i_sn  = K * i_rep;                            // mirror
    assign i_cmp = VOS_C / Z_SN;                         // comparator offset as a current
    assign r_th  = (VREF + VOS_M) / (i_sn - I_B - i_cmp); // read: path current at SN = PG

    // threshold of a mode (MR code), for benches that set paths before the mode is taken
    function automatic real mode_threshold(input logic [1:0] mode);
        real reference = (mode == 2'b10) ? R_REF_H : ((mode == 2'b01) ? R_REF_L : R_REF);
        return (VREF + VOS_M) / (K * ((VREF + VOS_R) / reference + I_BR) - I_B - VOS_C / Z_SN);
    endfunction

    // supply
    real idda;
    assign idda = hdr_n ? I_PD : I_LOAD;

    // read path state
    real t_on   = -1.0e9;    // header on
    real t_addr = -1.0e9;    // last row or column change
    always @(negedge hdr_n) t_on = $realtime;
    always @(wl or col) t_addr = $realtime;

    function automatic int site(input logic [15:0] w, input logic [3:0] c);
        if ($countones(w) != 1 || $countones(c) != 1) return -1;
        for (int i = 0; i < 64; i++)
            if (w[i / 4] && c[i % 4]) return i;
        return -1;
    endfunction

    // comparator: decides at the strobe, latches until the next
    localparam real T_EPS_NS = 0.001;   // one time step, so a legal edge is not read as early
    int k;
    logic ok, d;
    always @(posedge sa_clk) begin
        k  = site(wl, col);
        ok = !hdr_n && en && k >= 0
             && ($realtime - t_on >= T_WAKE_NS - T_EPS_NS)
             && ($realtime - t_addr >= T_ADDR_NS - T_EPS_NS)
             && VREF > 0.0 && i_sn - I_B - i_cmp > 0.0;
        d    = ok ? (rpath[k] > r_th) : 1'bx;
        sa_q = 1'bx;
        #(T_CMP_NS) if (!hdr_n) sa_q = d;
    end
    always @(posedge hdr_n) sa_q = 1'bx;   // VDDA off

endmodule
