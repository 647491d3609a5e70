// The 2-NAND chain of the reference paper (section 4.2, Figure 7): five 2-input NANDs in series,
// g0 to g4 driving n0 to n4, each side input tied to 1. NAND2 is the kit's nand2_1 cell, which
// the mapping defines.
module nand2_chain (
    input  a,
    output n4
);
    wire n0;
    wire n1;
    wire n2;
    wire n3;

    `NAND2 g0 (
        .A(a),
        .B(1'b1),
        .Y(n0)
    );
    `NAND2 g1 (
        .A(n0),
        .B(1'b1),
        .Y(n1)
    );
    `NAND2 g2 (
        .A(n1),
        .B(1'b1),
        .Y(n2)
    );
    `NAND2 g3 (
        .A(n2),
        .B(1'b1),
        .Y(n3)
    );
    `NAND2 g4 (
        .A(n3),
        .B(1'b1),
        .Y(n4)
    );
endmodule
