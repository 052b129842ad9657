// 4-bit ripple-carry adder

module full_adder (
    input  wire a,
    input  wire b,
    input  wire carry_in,
    output wire sum,
    output wire carry_out
);
    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule

module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);
    wire [4:0] carry;

    assign carry[0] = carry_in;
    assign carry_out = carry[4];

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            full_adder bit_adder (
                .a(a[i]),
                .b(b[i]),
                .carry_in(carry[i]),
                .sum(sum[i]),
                .carry_out(carry[i + 1])
            );
        end
    endgenerate
endmodule
