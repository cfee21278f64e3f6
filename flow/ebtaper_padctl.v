// Pad-enable decoder at 3.3 V: oe[k] is high while en is high and the pad
// address a equals k.  Structural, on the Ebtaper row cells.
module ebtaper_padctl (
    input  [1:0] a,
    input        en,
    output [3:0] oe
);
    wire a0_n, a1_n, en_n;
    wire [3:0] miss;

    ebtaper_inv_1 u_a0 (.A(a[0]), .Y(a0_n));
    ebtaper_inv_1 u_a1 (.A(a[1]), .Y(a1_n));
    ebtaper_inv_1 u_en (.A(en), .Y(en_n));

    // miss[k] is low when the address is k
    ebtaper_nand2_1 u_miss0 (.A(a1_n), .B(a0_n), .Y(miss[0]));
    ebtaper_nand2_1 u_miss1 (.A(a1_n), .B(a[0]), .Y(miss[1]));
    ebtaper_nand2_1 u_miss2 (.A(a[1]), .B(a0_n), .Y(miss[2]));
    ebtaper_nand2_1 u_miss3 (.A(a[1]), .B(a[0]), .Y(miss[3]));

    ebtaper_nor2_1 u_oe0 (.A(miss[0]), .B(en_n), .Y(oe[0]));
    ebtaper_nor2_1 u_oe1 (.A(miss[1]), .B(en_n), .Y(oe[1]));
    ebtaper_nor2_1 u_oe2 (.A(miss[2]), .B(en_n), .Y(oe[2]));
    ebtaper_nor2_1 u_oe3 (.A(miss[3]), .B(en_n), .Y(oe[3]));
endmodule
