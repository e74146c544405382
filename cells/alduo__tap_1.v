module alduo__tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`else
    
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
