// Two-level dual-rail carry-save adder of the central cells, the first proof block.

// sum + 2 carry + 16 co = a + b + c + ci + 15 k, and p = co ^ carry[3]
module alduo_csa4 (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] c,
    input  [3:0] c_n,
    input        ci,
    input        ci_n,
    input        k,         // added in every column of the first level
    output [3:0] sum,
    output [3:0] sum_n,
    output [3:0] carry,
    output [3:0] carry_n,
    output       co,
    output       co_n,
    output       p,
    output       p_n
);
    wire       k_row;
    wire [3:0] s1, s1_n;
    wire [2:0] c1, c1_n;

    // SHARED INPUT
    alduo__buf_8 k_buffer (.A(k), .X(k_row));

    // FIRST LEVEL
    alduo__fa_sd_1 first0 (.A(a[0]), .B(b[0]), .CI(k_row), .S(s1[0]), .S_N(s1_n[0]), .CO(c1[0]), .CO_N(c1_n[0]));
    alduo__fa_sd_1 first1 (.A(a[1]), .B(b[1]), .CI(k_row), .S(s1[1]), .S_N(s1_n[1]), .CO(c1[1]), .CO_N(c1_n[1]));
    alduo__fa_sd_1 first2 (.A(a[2]), .B(b[2]), .CI(k_row), .S(s1[2]), .S_N(s1_n[2]), .CO(c1[2]), .CO_N(c1_n[2]));
    alduo__fa_sd_1 first3 (.A(a[3]), .B(b[3]), .CI(k_row), .S(s1[3]), .S_N(s1_n[3]), .CO(co), .CO_N(co_n));

    // SECOND LEVEL
    alduo__fa_dd_1 second0 (.A(s1[0]), .A_N(s1_n[0]), .B(c[0]), .B_N(c_n[0]), .CI(ci), .CI_N(ci_n),
                            .S(sum[0]), .S_N(sum_n[0]), .CO(carry[0]), .CO_N(carry_n[0]));
    alduo__fa_dd_1 second1 (.A(s1[1]), .A_N(s1_n[1]), .B(c[1]), .B_N(c_n[1]), .CI(c1[0]), .CI_N(c1_n[0]),
                            .S(sum[1]), .S_N(sum_n[1]), .CO(carry[1]), .CO_N(carry_n[1]));
    alduo__fa_dd_1 second2 (.A(s1[2]), .A_N(s1_n[2]), .B(c[2]), .B_N(c_n[2]), .CI(c1[1]), .CI_N(c1_n[1]),
                            .S(sum[2]), .S_N(sum_n[2]), .CO(carry[2]), .CO_N(carry_n[2]));
    alduo__fa_dd_1 second3 (.A(s1[3]), .A_N(s1_n[3]), .B(c[3]), .B_N(c_n[3]), .CI(c1[2]), .CI_N(c1_n[2]),
                            .S(sum[3]), .S_N(sum_n[3]), .CO(carry[3]), .CO_N(carry_n[3]));

    // PARITY
    alduo__cplxor2_dd_1 parity (.A(carry[3]), .A_N(carry_n[3]), .B(co), .B_N(co_n), .X(p), .X_N(p_n));
endmodule
