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
//
// Eight sedff_t1_1 capture the stages and form a scan chain, SCO_PDH and
// SCO_NDH into the next cell's SCI_PDH and SCI_NDH.  A kit inverter makes
// SEB from SE, and a second XOR tree gives the parity of their Q.
module sehblock (
    input  wire CK,
    input  wire DIN,
    input  wire SE,
    input  wire CNF,
    input  wire SCAN_IN,
    output wire DOUT,
    output wire PARITY,
    output wire SCAN_OUT,
    output wire CAPTURE_PARITY
);
    wire       ckn;
    wire [7:0] m;      // master outputs
    wire [7:0] s;      // slave outputs, the stages
    wire [7:0] d;      // data of each stage
    wire       fb;
    wire [5:0] p;
    wire       seb;
    wire [7:0] f;      // Q of the scan flip-flops
    wire [8:0] sp;     // scan chain, PDH side
    wire [8:0] sn;     // scan chain, NDH side
    wire [6:0] c;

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

    // Scan flip-flops on the stages
    sg13g2_inv_1 se_inv (.A(SE), .Y(seb));
    assign sp[0] = SCAN_IN;
    assign sn[0] = SCAN_IN;

    sedff_t1_1 scan0 (.CK(CK), .D(s[0]), .SE(SE), .SEB(seb), .SCI_PDH(sp[0]), .SCI_NDH(sn[0]), .CNF(CNF),
                      .Q(f[0]), .SCO_PDH(sp[1]), .SCO_NDH(sn[1]));
    sedff_t1_1 scan1 (.CK(CK), .D(s[1]), .SE(SE), .SEB(seb), .SCI_PDH(sp[1]), .SCI_NDH(sn[1]), .CNF(CNF),
                      .Q(f[1]), .SCO_PDH(sp[2]), .SCO_NDH(sn[2]));
    sedff_t1_1 scan2 (.CK(CK), .D(s[2]), .SE(SE), .SEB(seb), .SCI_PDH(sp[2]), .SCI_NDH(sn[2]), .CNF(CNF),
                      .Q(f[2]), .SCO_PDH(sp[3]), .SCO_NDH(sn[3]));
    sedff_t1_1 scan3 (.CK(CK), .D(s[3]), .SE(SE), .SEB(seb), .SCI_PDH(sp[3]), .SCI_NDH(sn[3]), .CNF(CNF),
                      .Q(f[3]), .SCO_PDH(sp[4]), .SCO_NDH(sn[4]));
    sedff_t1_1 scan4 (.CK(CK), .D(s[4]), .SE(SE), .SEB(seb), .SCI_PDH(sp[4]), .SCI_NDH(sn[4]), .CNF(CNF),
                      .Q(f[4]), .SCO_PDH(sp[5]), .SCO_NDH(sn[5]));
    sedff_t1_1 scan5 (.CK(CK), .D(s[5]), .SE(SE), .SEB(seb), .SCI_PDH(sp[5]), .SCI_NDH(sn[5]), .CNF(CNF),
                      .Q(f[5]), .SCO_PDH(sp[6]), .SCO_NDH(sn[6]));
    sedff_t1_1 scan6 (.CK(CK), .D(s[6]), .SE(SE), .SEB(seb), .SCI_PDH(sp[6]), .SCI_NDH(sn[6]), .CNF(CNF),
                      .Q(f[6]), .SCO_PDH(sp[7]), .SCO_NDH(sn[7]));
    sedff_t1_1 scan7 (.CK(CK), .D(s[7]), .SE(SE), .SEB(seb), .SCI_PDH(sp[7]), .SCI_NDH(sn[7]), .CNF(CNF),
                      .Q(f[7]), .SCO_PDH(sp[8]), .SCO_NDH(sn[8]));

    sg13g2_buf_2 scan_buf (.A(sp[8]), .X(SCAN_OUT));

    // Parity of the scan flip-flops
    sg13g2_xor2_1 cap0 (.A(f[0]), .B(f[1]), .X(c[0]));
    sg13g2_xor2_1 cap1 (.A(f[2]), .B(f[3]), .X(c[1]));
    sg13g2_xor2_1 cap2 (.A(f[4]), .B(f[5]), .X(c[2]));
    sg13g2_xor2_1 cap3 (.A(f[6]), .B(f[7]), .X(c[3]));
    sg13g2_xor2_1 cap4 (.A(c[0]), .B(c[1]), .X(c[4]));
    sg13g2_xor2_1 cap5 (.A(c[2]), .B(c[3]), .X(c[5]));
    sg13g2_xor2_1 cap6 (.A(c[4]), .B(c[5]), .X(CAPTURE_PARITY));
endmodule
