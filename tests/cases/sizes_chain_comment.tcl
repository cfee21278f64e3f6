# Sizes read test case with a comment that names a chain
pgate {
    output PGATE
    load_pf 0.42
    gate nand2
    input A
    stages 3
    effort 84.57
    stage_effort 4.389
    delay_tau 15.58
    ideal {1.142 4.351 19.1}
    cells {{ebtaper_nand2_1 1} {ebtaper_inv_4 1} {ebtaper_inv_8 2}}
    predicted {typ_3p30V_25C {tau 14.78 ps 449.7} slow_3p00V_25C {tau 14.99 ps 565.1}}
}
# the pgate chain is the NAND2 side
ngate {
    output NGATE
    load_pf 0.15
    gate nor2
    input B
    stages 3
    effort 32.11
    stage_effort 3.178
    delay_tau 12.09
    ideal {1.227 2.964 9.42}
    cells {{ebtaper_nor2_1 1} {ebtaper_inv_4 1} {ebtaper_inv_8 1}}
    predicted {typ_3p30V_25C {tau 11.81 ps 359.3} slow_3p00V_25C {tau 12.09 ps 455.7}}
}
