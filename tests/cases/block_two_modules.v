// Two modules in one file: the census reads one structural module only.
module a (input wire x, output wire y);
    sehlat_1 l0 (.D(x), .GATE(x), .Q(y));
endmodule
module b (input wire x, output wire y);
    sehlat_1 l0 (.D(x), .GATE(x), .Q(y));
endmodule
