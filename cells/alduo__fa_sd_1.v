module alduo__fa_sd_1 (
`ifdef USE_POWER_PINS
    CO, CO_N, S, S_N, A, B, CI, VGND, VNB, VPB, VPWR
`else
    CO, CO_N, S, S_N, A, B, CI
`endif
);
    output CO;
    output CO_N;
    output S;
    output S_N;
    input A;
    input B;
    input CI;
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
    assign S = A ^ B ^ CI;
    assign S_N = ~(A ^ B ^ CI);
    assign CO = (A & B) | (A & CI) | (B & CI);
    assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule
