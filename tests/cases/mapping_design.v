module mapping_design (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire       sel,
    output wire [3:0] y,
    output wire       parity,
    output wire       term
);

    wire [3:0] mixed = a ^ b;
    wire [3:0] masked = a & c;

    assign y = sel ? mixed : masked;
    assign parity = ^{a, b, c};
    assign term = (a[0] & b[0]) | (a[1] & c[1]) | (b[2] & c[3]) | (sel & b[3]);

endmodule
