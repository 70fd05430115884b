// ------------------------------------------------------------------------
// sehblock.v  Routed test block of the sehcells library
// ------------------------------------------------------------------------
// Structural Verilog: every row cell of the library placed among kit
// cells of sg13g2_stdcell, so that the double-height rows, the rails and
// the LEF are proven in OpenROAD.  tests/test_block.py fails when a cell
// of the sign-off configuration's library.cells is missing here, or
// appears fewer than eight times.
//
// Eight stages of a shift register, each a pair of sehlat_1: a master
// open while CK is low and a slave open while CK is high, so that a pair
// acts as a flip-flop on the rising edge.  Kit XOR gates feed the first
// stage from the input and two taps, which makes a scrambler, and a kit
// XOR tree gives the parity of the eight stages.
module sehblock (
    input  wire CK,
    input  wire DIN,
    output wire DOUT,
    output wire PARITY
);
    wire       ckn;
    wire [7:0] m;      // master outputs
    wire [7:0] s;      // slave outputs, the stages
    wire [7:0] d;      // data of each stage
    wire       fb;
    wire [5:0] p;

    sg13g2_inv_2 ck_inv (.A(CK), .Y(ckn));

    // Feedback of taps 7 and 5 into the first stage.
    sg13g2_xor2_1 fb_xor (.A(s[7]), .B(s[5]), .X(fb));
    sg13g2_xor2_1 in_xor (.A(DIN), .B(fb), .X(d[0]));

    // Stage 0
    sehlat_1 master0 (.D(d[0]), .GATE(ckn), .Q(m[0]));
    sehlat_1 slave0  (.D(m[0]), .GATE(CK),  .Q(s[0]));

    // Stage 1
    sg13g2_buf_1 link1 (.A(s[0]), .X(d[1]));
    sehlat_1 master1 (.D(d[1]), .GATE(ckn), .Q(m[1]));
    sehlat_1 slave1  (.D(m[1]), .GATE(CK),  .Q(s[1]));

    // Stage 2
    sg13g2_buf_1 link2 (.A(s[1]), .X(d[2]));
    sehlat_1 master2 (.D(d[2]), .GATE(ckn), .Q(m[2]));
    sehlat_1 slave2  (.D(m[2]), .GATE(CK),  .Q(s[2]));

    // Stage 3
    sg13g2_buf_1 link3 (.A(s[2]), .X(d[3]));
    sehlat_1 master3 (.D(d[3]), .GATE(ckn), .Q(m[3]));
    sehlat_1 slave3  (.D(m[3]), .GATE(CK),  .Q(s[3]));

    // Stage 4
    sg13g2_buf_1 link4 (.A(s[3]), .X(d[4]));
    sehlat_1 master4 (.D(d[4]), .GATE(ckn), .Q(m[4]));
    sehlat_1 slave4  (.D(m[4]), .GATE(CK),  .Q(s[4]));

    // Stage 5
    sg13g2_buf_1 link5 (.A(s[4]), .X(d[5]));
    sehlat_1 master5 (.D(d[5]), .GATE(ckn), .Q(m[5]));
    sehlat_1 slave5  (.D(m[5]), .GATE(CK),  .Q(s[5]));

    // Stage 6
    sg13g2_buf_1 link6 (.A(s[5]), .X(d[6]));
    sehlat_1 master6 (.D(d[6]), .GATE(ckn), .Q(m[6]));
    sehlat_1 slave6  (.D(m[6]), .GATE(CK),  .Q(s[6]));

    // Stage 7
    sg13g2_buf_1 link7 (.A(s[6]), .X(d[7]));
    sehlat_1 master7 (.D(d[7]), .GATE(ckn), .Q(m[7]));
    sehlat_1 slave7  (.D(m[7]), .GATE(CK),  .Q(s[7]));

    // Parity of the eight stages.
    sg13g2_xor2_1 par0 (.A(s[0]), .B(s[1]), .X(p[0]));
    sg13g2_xor2_1 par1 (.A(s[2]), .B(s[3]), .X(p[1]));
    sg13g2_xor2_1 par2 (.A(s[4]), .B(s[5]), .X(p[2]));
    sg13g2_xor2_1 par3 (.A(s[6]), .B(s[7]), .X(p[3]));
    sg13g2_xor2_1 par4 (.A(p[0]), .B(p[1]), .X(p[4]));
    sg13g2_xor2_1 par5 (.A(p[2]), .B(p[3]), .X(p[5]));
    sg13g2_xor2_1 par6 (.A(p[4]), .B(p[5]), .X(PARITY));

    sg13g2_buf_2 out_buf (.A(s[7]), .X(DOUT));
endmodule
