// Four-bit magnitude comparator

module comparator (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       less,
    output wire       equal,
    output wire       greater
);
    assign less = a < b;
    assign equal = a == b;
    assign greater = a > b;
endmodule
