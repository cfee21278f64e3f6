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
        residual_pct 0.11
        cin_ff 5.01
        gates {
            inv {A {g 1 p 0.7204 cin 1}}
            nand2 {A {g 1.152 p 0.9724 cin 1.142} B {g 1.101 p 1.238 cin 1.116}}
            nor2 {A {g 1.262 p 1.67 cin 1.191} B {g 1.316 p 1.118 cin 1.227}}
        }
        drives {
            inv_2 {cin 1.885 cin_ff 9.446 g 0.9478 p 0.5519}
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
        residual_pct 0.29
        gates {
            inv {A {g 1 p 0.8602}}
            nand2 {A {g 1.285 p 1.49} B {g 1.294 p 1.88}}
            nor2 {A {g 1.5 p 2.085} B {g 1.488 p 1.638}}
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
        residual_pct 0.10
        cin_ff 4.792
        gates {
            inv {A {g 1 p 0.7412 cin 1}}
            nand2 {A {g 1.14 p 0.9865 cin 1.14} B {g 1.088 p 1.26 cin 1.112}}
            nor2 {A {g 1.268 p 1.71 cin 1.184} B {g 1.334 p 1.165 cin 1.223}}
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
        }
    }
    loads {pgate_pf 0.3985 ngate_pf 0.1387}
}
