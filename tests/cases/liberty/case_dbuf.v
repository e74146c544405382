module case_dbuf (X, X_N, A, A_N);
    output X;
    output X_N;
    input A;
    input A_N;
    assign X = A;
    assign X_N = A_N;
    specify
        (A => X) = (0.15, 0.17);
        (A_N => X_N) = (0.16, 0.18);
    endspecify
endmodule
