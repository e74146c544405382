module alduo__fa_dd_1 (
`ifdef USE_POWER_PINS
    CO, CO_N, S, S_N, A, A_N, B, B_N, CI, CI_N, VGND, VNB, VPB, VPWR
`else
    CO, CO_N, S, S_N, A, A_N, B, B_N, CI, CI_N
`endif
);
    output CO;
    output CO_N;
    output S;
    output S_N;
    input A;
    input A_N;
    input B;
    input B_N;
    input CI;
    input CI_N;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    wire legal = (A ^ A_N) && (B ^ B_N) && (CI ^ CI_N);
    assign S = (legal === 1'b1) ? (A ^ B ^ CI) : 1'bx;
    assign S_N = (legal === 1'b1) ? (~(A ^ B ^ CI)) : 1'bx;
    assign CO = (legal === 1'b1) ? ((A & B) | (A & CI) | (B & CI)) : 1'bx;
    assign CO_N = (legal === 1'b1) ? (~((A & B) | (A & CI) | (B & CI))) : 1'bx;
endmodule
