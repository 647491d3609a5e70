// One timed path through all seven cells of sky130_fd_sc_hd, from in to out.
// Side inputs are ports named after the pin they feed. Supplies stay in the cell netlists.
module chain (
    input  in,
    input  nand2_B,
    input  nor3_B,
    input  nor3_C,
    input  a21oi_A1,
    input  a21oi_A2,
    input  mux2_A1,
    input  mux2_S,
    input  xor2_B,
    output out
);
    wire inv_1_Y;
    wire inv_8_Y;
    wire nand2_Y;
    wire nor3_Y;
    wire a21oi_Y;
    wire mux2_X;

    sky130_fd_sc_hd__inv_1 inv_1 (
        .A(in),
        .Y(inv_1_Y)
    );
    sky130_fd_sc_hd__inv_8 inv_8 (
        .A(inv_1_Y),
        .Y(inv_8_Y)
    );
    sky130_fd_sc_hd__nand2_1 nand2 (
        .A(inv_8_Y),
        .B(nand2_B),
        .Y(nand2_Y)
    );
    sky130_fd_sc_hd__nor3_1 nor3 (
        .A(nand2_Y),
        .B(nor3_B),
        .C(nor3_C),
        .Y(nor3_Y)
    );
    sky130_fd_sc_hd__a21oi_1 a21oi (
        .A1(a21oi_A1),
        .A2(a21oi_A2),
        .B1(nor3_Y),
        .Y(a21oi_Y)
    );
    sky130_fd_sc_hd__mux2_1 mux2 (
        .A0(a21oi_Y),
        .A1(mux2_A1),
        .S(mux2_S),
        .X(mux2_X)
    );
    sky130_fd_sc_hd__xor2_1 xor2 (
        .A(mux2_X),
        .B(xor2_B),
        .X(out)
    );
endmodule
