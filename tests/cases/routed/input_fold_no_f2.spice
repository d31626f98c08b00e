* input_fold, hand-written without f2
.subckt input_fold inp inn tail vbp f1 vdd vss
X0 f1 inn tail vss sg13_lv_nmos w=4.58u l=2u
X2 vdd vbp f1__1 vdd sg13_lv_pmos w=6.83u l=4u ng=1 m=1
Cw2 f1 vdd 10e-15
Cw3 f1__1 vbp 4e-15
Cw4 f1 f1__1 7e-15
Cw8 inn inp 5e-15
Rw0 f1 f1__1 1.5
.ends input_fold
