* Differential coil, floating pi model
.subckt coil lp ln l=0.9n q=10
Lseries lp mid {l}    ; 0.9 nH: tank near 1.1 pF at 5 GHz
Rseries mid ln {3.14159265e10*l/q}    ; series loss for the coil's Q at 5 GHz
Cshunt_lp lp 0 40f    ; oxide to substrate, half the winding
Rshunt_lp lp 0 10k    ; substrate loss
Cshunt_ln ln 0 40f    ; oxide to substrate, half the winding
Rshunt_ln ln 0 10k    ; substrate loss
.ends
