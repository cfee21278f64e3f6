# Logical-effort test case: a gate whose logical effort is zero
typ_3p30V_25C {
    ebtaper {
        gates {
            inv {A {g 1.0 p 1.5}}
            nand2 {A {g 0 p 2.5}}
        }
    }
}
