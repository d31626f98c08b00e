* input_fold, hand-written with the route's shares 0.6079 % apart: f1 17.5 fF, f2 18.2 fF, 3.5 fF between them
.subckt input_fold inp inn tail vbp f1 f2 vdd vss
X0 f1 inn tail vss sg13_lv_nmos w=4.58u l=2u
X1 f2 inp tail vss sg13_lv_nmos ad=0.8702p pd=4.96u as=1.5572p ps=9.84u w=4.58u l=2u pre_layout=0
X2 vdd vbp f1__1 vdd sg13_lv_pmos w=6.83u l=4u ng=1 m=1
X3 vdd vbp f2 vdd sg13_lv_pmos w=6.83u l=4u
Cw0 f1 f2 3e-15
Cw1 f1__1 f2__2 0.5e-15
Cw2 f1 vdd 10e-15
Cw3 f1__1 vbp 4e-15
Cw4 f1 f1__1 7e-15
Cw5 f2 vdd 11.7e-15
Cw6 f2__2 0 1e-15
Cw7 f2 vss 2e-15
Cw8 inn inp 5e-15
Rw0 f1 f1__1 1.5
.ends input_fold
