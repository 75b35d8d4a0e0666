* Differential coil, floating pi model
.subckt coil lp ln vss l=0.9n q=10
Lseries lp mid {l}    ; 0.9 nH: tank near 1.1 pF at 5 GHz
Rseries mid ln {3.14159265e10*l/q}    ; series loss for the coil's Q at 5 GHz

* SUBSTRATE BRANCHES
* Each side reaches the substrate only through the winding's oxide, so no DC flows to vss.
Cox_lp lp sub_lp 40f    ; oxide under half the winding
Rsub_lp sub_lp vss 50    ; substrate spreading resistance, about 1 % of the tank loss at Q = 10
Csub_lp sub_lp vss 20f    ; substrate to ground
Cox_ln ln sub_ln 40f
Rsub_ln sub_ln vss 50
Csub_ln sub_ln vss 20f
.ends
