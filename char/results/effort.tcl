# Fan-out study figures (tau, fo4 in ps, cin_ff in fF, cin in units of
# ebtaper_inv_1's, loads in pF), written by char/effort.tcl through make sizes;
# do not edit
typ_3p30V_25C {
    ebtaper {
        process tt
        vdd 3.3
        temp 25
        tau 30.42
        p_inv 0.7204
        fo4 143.6
        fo4_rise 144.8
        fo4_fall 142.5
        residual_pct 0.17
        cin_ff 5.01
        gates {
            inv {A {g 1 p 0.7204 cin 1}}
            nand2 {A {g 1.152 p 0.9724 cin 1.142} B {g 1.101 p 1.238 cin 1.116}}
            nor2 {A {g 1.262 p 1.67 cin 1.191} B {g 1.316 p 1.118 cin 1.227}}
            nand3 {A {g 1.2 p 1.188 cin 1.519} B {g 1.141 p 1.539 cin 1.446} C {g 1.096 p 1.778 cin 1.41}}
            a21oi {A1 {g 1.571 p 2.01 cin 2.68} A2 {g 1.309 p 2.223 cin 2.263} B1 {g 1.38 p 1.168 cin 2.325}}
        }
        drives {
            inv_2 {cin 1.886 cin_ff 9.446 g 0.9478 p 0.5519}
            inv_4 {cin 3.724 cin_ff 18.65 g 0.9342 p 0.5463}
            inv_8 {cin 7.4 cin_ff 37.07 g 0.9273 p 0.5439}
        }
    }
    kit {
        process tt
        vdd 1.2
        temp 25
        tau 14.38
        p_inv 0.8602
        fo4 69.96
        fo4_rise 69.98
        fo4_fall 69.94
        residual_pct 0.30
        gates {
            inv {A {g 1 p 0.8602}}
            nand2 {A {g 1.285 p 1.49} B {g 1.294 p 1.88}}
            nor2 {A {g 1.5 p 2.085} B {g 1.488 p 1.638}}
            nand3 {A {g 1.572 p 2.27} B {g 1.586 p 2.853} C {g 1.573 p 3.214}}
            a21oi {A1 {g 1.73 p 2.83} A2 {g 1.739 p 3.434} B1 {g 1.244 p 1.355}}
        }
    }
    loads {pgate_pf 0.4224 ngate_pf 0.1475}
}
slow_3p00V_25C {
    ebtaper {
        process ss
        vdd 3.0
        temp 25
        tau 37.69
        p_inv 0.7412
        fo4 178.7
        fo4_rise 181.2
        fo4_fall 176.2
        residual_pct 0.11
        cin_ff 4.792
        gates {
            inv {A {g 1 p 0.7412 cin 1}}
            nand2 {A {g 1.14 p 0.9865 cin 1.14} B {g 1.088 p 1.26 cin 1.112}}
            nor2 {A {g 1.268 p 1.71 cin 1.184} B {g 1.334 p 1.165 cin 1.223}}
            nand3 {A {g 1.169 p 1.205 cin 1.508} B {g 1.109 p 1.556 cin 1.429} C {g 1.064 p 1.808 cin 1.392}}
            a21oi {A1 {g 1.574 p 2.054 cin 2.677} A2 {g 1.307 p 2.272 cin 2.24} B1 {g 1.392 p 1.217 cin 2.332}}
        }
        drives {
            inv_2 {cin 1.88 cin_ff 9.011 g 0.9455 p 0.5589}
            inv_4 {cin 3.711 cin_ff 17.78 g 0.9312 p 0.5534}
            inv_8 {cin 7.373 cin_ff 35.33 g 0.9241 p 0.5504}
        }
    }
    kit {
        process ss
        vdd 1.08
        temp 25
        tau 22.7
        p_inv 0.8659
        fo4 110.7
        fo4_rise 110.9
        fo4_fall 110.6
        residual_pct 0.57
        gates {
            inv {A {g 1 p 0.8659}}
            nand2 {A {g 1.282 p 1.544} B {g 1.297 p 1.911}}
            nor2 {A {g 1.512 p 2.115} B {g 1.51 p 1.722}}
            nand3 {A {g 1.575 p 2.391} B {g 1.594 p 2.943} C {g 1.587 p 3.297}}
            a21oi {A1 {g 1.733 p 2.842} A2 {g 1.765 p 3.425} B1 {g 1.253 p 1.411}}
        }
    }
    loads {pgate_pf 0.3985 ngate_pf 0.1387}
}
