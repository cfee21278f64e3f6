# Slice sizing test case: study figures of one corner without the taper drives
typ_3p30V_25C {
    ebtaper {
        tau 30.42
        cin_ff 5.01
        gates {
            inv {A {g 1 p 0.7204 cin 1}}
            nand2 {A {g 1.152 p 0.9724 cin 1.142} B {g 1.101 p 1.238 cin 1.116}}
            nor2 {A {g 1.262 p 1.67 cin 1.191} B {g 1.316 p 1.118 cin 1.227}}
        }
    }
}
