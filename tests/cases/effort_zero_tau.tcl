# Logical-effort test case: gate data of one corner with a tau of zero
typ_3p30V_25C {
    ebtaper {
        tau 0
        gates {
            inv {A {g 1.0 p 1.5}}
        }
    }
}
