# Logical-effort test case: gate data of one corner without tau
typ_3p30V_25C {
    ebtaper {
        gates {
            inv {A {g 1.0 p 1.5}}
        }
    }
}
