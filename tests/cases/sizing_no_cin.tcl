# Slice sizing test case: study figures of one corner without the input
# capacitance of the gates
typ_3p30V_25C {
    ebtaper {
        tau 30.42
        cin_ff 5.01
        gates {
            inv {A {g 1 p 0.7204}}
            nand2 {A {g 1.152 p 0.9724} B {g 1.101 p 1.238}}
            nor2 {A {g 1.262 p 1.67} B {g 1.316 p 1.118}}
        }
        drives {
            inv_2 {cin 1.885 g 0.9478 p 0.5519}
            inv_4 {cin 3.724 g 0.9342 p 0.5463}
            inv_8 {cin 7.4 g 0.9273 p 0.5439}
        }
    }
}
