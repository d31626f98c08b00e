* diffpair_cross, hand-written: da 3.25 fF, db 2.5 fF, 1 fF between them
.subckt diffpair_cross ga gb da db s vss
X0 s ga da vss sg13_lv_nmos w=4.58u l=2u
X1 db gb s vss sg13_lv_nmos w=4.58u l=2u
X2 vss vss vss vss sg13_lv_nmos w=4.58u l=2u
Cw0 da db 1e-15
Cw1 da ga 2e-15
Cw2 db gb 1.5e-15
Cw3 da__1 s 0.25e-15
Cw4 ga gb 3e-15
.ends diffpair_cross
