* Differential coil, floating pi model
.subckt coil lp ln l=0.9n q=10
Lseries lp mid {l}    ; 0.9 nH: tank near 1.1 pF at 5 GHz
Rseries mid ln {3.14159265e10*l/q}    ; series loss for the coil's Q at 5 GHz
Cshunt_lp lp sub_lp 40f    ; oxide under half the winding
Rshunt_lp sub_lp 0 50    ; substrate spreading, 1 % of the coil loss at 5 GHz
Cshunt_ln ln sub_ln 40f    ; oxide under half the winding
Rshunt_ln sub_ln 0 50    ; substrate spreading, 1 % of the coil loss at 5 GHz
.ends
