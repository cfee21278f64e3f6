// Pad-enable register at 3.3 V with the bank of four slices: while gate is
// high, oe[k] follows the decode of en and the pad address a (high while en
// is high and a equals k), and while gate is low it holds; reset_b low
// clears every oe[k].  The bank's slice k stores oe[k] while gate is high
// and drives pgate[k] and ngate[k] from d[k] while its stored enable is
// high, and turns both drivers off while it is low.  drive is oe[0] through
// a taper of X2, X4 and X8 stages, and oe_n[1] and oe_n[2] are oe[1] and
// oe[2] inverted by a NAND2 and a NOR2 whose other input is tied.
// Structural, on the Ebtaper row cells and the hard block ebtaper_bank4.
module ebtaper_padctl (
    input  [1:0] a,
    input        en,
    input        gate,
    input        reset_b,
    input  [3:0] d,
    output [3:0] oe,
    output       drive,
    output [2:1] oe_n,
    output [3:0] pgate,
    output [3:0] ngate
);
    wire a0_n, a1_n, en_n;
    wire [3:0] miss;
    wire [3:0] hit;
    wire taper1, taper2, one, zero;
    wire gate_n, bank_gate, reset_n, bank_reset_b;

    ebtaper_inv_1 u_a0 (.A(a[0]), .Y(a0_n));
    ebtaper_inv_1 u_a1 (.A(a[1]), .Y(a1_n));
    ebtaper_inv_1 u_en (.A(en), .Y(en_n));

    // miss[k] is low when the address is k
    ebtaper_nand2_1 u_miss0 (.A(a1_n), .B(a0_n), .Y(miss[0]));
    ebtaper_nand2_1 u_miss1 (.A(a1_n), .B(a[0]), .Y(miss[1]));
    ebtaper_nand2_1 u_miss2 (.A(a[1]), .B(a0_n), .Y(miss[2]));
    ebtaper_nand2_1 u_miss3 (.A(a[1]), .B(a[0]), .Y(miss[3]));

    ebtaper_nor2_1 u_hit0 (.A(miss[0]), .B(en_n), .Y(hit[0]));
    ebtaper_nor2_1 u_hit1 (.A(miss[1]), .B(en_n), .Y(hit[1]));
    ebtaper_nor2_1 u_hit2 (.A(miss[2]), .B(en_n), .Y(hit[2]));
    ebtaper_nor2_1 u_hit3 (.A(miss[3]), .B(en_n), .Y(hit[3]));

    ebtaper_dlhrq_1 u_oe0 (.D(hit[0]), .GATE(gate), .RESET_B(reset_b), .Q(oe[0]));
    ebtaper_dlhrq_1 u_oe1 (.D(hit[1]), .GATE(gate), .RESET_B(reset_b), .Q(oe[1]));
    ebtaper_dlhrq_1 u_oe2 (.D(hit[2]), .GATE(gate), .RESET_B(reset_b), .Q(oe[2]));
    ebtaper_dlhrq_1 u_oe3 (.D(hit[3]), .GATE(gate), .RESET_B(reset_b), .Q(oe[3]));

    // the bank's enable and clear, buffered from the ports by two inverters
    ebtaper_inv_1 u_gate_n (.A(gate), .Y(gate_n));
    ebtaper_inv_2 u_gate_drv (.A(gate_n), .Y(bank_gate));
    ebtaper_inv_1 u_reset_n (.A(reset_b), .Y(reset_n));
    ebtaper_inv_2 u_reset_drv (.A(reset_n), .Y(bank_reset_b));

    // the bank: slice k under pad k
    ebtaper_bank4 u_bank (
        .D(d), .OE(oe),
        .GATE({bank_gate, bank_gate, bank_gate, bank_gate}),
        .RESET_B({bank_reset_b, bank_reset_b, bank_reset_b, bank_reset_b}),
        .PGATE(pgate), .NGATE(ngate)
    );

    // taper, inverting three times
    ebtaper_inv_2 u_taper1 (.A(oe[0]), .Y(taper1));
    ebtaper_inv_4 u_taper2 (.A(taper1), .Y(taper2));
    ebtaper_inv_8 u_taper3 (.A(taper2), .Y(drive));

    // gates with one input tied
    ebtaper_tiehi u_one (.Y(one));
    ebtaper_tielo u_zero (.Y(zero));
    ebtaper_nand2_1 u_oe1_n (.A(oe[1]), .B(one), .Y(oe_n[1]));
    ebtaper_nor2_1 u_oe2_n (.A(oe[2]), .B(zero), .Y(oe_n[2]));
endmodule
