* mirror_nmos, hand-written, a test cell that input_fold does not hold
.subckt mirror_nmos g s da db vss
X0 s g da vss sg13_lv_nmos w=2u l=1u
X1 db g s vss sg13_lv_nmos w=2u l=1u
Cw0 da db 1e-15
.ends mirror_nmos
