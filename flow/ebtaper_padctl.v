// Pad-enable register at 3.3 V with the bank of two slices: while gate is
// high, oe[k] follows the decode of en and the pad address a (high while en
// is high and a equals k), and while gate is low it holds; reset_b low
// clears both.  The bank's slice k stores oe[k] while gate is high and
// drives pgate[k] and ngate[k] from d[k] while its stored enable is high,
// and turns both drivers off while it is low.  drive is oe[0] through a
// taper of X2, X4 and X8 stages, and oe_n[0] and oe_n[1] are oe[0] and
// oe[1] inverted by a NAND2 and a NOR2 whose other input is tied.  Two
// status outputs decode the stored enables: both_n is low while en is high
// and both pads are enabled, and idle is high while neither pad 1 nor, with
// en high, pad 0 is enabled.
// Structural, on the Ebtaper row cells and the hard block ebtaper_bank2.
module ebtaper_padctl (
    input        a,
    input        en,
    input        gate,
    input        reset_b,
    input  [1:0] d,
    output [1:0] oe,
    output       drive,
    output [1:0] oe_n,
    output       both_n,
    output       idle,
    output [1:0] pgate,
    output [1:0] ngate
);
    wire a_n, en_n;
    wire [1:0] hit;
    wire taper1, taper2, one, zero;
    wire gate_n, bank_gate, reset_n, bank_reset_b;
    wire en_b;

    ebtaper_inv_1 u_a (.A(a), .Y(a_n));
    ebtaper_inv_1 u_en (.A(en), .Y(en_n));

    // hit[k] is high when en is high and the address is k
    ebtaper_nor2_1 u_hit0 (.A(a), .B(en_n), .Y(hit[0]));
    ebtaper_nor2_1 u_hit1 (.A(a_n), .B(en_n), .Y(hit[1]));

    ebtaper_dlhrq_1 u_oe0 (.D(hit[0]), .GATE(gate), .RESET_B(reset_b), .Q(oe[0]));
    ebtaper_dlhrq_1 u_oe1 (.D(hit[1]), .GATE(gate), .RESET_B(reset_b), .Q(oe[1]));

    // the bank's enable and clear, buffered from the ports by two inverters
    ebtaper_inv_1 u_gate_n (.A(gate), .Y(gate_n));
    ebtaper_inv_2 u_gate_drv (.A(gate_n), .Y(bank_gate));
    ebtaper_inv_1 u_reset_n (.A(reset_b), .Y(reset_n));
    ebtaper_inv_2 u_reset_drv (.A(reset_n), .Y(bank_reset_b));

    // the bank: slice k under pad k
    ebtaper_bank2 u_bank (
        .D(d), .OE(oe),
        .GATE({bank_gate, bank_gate}),
        .RESET_B({bank_reset_b, bank_reset_b}),
        .PGATE(pgate), .NGATE(ngate)
    );

    // taper, inverting three times
    ebtaper_inv_2 u_taper1 (.A(oe[0]), .Y(taper1));
    ebtaper_inv_4 u_taper2 (.A(taper1), .Y(taper2));
    ebtaper_inv_8 u_taper3 (.A(taper2), .Y(drive));

    // gates with one input tied
    ebtaper_tiehi u_one (.Y(one));
    ebtaper_tielo u_zero (.Y(zero));
    ebtaper_nand2_1 u_oe0_n (.A(oe[0]), .B(one), .Y(oe_n[0]));
    ebtaper_nor2_1 u_oe1_n (.A(oe[1]), .B(zero), .Y(oe_n[1]));

    // status of the stored enables, en through a buffer
    ebtaper_buf_1 u_en_b (.A(en), .X(en_b));
    ebtaper_nand3_1 u_both_n (.A(oe[0]), .B(oe[1]), .C(en_b), .Y(both_n));
    ebtaper_a21oi_1 u_idle (.A1(oe[0]), .A2(en_b), .B1(oe[1]), .Y(idle));
endmodule
