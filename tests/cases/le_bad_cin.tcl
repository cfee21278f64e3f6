# Logical-effort test case: an input capacitance of zero, a drive without p
# and no cin_ff
typ_3p30V_25C {
    ebtaper {
        tau 30.0
        gates {
            inv {A {g 1.0 p 0.7 cin 1}}
            nand2 {A {g 1.2 p 1.0 cin 0}}
        }
        drives {
            inv_2 {cin 1.9 g 0.95}
        }
    }
}
