# Logical-effort test case: gate data in the fan-out study's format, with round
# figures chosen for hand arithmetic
typ_3p30V_25C {
    ebtaper {
        tau 20.0 p_inv 1.5 fo4 110.0
        gates {
            inv {A {g 1.0 p 1.5}}
            nand2 {A {g 1.2 p 2.5} B {g 1.5 p 3.0}}
            nor2 {A {g 2.0 p 3.5} B {g 1.8 p 3.0}}
        }
    }
}
slow_3p00V_25C {
    ebtaper {
        tau 26.0 p_inv 1.6 fo4 146.0
        gates {
            inv {A {g 1.0 p 1.6}}
            nand2 {A {g 1.25 p 2.6} B {g 1.5 p 3.1}}
        }
    }
}
