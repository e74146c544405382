module alduo__buf_8 (
`ifdef USE_POWER_PINS
    X, A, VGND, VNB, VPB, VPWR
`else
    X, A
`endif
);
    output X;
    input A;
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
    assign X = A;
endmodule
