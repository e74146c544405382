// Every input vector of alduo_csa4 against the Python sums in the table that alduo.block.csa4 writes.
`timescale 1ns/1ps

module tb;
    parameter VECTORS = 16384;
    parameter SETTLE_NS = 10;         // the longest path of the timed models is under 2 ns

    reg  [38:0] table_rows [0:VECTORS-1];     // inputs, then the expected outputs
    reg  [18:0] inputs;
    reg  [19:0] expected;
    wire [19:0] outputs;
    reg  [1023:0] path;
    integer i, mismatches;

    alduo_csa4 dut (
        .a(inputs[18:15]), .b(inputs[14:11]), .c(inputs[10:7]), .c_n(inputs[6:3]),
        .ci(inputs[2]), .ci_n(inputs[1]), .k(inputs[0]),
        .sum(outputs[19:16]), .sum_n(outputs[15:12]), .carry(outputs[11:8]), .carry_n(outputs[7:4]),
        .co(outputs[3]), .co_n(outputs[2]), .p(outputs[1]), .p_n(outputs[0])
    );

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("ERROR no +vectors=FILE");
            $finish;
        end
        $readmemh(path, table_rows);
        mismatches = 0;
        for (i = 0; i < VECTORS; i = i + 1) begin
            {inputs, expected} = table_rows[i];
            #SETTLE_NS;
            if (outputs !== expected) begin
                mismatches = mismatches + 1;
                if (mismatches <= 20)
                    $display("MISMATCH vector=%0d inputs=%h outputs=%h expected=%h", i, inputs, outputs, expected);
            end
        end
        $display("DONE vectors=%0d mismatches=%0d", VECTORS, mismatches);
        $finish;
    end
endmodule
