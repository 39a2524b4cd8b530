// Small ALU for the mapping check

module small_alu (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    output [3:0] y,
    output       cout,
    output       equal,
    output       less
);
    wire [3:0] sum;

    // add with carry in and out
    assign {cout, sum} = a + b + cin;

    // select the sum, or a rotated left by one and XORed with b
    assign y = sel ? {a[2:0], a[3]} ^ b : sum;

    // compare a with b
    assign equal = a == b;
    assign less = a < b;
endmodule
