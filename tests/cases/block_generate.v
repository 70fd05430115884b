// A generate loop: its instances cannot be counted from the text.
module g (input wire x, output wire [7:0] y);
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            sehlat_1 l (.D(x), .GATE(x), .Q(y[i]));
        end
    endgenerate
endmodule
