# Logical-effort test case: a data file whose braces do not close
typ_3p30V_25C {
    ebtaper {gates {inv {A {g 1.0 p 1.5}}
