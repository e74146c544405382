module alduo__cplxor2_dd_1 (
`ifdef USE_POWER_PINS
    X, X_N, A, A_N, B, B_N, VGND, VNB, VPB, VPWR
`else
    X, X_N, A, A_N, B, B_N
`endif
);
    output X;
    output X_N;
    input A;
    input A_N;
    input B;
    input B_N;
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
    wire legal = (A ^ A_N) && (B ^ B_N);
    assign X = (legal === 1'b1) ? (A ^ B) : 1'bx;
    assign X_N = (legal === 1'b1) ? (~(A ^ B)) : 1'bx;
endmodule
