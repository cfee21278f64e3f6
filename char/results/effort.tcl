# Fan-out study figures (tau, fo4 in ps, loads in pF), written by
# char/effort.tcl through make sizes; do not edit
typ_3p30V_25C {
    ebtaper {
        process tt
        vdd 3.3
        temp 25
        tau 20.53
        p_inv 1.554
        fo4 114.1
        fo4_rise 113.4
        fo4_fall 114.8
        residual_pct 0.58
        gates {
            inv {A {g 1 p 1.554}}
            nand2 {A {g 1.181 p 1.935} B {g 1.18 p 2.26}}
            nor2 {A {g 1.375 p 2.964} B {g 1.407 p 2.142}}
        }
    }
    kit {
        process tt
        vdd 1.2
        temp 25
        tau 7.201
        p_inv 3.039
        fo4 50.71
        fo4_rise 52.4
        fo4_fall 49.02
        residual_pct 0.43
        gates {
            inv {A {g 1 p 3.039}}
            nand2 {A {g 1.373 p 4.213} B {g 1.343 p 4.916}}
            nor2 {A {g 1.626 p 5.589} B {g 1.687 p 4.44}}
        }
    }
    loads {pgate_pf 0.4224 ngate_pf 0.1475}
}
slow_3p00V_25C {
    ebtaper {
        process ss
        vdd 3.0
        temp 25
        tau 25.03
        p_inv 1.585
        fo4 140
        fo4_rise 142.7
        fo4_fall 137.4
        residual_pct 0.65
        gates {
            inv {A {g 1 p 1.585}}
            nand2 {A {g 1.169 p 2.006} B {g 1.171 p 2.331}}
            nor2 {A {g 1.386 p 3.111} B {g 1.43 p 2.29}}
        }
    }
    kit {
        process ss
        vdd 1.08
        temp 25
        tau 10.1
        p_inv 2.993
        fo4 70.64
        fo4_rise 73.11
        fo4_fall 68.18
        residual_pct 0.66
        gates {
            inv {A {g 1 p 2.993}}
            nand2 {A {g 1.385 p 4.671} B {g 1.367 p 5.527}}
            nor2 {A {g 1.686 p 6.435} B {g 1.712 p 5.2}}
        }
    }
    loads {pgate_pf 0.3985 ngate_pf 0.1387}
}
